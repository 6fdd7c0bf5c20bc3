Preamplifier rows facing one routing channel
============================================

When two preamplifier rows were first made to share one channel, the
script's Magic DRC found 11 nwell.2a and 19 hvi.5 errors (n-well spacing
under 1.27 um) and its stub check found two crossings of different nets
(KD with IN and KD with SUY) in the channel between the leakage mirror rows.

Cause. Rows back to back were 0.6 um apart, so the wells of XCFG and of the
leakage mirror units came too close. The two mirror rows hold the same
devices at the same places, so a strip of one row met the strip of the row
facing it in the same metal2 column.

Fix. Rows back to back are 1.4 um apart, and every row that faces down is
shifted 0.65 um to the right of the rows that face up.
