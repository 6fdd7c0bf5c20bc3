Ikrum re-centred
================

With Ikrum at 13.3 nA, ToT at 16000 e- was 0.736 to 0.752 us on the
extracted channel, and the planted fault that doubles the Ikrum copy only
brought it to 0.440 to 0.464 us, above the specification's 0.4 us (CI run of
commit c75aabf). The
fault went uncaught, and a design whose ToT sits near 0.74 us is closer to
the upper limit for a low Ikrum than to the lower limit for a high one.

Cause. ToT is not Cf/Ikrum alone. In the tot bench's trace at ff_hot (the
first attempt below, extracted), PRE peaks about 200 ns after the
injection, because the loop crosses near 2.3 MHz (stability bench, same
tree): by an estimate from the operating point, the discriminator's input
pair and the Krummenacher pair load PRE with some 300 fF, against 4.3 uS of
the input device's gm times the feedback factor. The slow rise adds about 0.16 us that does not scale with
Ikrum. The two figures of each corner in that CI run give ToT = 0.16 us +
0.58 us x 13.3 nA / Ikrum, so a doubled Ikrum leaves 0.45 us.

First attempt: Ikrum alone
--------------------------

The Krummenacher mirror in the bias block was cut from three masters to
two, for 20 nA. On the extracted blocks (``signoff sim
signoff/sintrim.toml BENCH --corner C`` on that tree, before the changes
below), ToT was 0.547, 0.540 and 0.562 us at tt, ss_cold and ff_hot, and
the phase margin 65.2 to 66.7 deg, but ENC rose to 198.8, 188.0 and
207.7 e-, over the 200 e- limit at ff_hot. The output noise in volts hardly
moved; the pulsed gain fell by about 8 %, because the faster discharge
takes more of the peak while PRE is still rising.

Exploration
-----------

Variants were run at ff_hot, and at the other corners for the chosen one,
on copies of the extracted netlist edited by hand (device widths, one
added finger, a multiplier on the Ikrum copy for the fault), through the
same tot, noise and stability decks:

================================================ ====== ===== ===== =====
Variant, ff_hot                                   ToT    Fault ENC   PM
================================================ ====== ===== ===== =====
20 nA                                             0.563  0.362 207.6 63.8
Cf 13 fF, 13.3 nA                                 0.779  0.492 184.6 64.8
Cf 13 fF, 20 nA                                   0.560  0.366 214.3
fold source 21 units, 20 nA                       0.545  0.348 199.6
the same, discriminator pair at half its area     0.516  0.323 195.4 69.6
the same, Ikrum 16.7 nA                           0.604  0.369 187.4 72.4
================================================ ====== ===== ===== =====

ToT and the fault in us, ENC in e-, PM in degrees. Raising Ikrum shortens
the pulse and costs ENC; a smaller Cf does not help, because it slows the
rise by the same factor. Only a faster rise removes the part of ToT that
does not scale with Ikrum, and two changes give it: more current in the
input device, and less capacitance on PRE. A Krummenacher tail in strong
inversion, tried to cut its noise, starved the tail instead, because its
common source sits only some 0.15 V above VSSA.

Offset of the smaller pair
--------------------------

The smaller discriminator pair raised the spread before trim. Thirty
mismatch samples at tt of the DC trip alone, on the edited netlists with
the same seeds, split it into the preamplifier's share (PRE at rest) and
the discriminator's (the trip less PRE):

====================================================== ===== ===== =====
Variant, tt, sigma of 30 samples (mV)                  trip  PRE   disc
====================================================== ===== ===== =====
pair at half its area                                  2.86  1.73  2.22
pair at its first size                                 2.48  1.73  1.77
half pair, second-stage pair at four times its area    2.72  1.73  2.00
half pair, mirror at four times its area               2.83  1.73  2.13
half pair, Krummenacher pair at twice its area         2.62  1.32  2.22
pair at three quarters, second-stage pair at twice     2.52  1.73  1.77
====================================================== ===== ===== =====

At 1 um2 the second stage's pair held about a third of the
discriminator's variance, so it is now 2 um2, and the input pair is three
quarters of its first size. The spread is then back near that of the first
pair, and the fault still falls below 0.4 us with some 15 ns to spare.

Fix
---

- Bias block: five Krummenacher masters and a two-unit copy, for 16 nA
  (IREF x 1/10 x 4/5 x 2/5), drawn in two rows with each copy unit between
  two masters.
- Preamplifier: the fold source has 21 units instead of 18, so the input
  device carries about 1.8 uA. Power rises by about 0.55 uW.
- Discriminator: the input pair is 72 um by 0.5 um a side (36 um2), the
  second stage's pair 4 um by 0.5 um.

The figures of the whole channel with these changes are in the README's
results table, from the sign-off run named there.

Input pair back at 48 um2
-------------------------

The input pair was later returned to 48 um2 a side (96 um by 0.5 um, 16
fingers) for less threshold spread, with the second stage's pair left at
2 um2. On the extracted blocks (``signoff sim signoff/sintrim.toml tot
--corner C`` on commit 05182f8), ToT at 16000 e- is 0.611, 0.619 and
0.609 us at tt, ss_cold and ff_hot. The planted fault that doubles the
Ikrum copy, applied to a copy of the same tree, gives 0.366, 0.367 and
0.373 us, so it still falls below 0.4 us by 27 ns or more. The heavier load
on PRE moves its peak after a 2000 e- hit from 115.8 to 123.3 ns at tt, and
the phase margin at ff_hot falls from 62.9 to 60.3 deg (the same benches on
commit fd053cc, with the pair at 36 um2).
