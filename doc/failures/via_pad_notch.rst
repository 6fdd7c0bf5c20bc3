Notches between via pads on a metal3 track
==========================================

The first routed preamplifier had 6 met3.2 errors (metal3 spacing under
0.3 um) on the VSSA track of one channel, in gaps of 0.005 to 0.015 um.

Cause. The tracks were 0.30 um wide while the via2 and via3 pads on them were
0.33 and 0.32 um tall. Two pads 0.3 um apart on one track left a notch
between them that the rule reads as a spacing.

Fix. The tracks are 0.33 um wide, the height of the via2 pad, so that no pad
stands out of its track.
