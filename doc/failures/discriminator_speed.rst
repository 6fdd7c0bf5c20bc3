Discriminator too slow for the trim
===================================

Attempt 1 at the dispersion after trim missed it: 156 e- at tt, 412 e- at
ss_cold and 127 e- at ff_hot, against 60 e- (signoff run of this landing,
schematic, 30 samples). The dispersion before trim was 471 to 712 e-, above
the 400 e- that the trim range was planned for.

Cause. The discriminator's pulsed threshold is not its DC trip moved by a
constant. The trim bench prints the difference for every sample at code 8,
and it runs from about -100 e- for pixels that fire at rest to about 300 e-
for pixels whose threshold is high (1100 e- at ss_cold for one sample). The
design plan needs it within 50 e-. Because the code is chosen from the DC
steps referred to the pulsed threshold at code 8, a pixel whose code moves far
from 8 lands off target, up to 500 e- for the pixels that fire at rest. The
same slowness gives a trailing delay of 160 to 200 ns on the slow tail of a
16000 e- pulse (ToT bench at the three corners, PRE's crossing against OUT's
edge), against 50 ns in the plan. ToT is then 0.66 to 0.69 us, and with the
Krummenacher mirror's slave doubled it only falls to 0.42 to 0.43 us, so the
planted fault does not bring ToT below the specification's 0.4 us.

Fix. Not made yet. The discriminator needs more gain-bandwidth after its
first stage, within its 1.2 uA, so that the pulsed threshold follows the DC
trip within 50 e- and the trailing delay falls under 50 ns.

Attempt 2
---------

The discriminator was rebuilt (note "Discriminator first stage saturating at
rest"), and the code is now chosen from the DC trip points alone: the code
whose DC threshold lies nearest the DC target, the DC threshold at which the
mismatch-free channel's pulsed threshold is 1000 e-. On the extracted blocks,
30 samples at each corner (``signoff sim signoff/sintrim.toml trim --corner C
--samples 30``), the dispersion after trim is 51.0 e- at tt, 42.6 e- at
ss_cold and 53.2 e- at ff_hot, against 60 e-, and before trim 293, 336 and
261 e-. The pulsed-minus-DC offset at the chosen code spreads 15.8, 15.3 and
14.3 e- rms, and no sample ends at code 0 or 15. What is left is
mostly quantisation: each sample's DC threshold lies within half a step (up
to about 90 e-, because the DAC's own steps spread) of the DC target.

The row is met at attempt 2. Note that a 30-sample sigma scatters by about
13 %, so tt and ff_hot, at 51 and 53 e-, are above the 49.5 e- at which a
corner passes with 95 % confidence.
