Discriminator loads on high-resistance poly
===========================================

The discriminator's first stage was loaded by about 1.06 MOhm a side of
res_xhigh_po, which the kit's models on this machine do not handle well.
The first move to res_high_po kept that resistance, in 24 bodies of
W 0.35 um and L 43.5 um a side (44 kOhm each), with the sinks that took a
third of each side's current. The channel slowed at every corner:

===================================== ======= ======= =======
Figure (ns)                            tt      ss_cold ff_hot
===================================== ======= ======= =======
Trailing delay, 16000 e-, xhigh_po     43.2    45.5    38.0
Trailing delay, 16000 e-, 1.06 MOhm    57.0    62.4    47.3
Walk, xhigh_po                         33.3    30.3    37.8
Walk, 1.06 MOhm                        38.5    36.6    41.2
===================================== ======= ======= =======

The runs were ``signoff sim`` of the tot and walk benches, on a copy of the
channel configuration whose decks also save REF, and the trailing delay is
the time from PRE falling through REF to OUT falling through half the
supply.

Cause. At 320 ohm/sq instead of 2 kOhm/sq, the same resistance takes six
times the poly area, and the model puts the body's capacitance to substrate
at its two ends. The load's own capacitance therefore grows with its
resistance, and its time constant with the square of it. At 1.06 MOhm the
resistors added about as much capacitance at A and B as the second stage
and the cascodes together.

Fix. Each side is now 16 bodies (0.71 MOhm) and carries the whole side
current, so the sinks and their bias branch are gone and A and B rest near
0.45 V, as before. The gain falls by about a third, which raises the
input-referred offset.

================================================ ======= ======= =======
Figure                                            tt      ss_cold ff_hot
================================================ ======= ======= =======
Trailing delay, 16000 e- (ns)                     44.8    51.2    35.5
Walk, 3000 e- against 16000 e- (ns)               34.6    31.5    38.7
Input-referred offset, sigma, 60 seeds (mV)       1.82    1.73    1.97
Pulsed minus DC, sigma, 10 samples (e-)           10.9    11.3    9.95
ToT at 16000 e- (us)                              0.554   0.567   0.553
Channel errors                                    0       0       0
Start-up (us)                                     63.7    63.8    62.2
Preamplifier phase margin (deg)                   68.0    69.4    67.6
================================================ ======= ======= =======

The discriminator takes 1.88 uA from VDDA at tt, IB_DISC included, since
the sinks' 0.1 uA bias branch is gone.

Twelve bodies a side (0.53 MOhm) gave 40.0 ns of trailing delay and 34.4 ns
of walk at tt, but 2.18 mV of offset. Sixteen bodies are the middle of the
three.
