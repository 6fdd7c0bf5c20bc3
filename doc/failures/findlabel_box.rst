Port heights read from the wrong place
======================================

The first assembly with the discriminator's layout had 23 Magic DRC errors:
22 metal3 spacing errors (met3.2) at the bias block's left connectors, and
isolated metal3 and metal4 pieces under the minimum area (met3.6, met4.4a).
The script (``layout/sintrim_channel.tcl``) had read every port of the
discriminator at the same height, 234.57 um, which lies in the preamplifier.

Cause. ``findlabel`` in a headless Magic leaves the box where it is, without
an error, unless the box already lies inside the cell that was loaded. The
box was still on the preamplifier's instance in the parent cell, so each
port read back that box, and the taps and columns were drawn at its height.

Fix. The script sets the box to the block's origin before each
``findlabel``. The discriminator's ports then read 51.6 um (INP) to 56.8 um
(VDDA), and the assembly has no DRC error.
