Trim DAC cut off from VSSA in the assembly
==========================================

The first assembly passed DRC, but LVS in signoff failed with "the device at
(19.05, 46.72) reaches the rest of its net only through the well or
substrate", although netgen matched the netlists. The device is the
inverter NMOS of TRIM0 in the trim DAC.

Cause. The trim DAC's VSSA reaches the channel's VSSA column through a
metal2 stub along its inverter rail. The stub began at x = 27.0 um, in the
block's own coordinates, and the rail ends at 26.7 um, so the block's VSSA
joined the rest only through the substrate.

Fix. The stub begins at 26.0 um, on the rail, and LVS passes.
