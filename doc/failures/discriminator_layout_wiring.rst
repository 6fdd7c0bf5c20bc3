Discriminator slowed by its own wiring
======================================

The first discriminator layout passed DRC and LVS, but its own row, the
delay from INP crossing INN at 0.3 mV/ns to OUT, was 72.6, 71.3 and 75.9 ns
at tt, ss_cold and ff_hot against 39.9, 39.7 and 41.2 ns on the schematic
(``signoff run signoff/sintrim_disc.toml``, and the same row on a copy of
the configuration without the layout).

Cause. The second stage drives Z with the difference of two currents of
0.3 uA, and the first stage drives A and B with less, so each femtofarad at
these nodes costs a few nanoseconds. In that layout the second stage's pair
sat in the middle of the row, its mirror and the first inverter far to the
east, and Z ran about 22 um on metal2 through both channels (6.4 fF
extracted). A and B ran side by side on adjacent tracks for 20 um (1.3 fF
between them, which counts twice because they move apart). Removing the
extracted capacitance of Z and D from the tt netlist took 20 ns off the
delay, and that of A and B took 5 ns.

Fix. The mirror's two halves now sit on either side of the second stage's
pair, the first inverter next to them with its gates contacted from above,
and Z stays on one track (3.3 fF). A VSSA track runs between A and B. The
row gives 63.8, 63.3 and 65.6 ns. What is left is mostly the capacitance of
the tracks and device stubs at Z, A and B, which the schematic's estimated
loads (1 fF each) had put too low.

Trailing delay with the re-centred Ikrum
----------------------------------------

With Ikrum at 16 nA, the input pair at 36 um2 and the second stage's pair at
2 um2 (note "Ikrum re-centred"), the tot bench prints the trailing delay,
from PRE falling through REF to OUT falling through half the supply, at
16000 e-: 64.2 ns at tt, 76.1 ns at ss_cold and 51.3 ns at ff_hot (sign-off
run of commit 72f3738), against the plan's 50 ns.

Trials on the extracted netlist edited by hand, tot bench at tt unless
named:

- Second stage's pair back at 1 um2: 56.7 ns, against 61.2 ns on the same
  edited netlist with 2 um2.
- Second stage's tail at 0.9 uA instead of 0.6 uA: 57.1 ns, for about
  0.55 uW more.
- First-stage loads at 0.69 times their resistance (L 30 um per body
  instead of 43.5 um): 50.1 ns at tt, 63.2 ns at ss_cold and 36.4 ns at
  ff_hot. The DC trip's spread over 30 mismatch samples at tt rose from
  2.52 to 2.69 mV, because the first stage's lower gain lets more of the
  second stage's offset through.

The first stage's pole, its load resistance times the capacitance at A
and B, sets most of the delay on a tail that falls at about 0.35 mV/ns. No
trial brings ss_cold to 50 ns without more offset or more power, so the
design is left as it is and the budget stays listed in ``signoff/pending``.

Follower discriminator
----------------------

With the bootstrapped followers, the NMOS first stage and the low-threshold
mirrors, the drawn block passes DRC and LVS, but its row gives 98.8, 97.1
and 102.9 ns at tt, ss_cold and ff_hot against 75 ns
(``signoff run signoff/sintrim_disc.toml`` on commit 56e5348). The schematic
gives 66.0, 63.6 and 69.7 ns (the same row on a copy of the configuration
without the layout).

Trials on the extracted tt netlist of that run, each with the extracted
capacitance of some nets removed by hand, disc bench at tt:

.. list-table::
   :header-rows: 1

   * - Capacitance removed
     - Extracted on those nets (fF)
     - Delay (ns)
   * - none
     -
     - 98.8
   * - Z
     - 3.5
     - 85.0
   * - A and B
     - 11.1 and 10.0
     - 90.9
   * - FP and FN
     - 83.1 and 84.0
     - 93.3
   * - D3 and D4
     - 6.4 and 6.0
     - 95.1
   * - E
     - 7.4
     - 97.0
   * - all of these, TAIL and TAIL2
     -
     - 72.6

Cause. Z is driven by the difference of two currents of about 0.3 uA, so it
costs about 4 ns a femtofarad, and its few micrometres of track and stubs
beside the supply rings already give 3.5 fF. A and B run about 47 and 36 um
from the load array's west end to the second stage's gates and up to the
first stage's bars, most of it beside VSSA. FP and FN carry the followers'
wells, about 80 fF each, which the schematic leaves out. The remaining
6.6 ns between 72.6 ns and the schematic's 66.0 ns is the drawn devices'
junctions against the schematic's estimates.

Taking TAIL2 off Z's track and draining XMNZ on the stripe next to XMP4M
took 1.4 ns off at tt (100.2 to 98.8 ns). Meeting 75 ns would need Z, A and
B almost free of wiring, which this floorplan cannot give. The follower
discriminator was withdrawn for this and other reasons (note "Follower front
end"), and the drawn discriminator above is the one in the channel.
