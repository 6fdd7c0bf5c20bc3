Channel design
==============

This page describes the channel as it is built, and where it departs from
the block plan. The signed-off figures are in the README's results table.

Signal path
-----------

A hit brings electrons to IN. The preamplifier's input device is an NMOS of
20 um by 0.3 um at 1.8 uA in weak inversion, folded into a PMOS cascode, so
PRE rises by about 5.6 to 7.4 uV per electron delivered into IN over the
corners (the pulsed gain that the benches take near the threshold; trim
bench, ``signoff sim`` on commit bf58692, extracted blocks).
PRE rests at VBL, which the bias block makes from the IREF mirror's own gate
(about 0.51 V at tt, 0.45 to 0.57 V over the corners).

The discriminator compares PRE with REF, which the trim DAC holds at
VTH - code x I_LSB x 100 kOhm. Its PMOS input pair (96 um by 0.5 um a side,
1.2 uA of tail) is loaded by about 0.7 MOhm of poly a side, so the first
stage stays linear at rest. A small PMOS pair into an NMOS mirror turns A
and B into one swing at Z, which rests near VSSA, and two inverters drive
OUT. The note "Discriminator first stage saturating at rest" explains why
the first cut's diode-loaded stage was too slow, and "Discriminator loads on
high-resistance poly" why the loads are 0.7 MOhm. OUT drives the ToT
register (``sky130_fd_sc_hd__dfxtp_1`` at 40 MHz) and the hit latch
(``sky130_fd_sc_hd__dfrtp_1``).

Krummenacher feedback
---------------------

