Dispersion after trim without margin
====================================

With the input device cascoded (commit fd053cc) and the step still 150 e-,
the dispersion after trim at ss_cold came to 61.0 e- against 60 e- on 30
samples, extracted (``signoff sim signoff/sintrim.toml trim --corner
ss_cold --samples 30``). The CI run of commit 509c029 had given 54.2 e- at
the same corner. The new devices change every later device's mismatch
draw, so the two figures are different draws of a design that had no margin
(R27). The parts were 51.6 e- of quantisation, 22.0 e- of pulsed minus DC and
1.7 e- of gain, and the spread before trim 536 e-.

Cause. The trimmed threshold is the DC residual after the code choice plus
the pulsed-minus-DC offset, and the two are correlated: the pulsed threshold
grows faster than the DC one with the distance from rest to trip, so a DC
residual comes out about 1.3 times larger in the pulsed threshold. The
quantisation part was larger than 150/√12, because the binary DAC's unit
mismatch spaces the 16 DC thresholds unevenly.

Attempts, all at ss_cold on 30 extracted samples:

.. list-table::
   :header-rows: 1

   * - Change
     - After trim (e-)
     - Before trim (e-)
     - Quantisation (e-)
   * - none, step 150 e- (commit fd053cc)
     - 61.0
     - 536
     - 51.6
   * - step 125 e- alone (fd053cc, step edited)
     - 60.7
     - 530
     - 46.7
   * - discriminator pair at 48 um2, step 150 e- (commit 511704e)
     - 57.9
     - 464
     - 50.6
   * - the same and the leakage mirror at twice its area (commit a865f63)
     - 52.2
     - 461
     - 41.3
   * - the same, step 128 e- (commit 4cd7206)
     - 43.3
     - 451
     - 37.1

The step alone did not help, because the spread before trim then left too
few codes for the pixels at its edges. The smaller offsets gave the room for
a smaller step. The trim bench now also prints the DC threshold at the
reference code, whose spread (316, 359 and 284 e- at tt, ss_cold and ff_hot
on commit 4cd7206) is what the 16 codes must span; 128 e- spans 2.68 sigma of
it at ss_cold, the widest. A second draw of 30 samples at ss_cold
(``--seed 2026``, commit 4cd7206) gave 47.6 e- after trim.

Fix. The 48 um2 pair, the doubled leakage mirror and the 128 e- step. The
spread before trim stays above the 400 e- sizing at ss_cold and is listed in
``signoff/pending``.
