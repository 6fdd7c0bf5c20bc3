Discriminator slowed by its own wiring
======================================

The first discriminator layout passed DRC and LVS, but its own row, the
delay from INP crossing INN at 0.3 mV/ns to OUT, was 72.6, 71.3 and 75.9 ns
at tt, ss_cold and ff_hot against 39.9, 39.7 and 41.2 ns on the schematic
(``signoff run signoff/sintrim_disc.toml``, and the same row on a copy of
the configuration without the layout).

Cause. The second stage drives Z with the difference of two currents of
0.3 uA, and the first stage drives A and B with less, so each femtofarad at
these nodes costs a few nanoseconds. In that layout the second stage's pair
sat in the middle of the row, its mirror and the first inverter far to the
east, and Z ran about 22 um on metal2 through both channels (6.4 fF
extracted). A and B ran side by side on adjacent tracks for 20 um (1.3 fF
between them, which counts twice because they move apart). Removing the
extracted capacitance of Z and D from the tt netlist took 20 ns off the
delay, and that of A and B took 5 ns.

Fix. The mirror's two halves now sit on either side of the second stage's
pair, the first inverter next to them with its gates contacted from above,
and Z stays on one track (3.3 fF). A VSSA track runs between A and B. The
row gives 63.8, 63.3 and 65.6 ns. What is left is mostly the capacitance of
the tracks and device stubs at Z, A and B, which the schematic's estimated
loads (1 fF each) had put too low.
