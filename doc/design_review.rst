Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in
it and got only the requirements and the plan. A second review of the plan
added the cases C1 and C2. Each row gives the failing case as it was shown,
its severity, the fix, and the test or run that covers it in this project. A
row whose covering part is not built yet says so, and the part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pulse peaks near 0.8 Q/Cf because the Krummenacher decay starts
       during the rise, so a step sized on Q/Cf is 187 e- and quantisation
       alone is 54 e-.
     - serious
     - Every budget is in the pulsed gain. One step was 150 e-, and is now a
       128 e- DC step (R27).
     - The trim bench prints ``gain_uv_per_e`` and ``step_e`` for every
       sample, and the dispersion rows run at every corner.
   * - R2
     - A fixed LSB current carries the resistor and Cf corners into the step
       (0.75 to 1.29 times nominal), so no single step meets both range and
       limit.
     - serious
     - ITRIM is a chip-wide setting, set at each corner from the
       mismatch-free channel for the step (128 e-), with code 8 half a step below
       1000 e-.
     - The trim bench sets ITRIM and VTH on the mismatch-free netlist in each
       run and prints ``itrim_na``, ``vth_v`` and ``step_e``.
   * - R3
     - A 30-sample sigma scatters by 13 %, so a corner passes with 95 %
       confidence only at 49.5 e- or less.
     - serious
     - The budget is 47 e- per corner.
     - ``dispersion_trimmed`` at every corner. The datasheet gives the
       confidence of each corner's figure.
   * - R4
     - A first stage that rests at a rail puts the pulsed threshold 370 to
       660 e- above the DC trip, and the code lands 2 to 4 codes off.
     - serious
     - The first stage has low gain and never saturates. The first cut's
       anchor on the pulsed threshold at code 8 did not carry to other codes,
       so the code is now chosen from DC trip points alone (R12, R13).
     - The trim bench prints ``pulsed_minus_dc_e`` at the chosen code for
       every sample. ``sar_code`` at tt and the project's
       ``sar_code_corners`` at ss_cold and ff_hot hold the co-simulated
       controller within 1 LSB of the DC code on five samples each.
   * - R5
     - A model without the preamplifier's rise and with a static
       discriminator is 20 to 59 % short on ToT at 2000 e-.
     - serious
     - The model has a pole at the loop crossing and a bounded first stage.
     - ``model_tot`` at every corner, on ToT at 2000, 4000, 8000 and
       16000 e-. The model has a folding pole behind its transconductance and
       a bounded first stage and an integrating second stage in its
       discriminator, fitted to the block's delays (model guide).
   * - R6
     - A pixel whose threshold at code 8 is below zero fires at rest, the hit
       latch sees no edge, and the search ends 13 codes off.
     - serious
     - The controller clears the latch and reads OUT's level; a bisection
       spans negative charge.
     - The trim bench bisects into negative charge (holes) and prints
       ``fires_at_rest``. The logic bench searches pixels that fire at rest
       from codes 0, 3, 8, 12 and 15, and its planted fault, which takes the
       level at rest from the latch, fails it. ``sar_code``.
   * - R7
     - With n of 1.41, Cf 18 % high and a slow trailing edge, OUT is 0.91 to
       1.05 us wide at 16000 e-.
     - serious
     - The trailing delay must stay under 50 ns, and the default Ikrum is
       re-centred once the discriminator is fast (R25); it is 16 nA. The
       trailing delay is 51 to 76 ns and stays in ``signoff/pending``.
     - ``tot_16k`` at every corner, the trailing delay that the tot bench
       prints, and the planted fault ``krum_mirror_doubled``, which
       ``tot_16k`` catches at every corner.
   * - R8
     - Without a load at PRE the loop crosses near 24 MHz and ENC reaches
       198 to 210 e- at ff_hot.
     - serious
     - A load at PRE sets the band; ENC is budgeted at ff_hot.
     - ``enc`` at every corner on the extracted preamplifier. The
       Krummenacher pair's own gate already loads PRE, so the MIM load is
       small (note "Krummenacher pair loading the loop").
   * - R9
     - The planned CPU time passes the CI limit on a 2-core machine.
     - serious
     - Each trim sample runs in two ngspice processes with 6-step bisections
       bracketed by the DC prediction; the dispersion rows stay in
       ``signoff/sintrim.toml``.
     - The CI time of each landing is recorded in its closing note.
   * - R10
     - A power bench that reads VDDA alone misses IREF and the trim DAC's
       current from VTH.
     - minor
     - Power counts every supply and reference current at VDDA.
     - ``power`` at tt: IREF and ITRIM are drawn from VDDA in the testbench,
       and the VTH current is added at VDDA.
   * - R11
     - Charge quoted as 10 fF times the step is off by up to 1.23 over the
       corners.
     - serious
     - Charge is what the run's own Cinj delivers.
     - Every injecting bench reads Cinj's capacitance from the same run and
       prints ``cinj_ff``.
   * - C1
     - The assembled channel layout is never checked by DRC or LVS, nor
       extracted, so a swapped TRIM bit or the coupling from OUT to IN
       (0.1 fF is about 1240 e- at 1.98 V) would pass every row.
     - serious
     - The assembled channel gets its own kind analog configuration with DRC,
       LVS and extraction with coupling, and the channel bench runs on that
       netlist at every corner.
     - ``signoff/sintrim_channel.toml``: DRC, LVS against the wrapper and
       the four blocks, flat extraction with coupling, and the channel bench
       on that netlist at every corner (row ``function``).
   * - C2
     - Start-up measured against PRE's final value in the same run passes a
       channel that is still deaf or stuck.
     - serious
     - Settling is measured against PRE and REF from a separate DC operating
       point, the run lasts 150 us, and a 3000 e- injection at 140 us must
       give a hit; without it the whole record is reported.
     - ``startup`` at every corner, and the start-up tests in
       ``tests/figures.test``.

