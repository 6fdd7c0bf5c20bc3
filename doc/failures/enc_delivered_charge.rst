ENC counted in delivered charge
===============================

Every bench that injects used to count the charge as the step on INJ times a
copy of the drawn injection MIM (2.1 by 2.1 um, 10.1, 12.3 and 8.3 fF at tt,
ss_cold and ff_hot). The extracted preamplifier also couples INJ to IN
through about 0.8 fF of wiring beside the MIM, and a little through other
nets, so the charge that reached IN was 8.8, 7.3 and 10.7 % larger than the
one counted, and every gain per electron was too high by as much.

Cause and fix of the count
--------------------------

The benches now read Cinj as the whole capacitance from INJ into IN, from an
AC run at 1 MHz with IN and PRE held at AC ground (``benches/
injection_capacitance.spice`` for the decks,
``sintrim::channel::injection_capacitance`` for the Tcl benches). On the
extracted blocks the capacitance is 11.0 fF at 1 MHz, 11.2 fF below
100 kHz and 10.9 fF above 3 MHz at tt, and the step's pulsed gain with it
agrees with that of an ideal 2000 e- current pulse into IN within 0.25 % at
the three corners (6.454 against 6.445 uV/e- at tt; the noise bench's gain
on commit 2410d05 against the same netlist with the current pulse, run with
ngspice outside signoff).

With the charge counted so, the noise bench gave 197.7, 186.3 and 207.4 e-
at tt, ss_cold and ff_hot (``signoff sim signoff/sintrim.toml noise
--corner C`` on commit 2410d05), against 200 e-.

Where the noise comes from
--------------------------

At ff_hot the noise at PRE lies between 100 kHz and 10 MHz (47 % in the
decade below 1 MHz, 45 % in the one above). The Krummenacher pair's device
on IN gives 33 % of it, the input device 20 %, the tail 13 %, and the
leakage mirror and its cascode about 10 %. Integrated over the band, each
current into IN gives about q n UT / Cf at PRE whatever Ikrum is, so only
more pulsed gain, fewer noisy currents into IN, or feedback that acts at the
frequencies of that noise lowers ENC. Cf is the specification's 20 fF.

Variants on the extracted netlists
----------------------------------

Each variant below edits the extracted netlist of the noise bench by hand
and reruns it with ngspice outside signoff, with the gain from an ideal
2000 e- current pulse into IN. The figures are ENC at ff_hot against the
unedited netlist of the same row.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Edit
     - ENC, e-
     - Against
   * - Fold source 24 units instead of 21
     - 201.7
     - 207.8
   * - The same, IN's capacitance to VSSA 13 fF to 6 fF
     - 199.1
     - 201.7
   * - The same, 10 fF from KS to PRE
     - 198.0
     - 201.7
   * - The same, fold source and output sink at L 16 um
     - 199.1
     - 201.6
   * - The same, input device 12 um wide instead of 20
     - 198.6
     - 199.1
   * - Fold source 21 units, KRUM's capacitor doubled
     - 205.2
     - 207.8
   * - Fold source 24 units, Krummenacher tail at L 16 um
     - 202.5
     - 201.6
   * - Fold source 24 units, LC's capacitance to VSSA doubled
     - 200.9
     - 201.6

A tail in strong inversion needs more than the 0.12 to 0.15 V that KS
leaves it, KRUM's capacitor is bounded by the start-up time (note "Start-up
held by the tail filter"), and the longer fold source and sink do not fit
the 50 um row without making the block some 40 um taller. IN's capacitance
to VSSA is mostly its shields and the substrate under its tracks, and
removing the metal3 under its spine took it from 13.0 to 12.2 fF only.

Attempts
--------

First attempt: fold source 27 units, a 2 by 2 um MIM (8 fF) from KS to PRE,
and the IREF mirror's master cut from ten units to four (IREF 0.2 uA) to pay
for the input device's current, drawn and extracted (commit d215b23, every
bench at every corner with ``signoff sim``). ENC was 185.4, 175.5 and
193.8 e-, 187.9, 177.8 and 196.5 e- on the assembly's flat extraction, and
the phase margin 57.1, 57.8 and 56.9 degrees. The KS capacitor carries KS
with PRE at the frequencies where the pair's feedback otherwise fades, but
it also narrows small pulses. ToT linearity on the model went from 15.1,
14.8 and 14.5 % (the earlier circuit, charge counted into IN) to 18.5, 18.1
and 18.2 %, the model missed the transistors' ToT by 7.7 % at ss_cold, the
trim controller landed 2 LSB from the DC code on two of five samples at
ss_cold, and the dispersion after trim was 61.5 e- at ss_cold, with one
sample at code 15. The attempt was withdrawn (commit 85dcd45).

Second attempt: the same without the KS capacitor (that tree with XCKS
removed, built in a copy). ENC at ff_hot was 196.9 e-, but ToT linearity was
16.8 and 16.6 % at tt and ss_cold, 12 % above the earlier circuit's, so the
attempt was left out.

Third attempt: the fold source at 24 units alone, with IREF and the rest as
before (commit 6a3ea9c, every bench at every corner with ``signoff sim``).
ENC was 192.0, 181.4 and 201.2 e-, still over the limit at ff_hot, and ToT
linearity 16.1, 15.9 and 15.6 %, within a tenth of the earlier circuit's.
The dispersion after trim was 43.3, 53.2 and 47.1 e-. But the trim
controller landed 2 LSB from the DC code on mismatch sample 3 at ss_cold,
where the earlier circuit met that row, so the attempt was withdrawn
(commit bf58692). The DC code and the controller's code disagree by one
step on most samples, because every mismatch sample's pulsed-minus-DC offset
lies below the mismatch-free channel's (119 to 203 against 213 e- at
ss_cold in that run), and the sample's code 10 sat within a few electrons
of 1000 e-.

Outcome
-------

The circuit is the one before these attempts, and ENC stays over the limit
at ff_hot on the extracted blocks, listed in ``signoff/pending`` with this
note. Each way to a lower ENC that was found either raises the pulsed gain
through a faster rise, or carries the Krummenacher pair's feedback to higher
frequencies, and both shorten ToT at small charge, which the listed
linearity row does not allow to worsen by more than a tenth. The noise-only
changes of the table above give about 1 % each and cost the block's height
or its start-up time.

At the crossings of the ranges ENC is over the limit wherever it is hot or
the capacitors are high: 214.5 e- typical at 70 C, 222.7 e- slow at 1.62 V
and 70 C, 224.0 e- fast and hot with high resistors and capacitors, 206.5 e-
fast and hot at 1.62 V, and 205.8 e- typical with high resistors and
capacitors (``make crossings`` on commit 6792b59, ``doc/crossings.rst``).
These are listed with the enc row.
