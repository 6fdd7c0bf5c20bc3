Discriminator first stage saturating at rest
============================================

The first discriminator loaded its PMOS pair with a diode that took a sixth of
each side's current and a sink that took the rest, for a gain near 6. At a
1000 e- setting PRE rests about 8 mV below the trip, and the pair then moves
about 17 % of a side's current, which is all of the diode's. The first stage
therefore sat hard against one rail at rest, and every pulse had to pull it
out of saturation and slew the second stage through its clamp before OUT
moved. OUT fell 160 to 200 ns after PRE crossed REF on the slow tail, and the
walk was 57 to 62 ns.

Fix. The discriminator now has two linear stages and a rail-to-rail output,
at 1.98 uA from VDDA at tt (IB_DISC included).

- The input pair keeps the first cut's size and gets 1.2 uA of tail. Its
  cascodes keep the pair's drain capacitance off A and B.
- Each side is loaded by about 1 MOhm of 2 kOhm/sq poly, with a sink that
  takes a third of the side's current around it. The gain is near 12 and the
  stage stays linear at rest (about 90 mV between A and B), and A and B sit
  near 0.5 V, which leaves the second stage's tail 150 mV at ss_cold.
- A small PMOS pair at A and B drives an NMOS mirror. Its output Z rests within
  25 mV of VSSA, so the first of the two output inverters draws no current at
  rest.

Keep the second stage's pair small. The gate-drain capacitance of the device
on Z is multiplied by the second stage's gain, and at 2 um by 0.5 um it is
already about a third of the 25 fF at A. At 3 um the trailing delay grows by
3 to 5 ns.

Three hazards showed up on the way.

- With VTH at its default, far above PRE, the whole tail flows into A. Without
  a limit A rises to 1.2 V, the pair device on PRE is left 0.11 V across it,
  near triode, and loads PRE with a capacitance that depends on its threshold. The gain that
  the benches measure in that state then spread from 6.5 to 7.9 uV/e- at tt
  over 10 samples, and the pulsed-minus-DC offset spread 85 e- rms. A PMOS
  from A and from B to VSSA, gate on VSSA, now holds them a threshold above
  VSSA. The gain spread is then 7.9 to 8.2 uV/e-.
- The res_xhigh_po model raises its voltage coefficient to a power. Turned
  with r0 toward A, the channel's operating point at ff_hot overflowed it in
  its first Newton steps, and ngspice's error voided the run. Every segment
  has its r0 end toward VSSA.
- A pair of 64 um2 at l=1, for 1.2 mV of offset, took the preamplifier's
  phase margin at ff_hot from 59 to 54.7 degrees. The first cut's pair gives
  66.0, 69.0 and 63.2 degrees at tt, ss_cold and ff_hot with this design.

Note that the kit's pfet mismatch is 5.86 mV um over the square root of W L,
with no geometry factor. The nfet's 3.36 mV um is multiplied by factors that
reach 1.2 to 1.5 for devices near the minimum size.

Results
-------

Schematic. The channel benches are signoff's at each corner, the offset is the
discriminator alone (DC trip against a fixed INN, 60 seeds), and the
pulsed-minus-DC offset sets each of 10 samples' VTH at its own DC trip plus
1000 e- and bisects the injected charge.

================================================ ======= ======= =======
Figure                                            tt      ss_cold ff_hot
================================================ ======= ======= =======
Trailing delay, 16000 e- (ns)                     43.2    45.5    38.0
OUT after PRE crosses REF, 3000 e- (ns)           41.5    40.6    44.7
OUT after PRE crosses REF, 16000 e- (ns)          26.6    25.6    28.5
Walk, 3000 e- against 16000 e- (ns)               33.3    30.3    37.8
Pulsed minus DC, sigma (e-)                       7.3     11.8    8.8
Pulsed minus DC, mean (e-)                        230     213     219
Input-referred offset, sigma (mV)                 1.47    1.39    1.57
ToT at 16000 e- (us)                              0.558   0.571   0.562
Channel errors                                    0       0       0
Start-up (us)                                     52.2    59.3    79.8
Threshold dispersion after trim, 10 samples (e-)  53.1    50.5    52.4
Threshold dispersion before trim, 10 samples (e-) 406     441     374
================================================ ======= ======= =======

Most of the pulsed-minus-DC mean is the gain's definition. The benches measure
PRE's gain with VTH at its default, where the pair is fully switched and loads
PRE less than it does near its trip. With the threshold at 1000 e- a 500 e-
pulse gives 6.99 uV/e- at tt against the 8.15 uV/e- that the benches measure,
so a VTH set 1000 e- above the trip from the latter is about 1170 e- for a
real pulse. The first cut gives 7.08 against 8.24 uV/e-.

The offset is 1.2 mV from the input pair, 0.69 mV from the second stage's pair,
0.39 mV from its mirror, 0.32 mV from the load resistors and 0.21 mV from the
sinks (tt, from each device's trip sensitivity, 1.48 mV in all).

Open
----

The walk is 30 to 38 ns against 25 ns. PRE itself crosses a 1000 e- threshold
27 ns after a 3000 e- injection and 8 ns after 16000 e- at tt, so 15 to 22 ns of
the walk is the preamplifier's rise, and the discriminator adds 15 to 16 ns.

The offset is 1.57 mV at ff_hot, where the load resistors are at their low
corner and the first stage's gain is lowest. The input pair alone takes 1.2 mV
of the 1.5 mV, and a larger pair costs phase margin.

The discriminator takes 1.98 uA at tt against its 2.0 uA, so more speed has to
come from capacitance, not current.