Review of the first cut
-----------------------

The first cut was reviewed as at a design review, from its netlists, its CI
run and a few runs at conditions that the benches did not cover. The plan was
then revised and reviewed once more (R20 to R26). The figures that close each
row are in the README's results table, from the sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The code was chosen from the DC steps anchored on the pulsed threshold
       at code 8. The pulsed-minus-DC offset grows with the distance between
       rest and trip, so codes far from 8 landed off target.
     - serious
     - The code is chosen from the DC trip points alone: the code whose DC
       threshold lies nearest the DC target, which the mismatch-free channel
       gives in the same run. ITRIM is set on the mismatch-free channel for
       a DC step (128 e-, R27).
     - ``dispersion_trimmed`` at every corner. The trim bench prints
       ``dc_threshold_e``, ``pulsed_minus_dc_e`` at the chosen code,
       ``dc_target_e`` and ``code_at_rail`` for every sample, and
       ``tests/channel.test`` holds the DC thresholds' arithmetic.
   * - R13
     - The discriminator was slow: its pulsed threshold strayed from the DC
       trip, OUT fell 160 to 200 ns late and the doubled Ikrum was not
       caught.
     - serious
     - The discriminator was rebuilt with two linear stages and a
       rail-to-rail output (note "Discriminator first stage saturating at
       rest").
     - The trim bench's ``pulsed_minus_dc_e``, ``walk`` and the planted
       fault ``krum_mirror_doubled`` caught by ``tot_16k``.
   * - R14
     - The untrimmed spread was 471 to 712 e- against a sizing near 400 e-,
       so the codes ran out at ss_cold.
     - serious
     - The discriminator's offset devices were resized with the rebuild, and
       the preamplifier's share was measured (note "Leakage mirror area").
       The Krummenacher pair stays near 16 um2 for the phase margin. When
       Ikrum was re-centred the input pair went to 36 um2 a side for speed.
       With the faster loop of the cascoded input device it is back at
       48 um2, and the leakage mirror is at twice its area. The spread
       before trim stays above the sizing and in ``signoff/pending`` (notes
       "Ikrum re-centred" and "Leakage mirror area").
     - ``dispersion_untrimmed`` at every corner and the trim bench's
       ``code_at_rail``.
   * - R15
     - A step on VDDA at idle fired OUT, because PMOS gate filters were
       referenced to VSSA.
     - serious
     - FOLDG's filter is an accumulation PMOS capacitor to VDDA, KD is held
       by the leakage mirror's own gates, CASG's filter is poly, and PDAC has no capacitor (note "Supply step
       through the gate filters").
     - The ``supply`` bench and its own row ``supply_false_hits`` at every
       corner, which also print PRE's and REF's excursions in e-.
   * - R16
     - A trim sample took about 65 s of CPU, so CI needed about 60 minutes
       on two cores.
     - serious
     - The code choice needs no pulsed anchor, the bisections take 4
       halvings on 50 e- about the DC prediction in 0.3 us windows, and the
       DC trips ramp at 2 mV/us.
     - The trim bench prints ``cpu_s``, and ``.ci/run`` prints its time.
       A sample took 21.0 to 36.0 s in the CI run of commit 246b930 and
       up to 55.8 s in that of commit 1deea7d, on a busier host, so the
       target stays in ``signoff/pending``.
   * - R17
     - The phase margin was 59.0 degrees at ff_hot on the schematic.
     - minor
     - The cascode is at the minimum length (note "Phase margin at
       ff_hot"), which holds at least 62 degrees on the
       schematic, and FOLD is drawn on one short track.
     - ``phase_margin`` on the extracted preamplifier at every corner.
   * - R18
     - Each channel draws current from VTH, and along a column the line's
       drop grows with the square of its length.
     - minor
     - The datasheet states the VTH current per channel and the line
       resistance a column may have.
     - The datasheet, section "Threshold line", from the power bench's VTH
       current.
   * - R19
     - The pulsed gain is near Q/Cf, not 0.8 Q/Cf, so budgets in mV were
       low.
     - minor
     - Every budget is in the measured pulsed gain. The gain is now taken
       with VTH near its setting, because the discriminator's pair loads
       PRE less when it is switched hard (about 14 % at tt, note
       "Discriminator first stage saturating at rest").
     - The trim bench prints ``gain_uv_per_e`` for every sample.
   * - R20
     - R16's fix removed no run, so a sample still needed about 95 s.
     - serious
     - As R16.
     - As R16.
   * - R21
     - Sized in mV at tt, the spread grows 1.25 times at ss_cold and the
       codes run out there.
     - serious
     - As R14, with ss_cold as the sizing corner.
     - ``dispersion_untrimmed`` at ss_cold and ``code_at_rail``.
   * - R22
     - The benches read Cinj by a device path inside the preamplifier, which
       extraction renumbers.
     - serious
     - A command bench reads the MIM between IN and INJ from
       ``$SIGNOFF_NETLIST`` and adds a copy of that size to its deck. A plain
       deck reads a copy at the drawn size in ``benches/set_threshold.spice``.
     - Every injecting bench on the extracted preamplifier, and
       ``tests/channel.test``, which also holds the copy's size to the
       preamplifier's.
   * - R23
     - The wrapper held ideal wire loads, which LVS refuses.
     - serious
     - The wrapper holds the four blocks only. The estimated loads between
       blocks are in ``benches/wire_loads.spice``, which only
       ``signoff/sintrim.toml`` brings in, on the wrapper's flattened net
       names.
     - The assembly's LVS and the channel bench in both configurations.
   * - R24
     - A filter held at VDDA starts its PMOS off, which would add 27 to
       40 us to start-up.
     - minor
     - A start-up circuit pulls FOLDG and KD down until both the fold source
       and the leakage mirror conduct.
     - ``startup`` at every corner.
   * - R25
     - With a fast discriminator, ToT at 16000 e- falls below the planned
       0.6 to 0.8 us.
     - minor
     - The default Ikrum is 16 nA (IREF x 1/10 x 4/5 x 2/5). At 13.3 nA the
       doubled copy left ToT above 0.4 us, because the preamplifier's slow
       rise adds about 0.16 us that does not scale with Ikrum. The fold
       source now carries 0.3 uA more and the discriminator's pair is three
       quarters of its size, so PRE rises faster (note "Ikrum re-centred").
     - ``tot_16k`` at every corner and the planted fault
       ``krum_mirror_doubled``.
   * - R26
     - After a large overload the leakage filter KD is pushed, and the
       baseline recovers slowly.
     - minor
     - A clamp feeds KD about Ikrum/2 while the pair is saturated (note
       "Recovery after an overload").
     - The ``overload`` bench and its printed row at every corner, and the
       datasheet's section "Overload recovery".
   * - R27
     - The main figure has no margin. On the CI seeds dispersion after trim
       is 51.5, 54.2 and 48.0 e-, and a second draw gave 60.4 e- at ss_cold.
       A 150 e- step alone gives 43 e-, and the step is forced by a spread
       of 466 to 531 e- before trim.
     - serious
     - The cascoded input device raised the pulsed gain, the
       discriminator's pair is back at 48 um2 and the leakage mirror at twice
       its area, which cut the spread before trim to 379, 451 and 328 e-
       (DC part 316, 359 and 284 e-). The step is 128 e-, whose 16 codes
       span 2.68 sigma of the DC spread at ss_cold. The follower front end
       was withdrawn (note "Follower front end").
     - ``dispersion_trimmed`` at every corner, the own stretch rows
       ``dispersion_part_*``, ``dispersion_untrimmed_dc`` and
       ``scripts/dispersion_parts.tcl``, and a second draw of 30 samples at
       ss_cold. The spread before trim is listed in ``signoff/pending``.
   * - R28
     - PRE peaks about 200 ns after a hit, because the discriminator's pair
       loads PRE with about 300 fF. It costs gain, walk, trailing delay and
       Ikrum.
     - serious
     - The bootstrapped follower stage was designed and drawn, and withdrawn
       (note "Follower front end"). The NMOS cascode on the input device
       (R37) raised the loop gain, which moved walk and ToT on the
       schematic.
     - The benches print ``pre_peak_ns``, ``walk_ns`` and
       ``trailing_delay_ns`` at every corner. The peaking time, walk and
       trailing delay are listed in ``signoff/pending``.
   * - R29
     - A VDDA step of about 17 mV fires a 1000 e- setting: IN had about
       8 fF to VDDA and to nodes that follow it.
     - serious
     - The input device's drain is cascoded by an NMOS whose gate is on the
       VSSA-filtered CASG, the leakage mirror's drain reaches IN through a
       PMOS cascode with its gate on VSSA and its body on its source, and
       IN is routed away from VDDA-following nets with a VSSA shield.
     - The supply bench prints ``in_charge_e_per_mv`` (PRE's largest
       excursion over the pulsed gain, per mV of step, both directions),
       held by the own row ``supply_in_charge`` at most 10 at every corner.
       The preamplifier's layout guide lists IN's largest extracted
       couplings.
   * - R30
     - The trim controller decides each bit on one injection, and ENC is
       larger than one step.
     - serious
     - Belongs to the work on the trim controller under noise and each
       bench's figures computed in its deck, not built here.
     - Listed in ``signoff/pending``.
   * - R31
     - The channel is 50 x 314 um, 6.3 pixels.
     - serious for the product
     - Belongs to a later shrink, after the specification stands. The
       channel's height is unchanged by this work.
     - The assembly's size, printed by its configuration.
   * - R32
     - The layout guide's block table leaves out the discriminator.
     - minor
     - The table lists all four blocks, from the run that it names.
     - ``doc/layout.rst``, read at the next review.
   * - R33
     - Figures that ngspice computes in the deck are computed again in Tcl.
     - minor
     - Belongs to the work on the trim controller under noise and each
       bench's figures computed in its deck. The figures added here
       (``pre_peak_ns``, ``in_charge_*``, ``onoise_total_uv``) are computed
       in the decks.
     - Listed in ``signoff/pending``.
   * - R34
     - PRE within 80 ns needs 4.5 uA in the input device, or a smaller
       discriminator pair that raises the spread.
     - serious
     - The pair was not made smaller. The bootstrapped stage was built with
       its offset counted, and gave as much offset as the pair and a slower
       comparator (note "Follower front end"), so the rise is recorded as
       missed and the binding rows are kept.
     - ``walk``, ``trailing_delay_ns``, ``pre_peak_ns``,
       ``dispersion_untrimmed`` and ``enc`` at every corner.
   * - R35
     - A faster rise does not lower ENC by itself.
     - serious
     - The claim is struck. The noise bench prints the five largest
       contributors by device from ngspice's per-device totals of the same
       run.
     - ``enc`` at every corner and ``noise_share_1_pct`` to
       ``noise_share_5_pct``.
   * - R36
     - At 400 e- and ±2.6 sigma the step is 139 e-, and a design exactly on
       47 e- misses 49.5 e- on 30 samples about 40 % of the time.
     - serious
     - The 47 e- budget is judged as the sum of the measured parts, and each
       30-sample figure is held at 49.5 e-. The step is chosen from the DC
       spread, which is what the codes span.
     - ``scripts/dispersion_parts.tcl`` on a sign-off run, and the second
       draw.
   * - R37
     - The input device's overlap to FOLD, which follows VDDA, is about
       4.9 fF, about 31 e- per mV.
     - serious
     - XMNC, an NMOS cascode with its gate on CASG, holds the input device's
       drain at a level referred to VSSA.
     - ``supply_in_charge`` at every corner.
   * - R38
     - Judging sar_code at N above 1 judges another controller, and one
       trrandom source makes the Krummenacher noise flat.
     - serious
     - Belongs to the work on the trim controller under noise, not built
       here.
     - Listed in ``signoff/pending``.

   * - R39
     - Cinj read as the drawn MIM misses 0.8 fF of wiring, so ENC in
       delivered charge reaches 207 e- at ff_hot.
     - moderate
     - Cinj is the whole INJ-to-IN capacitance. Three circuit attempts
       were withdrawn.
     - ``enc``, listed in ``signoff/pending``.