The pair is NMOS, with its tail sinking Ikrum (16 nA by default, note "Ikrum
re-centred") and its
reference gate on VBL. The device on VBL sinks current from IN, and the device
on PRE drives a PMOS diode whose copy sources current into IN. The diode's
gate is held by the two mirror devices' own gates, some 3 pF, so during a pulse the copy keeps its quiescent Ikrum/2
while the pair's IN side turns off, and PRE returns at about Ikrum/2 into Cf.
At rest the copy supplies the sensor's leakage. While a large overload
saturates the pair, a clamp feeds KD about Ikrum/2, so that the filter is not
pushed. With the present 16 nA of Ikrum, a 1500 e- hit is seen again 3.0 to 3.5 us
after OUT falls from a 100 ke- hit (overload bench, ``signoff sim`` on
commit bf58692, datasheet section "Overload recovery").

Two things set the pair's size. Its offset counts fully in the threshold
spread, and its channel charge couples PRE into IN through the common source.
At 16 um2 a device gives about 1.2 mV of offset and the loop keeps 59.8 to
61.8 degrees of phase margin (stability bench, ``signoff sim`` on commit
bf58692). The note "Krummenacher pair loading the loop" gives the failure at
40 um2.

Bias and noise
--------------

Every bias crosses blocks as a current and each block mirrors its own, with
ratios counted in identical unit devices because the kit's models are binned.
The fold source copies IB_IN 21 times, so its gate, the output sink's gate
and the Krummenacher tail's gate are low-pass filtered below the shaping band.
The note "Bias noise through the fold mirror" gives the figures. Every gate
filter is referenced to its device's source rail: FOLDG's is a PMOS
capacitor in accumulation to VDDA, KD is held by the leakage mirror's own
gates (about 380 um2, to VDDA), the output sink's is a poly resistor and
an NMOS capacitor to VSSA, and PDAC has none. A start-up circuit pulls FOLDG
and KD down while VDDA ramps, until the fold source and the leakage mirror
both conduct (notes "Supply step through the gate filters" and "Start-up held
back by the input node").

Supply and the input node
-------------------------

No net that follows VDDA by design may couple onto IN. The input device's
drain (ND) reaches FOLD through XMNC, a low-threshold NMOS cascode whose gate
is CASG, the output sink's gate filtered to VSSA, so ND sits 0.13 to 0.14 V
above VSSA and no longer follows FOLD (operating point at the three corners,
schematic). The leakage mirror's drain reaches IN through XMPC, a small PMOS
with its gate on VSSA and its body on its own source, so neither its drain
junction nor its gate on IN follows VDDA. The supply bench prints the
threshold charge per mV of a VDDA step, PRE's largest excursion over the
pulsed gain, and a row of the project's own holds it at 10 e- per mV. Note
that this also counts the discriminator pair's coupling onto PRE directly,
not only charge on IN.

Front end for a faster rise
---------------------------

A stage with a bootstrapped input between PRE and the discriminator's pair
was estimated, designed and drawn, and withdrawn. The estimate before drawing
was 15 fF on PRE instead of about 300 fF, 0.4 uA for two followers, an
offset of 0.7 mV per follower, and about 30 e- of the followers' own noise at
the discriminator's input. The built block gave as much offset as the drawn
pair, a slower comparator at small overdrive, and a block 96 um high. The note
"Follower front end" gives the figures, and the rise, walk and trailing delay
stay listed in ``signoff/pending``.

Trim DAC
--------

Fifteen identical unit sinks of W 1 um, L 4 um copy IB_DAC, which the bias
block copies 1:1 from the chip-wide ITRIM. A set bit steers its units to REF,
a clear bit to VTH, so VTH carries 15 units at every code. A 200 fF MIM holds
REF, which settles within 0.2 us after a code change.

Changes from the block plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Plan
     - Built, and why
   * - VBL
     - near 0.6 V
     - about 0.51 V at tt. The PMOS input pair of the discriminator needs the
       lower common mode at ss_cold, and the NMOS Krummenacher pair still
       keeps 0.14 V on its tail.
   * - Krummenacher pair
     - not fixed
     - NMOS pair with a PMOS leakage mirror, because the NMOS threshold
       matches better (3.4 against 5.9 mV um).
   * - Load at PRE
     - about 100 fF of MIM
     - about 20 fF of MIM. The pair's gate adds about 40 fF, and a larger load
       lowered the pulsed gain more than the noise (noise bench at ff_hot).
   * - Bias lines
     - not fixed
     - IB_IN and IB_DISC 100 nA sunk, IB_CAS 50 nA sourced, IB_KRUM 16 nA
       sunk, IB_DAC a 1:1 copy of ITRIM sourced.
   * - Trim DAC units
     - not fixed
     - 4 um2 each, so the DAC's gate line charges from 9.6 nA within the
       start-up time. Each pixel's code is chosen from its own DC thresholds,
       so step mismatch costs little.
   * - Leakage bench
     - plain deck
     - a Tcl command bench, because its bisection is the same tested code as
       the trim bench's.

Benches
-------

The plain decks share ``benches/sources.spice`` (the sensor, the injection
step, the trim drivers, the clock and both flip-flops, with the supplies and
references through their source impedances from ``benches/supplies.spice``)
and ``benches/set_threshold.spice``. That file reads Cinj as the whole
capacitance from INJ into IN, the MIM and the wiring beside it, from an AC
run at 1 MHz with IN and PRE held at AC ground
(``benches/injection_capacitance.spice``; the Tcl benches do the same through
``sintrim::channel::injection_capacitance``). It then finds the DC trip at code 8 from
a falling ramp of VTH at 1 mV/us, measures the pulsed gain at 2000 e- with VTH
8 mV above the trip, and puts the threshold 1000 e- above the trip. The gain
is taken near the threshold because the discriminator's input pair loads PRE
less when it is switched hard (6.99 against 8.15 uV/e- at tt in the runs of
the discriminator's rebuild, note "Discriminator first stage saturating at
rest").

The estimated wire loads between blocks are in ``benches/wire_loads.spice``,
which only ``signoff/sintrim.toml`` includes. It reaches the wrapper's inner
nets by their flattened names (``xch.pre``), so the wrapper itself holds the
four blocks only and serves as the assembly's LVS reference.

The trim bench runs two ngspice processes for each sample.

1. On the mismatch-free netlist it measures the DAC's drops at codes 0, 8
   and 15 and the DC trip at code 8, takes the gain with VTH just above the
   trip, and scales ITRIM for a DC step of 128 e-. It then puts VTH 1000 e-
   above the trip and bisects the pulsed threshold. The difference between
   the two is the channel's pulsed-minus-DC offset, so the DC target, the DC
   threshold at which the pulsed one is 1000 e-, is 1000 e- less that offset.
   VTH is lowered until code 8 sits half a step below 1000 e-.
2. On the sample, at the same ITRIM and VTH, it measures the DAC's drop at
   every code, the DC trip at code 8 and the gain, and computes every code's
   DC threshold. The code whose DC threshold lies nearest the DC target is
   chosen. The pulsed thresholds at code 8 (before trim) and at the chosen
   code (after trim) are bisected in 4 halvings on 50 e- about their DC
   prediction, in 0.3 us windows.

A pixel that fires at rest gets a negative threshold, found with holes. The
bench prints the DC threshold and the pulsed-minus-DC offset at the chosen
code, whether the code is at 0 or 15, and its own CPU time.

The ``sar`` bench takes the chip-wide settings and the DC code by the trim
bench's own steps (``scripts/trim_code.tcl``), then runs the trim controller,
built by Verilator, through d_cosim in one transient with the channel and
both flip-flops (``benches/sar_controller.spice``, ``benches/sar_env.spice``).
It keeps ngspice's time-step tolerance at trtol 1, which ngspice takes with
XSPICE devices, because a larger one lost the hit latch at ss_cold (note
"Hit latch lost to integration ringing"). The ``model`` and ``macro`` benches
are described in the model guide and the datasheet.
