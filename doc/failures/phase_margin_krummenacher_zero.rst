Phase margin at ff_hot
======================

The first cut had 58.9 degrees of phase margin at ff_hot on the schematic,
against the 62 degrees that the schematic must hold before extraction
(stability bench at ff_hot).

Cause. Below about 1 MHz the Krummenacher pair adds a second integrator to
the loop, and its zero sits only a factor of two or so below the 3 MHz
crossing. The loop gain's phase was -177 degrees at 100 kHz and recovered to
about -120 degrees at the crossing. Every change that moved the zero down or
the crossing up also moved ENC, which is 173 e- at ff_hot against 175 e-.

.. list-table:: Trials at ff_hot (stability and noise benches)
   :header-rows: 1

   * - Change
     - Phase margin (deg)
     - ENC (e-)
   * - First cut
     - 58.9
     - 172.9
   * - CL 25 um2 of MIM in place of 9 um2
     - 59.8
     - 179.8
   * - Pair W 32 um, L 0.5 um
     - 61.3
     - 177.0
   * - 9 um2 MIM from the pair's common source to VSSA
     - 63.9
     - 181.3
   * - Pair of 8 um2 with that MIM
     - 62.9
     - 171.4
   * - Cascode at L 0.15 um, CL 4 um2
     - 62.9
     - 173.1
   * - As above, fold source at L 8 um
     - 62.8
     - 171.5

Fix. The cascode (XM3) is at the minimum length and CL is 4 um2 of MIM. The
fold source is 8 um long, nearer strong inversion, which takes 1.5 e- of noise
back. The pair stays at 16 um2. A capacitor on the common source and a smaller
pair gave more margin, but the first costs noise and the second raises the
pair's share of the threshold spread by 40 %.

The short cascode has a lower threshold, so FOLD fell from 1.49 V to 1.19 V at
tt, and the fold source's channel-length modulation raised the idle power from
7.322 uW to 7.348 uW (power bench at tt). The cascode bias stack now runs from
two IB_CAS units in series, about 25 nA, which brought the channel to 7.296
uW, and 7.305 uW with the longer fold source.
