MIM plates landed too close to the capacitor
============================================

The first preamplifier layout had 78 capm.11 errors in the script's own
Magic DRC (MiM cap spacing to unrelated metal3 < 1.34 um), at every MIM
(``magic ... layout/sintrim_preamp.tcl``).

Cause. The top plate came down through a via3 onto a metal3 landing 0.7 um
below the plate, and the routing channel's metal3 tracks ran just under the
MIM row. Any metal3 that is not the bottom plate must stay 1.34 um from the
MIM, which is far more than the metal3 spacing.

Fix. Each MIM is placed 1.9 um above its row's lower edge, and the top
plate's landing sits 1.75 um below the capacitor. The bottom plate leaves on
a metal3 tab of its own, which is the same net and may come closer.
