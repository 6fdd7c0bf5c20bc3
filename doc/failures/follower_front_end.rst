Follower front end
==================

The plan for a faster rise put a stage with a bootstrapped input between PRE
and the discriminator's pair, and the same stage on REF, so that PRE no
longer carries the pair's gate. It was designed, drawn and withdrawn. The
channel keeps the drawn discriminator (a PMOS pair on PRE and REF), and only
the preamplifier's cascodes of this work remain.

Estimate before drawing
-----------------------

PRE rests at VBL, 0.45 to 0.57 V over the corners. A PMOS follower with its
well on its source bootstraps its gate, but it lifts the level. The kit's
pfet_01v8 needs 0.87 to 1.07 V of source-gate voltage at 0.2 uA (W 24 um, L
4 um, operating point at tt, ff_hot and ss_cold), which leaves no headroom at
ss_cold. The low-threshold pfet_01v8_lvt (W 50 um, L 8 um) needs 0.25 to
0.59 V, so its output sits at 0.7 to 1.16 V, and only an NMOS pair can sense
it. The estimate was 5 fF of overlap and some 10 fF of bootstrapped gate on
PRE instead of about 300 fF, two followers of 0.2 uA each within the 10 uW,
and an offset of 0.7 mV per follower against the kit's slope of 13.9 mV um
for pfet_01v8_lvt (5.9 for pfet_01v8, 3.4 for nfet_01v8). The followers'
noise lies after PRE, so the noise bench at PRE does not see it; by hand it
was about 30 e- over a 10 MHz band, in quadrature with ENC at the
discriminator's input.

What was built
--------------

Low-threshold followers (400 um2 a side, wells on their sources), an NMOS
pair into 0.7 MOhm poly loads from VDDA, an NMOS pair into low-threshold PMOS
mirrors that swing Z from rail to rail, and the two inverters (commit
11a7269). The NMOS pair's outputs rest 0.2 to 0.35 V below VDDA, so the
second stage's mirrors must be low-threshold PMOS, and those match poorly.

Figures, schematic, disc bench and a 30-sample trip bench of the block alone
at tt (``signoff sim`` on exploration decks of the block, INP swept against
INN at 0.5 V):

.. list-table::
   :header-rows: 1

   * - Step
     - Offset (mV rms)
     - Ramp delay, tt (ns)
   * - drawn discriminator, for reference
     - 1.71
     - 43.6
   * - first follower cut, mirrors L 4 um (commit e6285b8)
     - 2.66
     - 88.6
   * - long second stage and mirrors, sources in strong inversion
     - 1.58
     - 176
   * - short second stage and mirrors, final currents (commit 11a7269)
     - 1.75
     - 66.0

The followers alone gave 1.13 mV rms between FP and FN, 0.82 mV of it from
the followers and the rest from their sources' mismatch. On the channel
(schematic, commit 11a7269's disc with the cascoded preamplifier), PRE
peaked 110 ns after a 2000 e- hit against about 138 ns, the pulsed gain
rose to 7.66 uV/e- at tt, the supply figure was 7.7 to 8.1 e- per mV, but
the trailing delay was 86 to 110 ns and walk 34 to 40 ns. Ten trimmed
samples at ss_cold gave 64.3 e- after trim and 472 e- before, with a
pulsed-minus-DC offset of 288 e- on the mismatch-free channel, because the
discriminator is slow at small overdrive (``signoff sim signoff/sintrim.toml
trim --corner ss_cold --schematic --samples 10``). Drawn, the block was
49.61 x 95.90 um and its ramp delay 98.8 to 102.9 ns against the row's 75 ns
(notes "Discriminator slowed by its own wiring" and "Discriminator taller
than its outline").

Cause. Within PRE's level and 1.62 V, a follower that bootstraps its gate
must lift PRE, the pair behind it must then be NMOS, and its outputs rest
near VDDA, where only low-threshold PMOS fits. Those devices and the
followers' current sources give as much offset as the pair they replace,
while the extra stages and the wells on FP and FN slow the comparator at
small overdrive. The rise, the walk and the trailing delay are therefore not
bought by this route within the power, the area and the dispersion row.

Fix. Withdrawn. The channel keeps the drawn discriminator, and the rise,
walk, trailing delay and spread stay listed in ``signoff/pending``.
