Preamplifier input routed beside its output
===========================================

With the first preamplifier layout whose rows shared channels, the pulsed
gain in the ToT bench fell to 6.43 uV/e- at tt, against 8.23 uV/e- with the
preamplifier as a schematic (``signoff sim signoff/sintrim.toml tot --corner
tt``, the second run with the preamplifier's ``layout`` key left out). The
extraction held 5.9 fF from IN to OUT and 33 fF of wiring on IN.

Cause. The tracks of a channel were ordered only by the side that their
stubs came from, so IN and OUT lay on neighbouring metal3 tracks 0.33 um
apart for some 40 um in the channels of the Krummenacher pair and of the
MIMs, and IN's metal4 spine ran up the right edge with the others. The
coupling from IN to OUT adds to Cf (20.3 fF).

Fix. IN takes the outer track of each channel on the side of its stubs,
with an empty track beside it, OUT the track furthest from it on the side of
its own stubs, and IN's spine sits at the mean position of its stubs. The
coupling fell to 2.1 fF. About 1.5 fF of it lies in the MIM row, where Cf's
plates and their stubs sit: an extraction of the block with that row erased
left 0.73 fF of the 2.24 fF that it had then.
