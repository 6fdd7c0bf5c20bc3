Leakage mirror area
===================

Over 30 mismatch samples at tt, PRE rested with a spread of 1.59 mV. The
Krummenacher pair's threshold difference had a spread of 1.36 mV, the leakage
mirror's 0.87 mV, and VBL moved by 0.43 mV (scratch operating-point deck with
``--samples 30``; ss_cold gave the same figures). A regression over the
samples moves PRE by 1.0 times the pair's difference, 0.63 times the mirror's
and 1.0 times VBL, so the pair sets 1.35 mV of the spread, the mirror 0.54 mV
and VBL 0.44 mV.

Trials. The mirror was enlarged to about 3.7 times its area and its filter
capacitor dropped, since its own gates then hold KD.

.. list-table:: Trials at ff_hot, fold source at L 2 um (stability and noise benches)
   :header-rows: 1

   * - Mirror, each side
     - Phase margin (deg)
     - ENC (e-)
   * - W 6 um, L 16 um, with the 1 pF filter
     - 62.9
     - 173.1
   * - W 18 um, L 20 um in two fingers
     - 64.9
     - 180.1
   * - Three devices of W 6 um, L 20 um in series
     - 61.3
     - 177.2

With the fold source at L 8 um, three devices of W 2 um, L 16 um in series,
the same area with the 1 pF filter kept, gave 61.7 degrees and 174.3 e-
against 63.2 degrees and 171.2 e- for the single device.

Cause. The wide device adds about 8 fF of drain and overlap capacitance at IN,
which raises the series noise. The series stack also lost phase margin, which
was not analysed further.

Result. The mirror keeps W 6 um, L 16 um. Enlarging it would take an
estimated 0.1 mV off PRE's spread in quadrature, which does not pay for the
noise. The same holds for VBL's ten master devices in the bias block.

Later the mirror was doubled to W 12 um, L 16 um in two fingers each side,
for less threshold spread, and its filter capacitor XCK was removed (see the
note on the supply step charge on IN). On the extracted blocks at ff_hot this
gave 62.4 degrees and 186.5 e- (stability and noise benches, commit
090b843). The spread of PRE over mismatch samples was not measured again.
