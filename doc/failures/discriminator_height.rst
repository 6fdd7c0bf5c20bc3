Discriminator taller than its outline
=====================================

The discriminator with bootstrapped followers is drawn 49.61 um wide and
95.90 um high (``make layout``, Magic's size of the written cell 49.66 x
95.95 um), against the previous block's 50.0 x 57.37 um and a goal of 60 um.
The assembled channel grows from 314.45 to 352.97 um.

Cause. The load array takes 29.4 um of height across the full width, as
before. Each follower is W 50 um and L 8 um, 400 um2 of gate. Side by side,
each may be at most 25 um wide, which allows two fingers of 8 um, so each
follower is 18.25 um wide and 27 um high with its ring. The source devices
XMSP and XMSN (L 16 um) are 18 um long each and take a row of their own
above the followers, and the bias row with XMFD (L 16 um) and XMT2 takes
another. With the first stage, the second stage and the routing channels,
the block needs about 96 um.

What was not tried. The 6 um beside each follower and the 1.6 um between
them are empty. The small bias devices (XMFR1, XMFR2, XMNR, XMPB, XMSR) and
a turned XMFD would fit there, which would remove the bias row and its two
channels, about 7 um. Even then the block would stay near 89 um, so the
60 um goal needs a smaller follower area or shorter source devices in the
schematic.

The follower discriminator was withdrawn (note "Follower front end"), so the
channel keeps its 50.0 x 57.37 um discriminator and its height of
314.45 um.
