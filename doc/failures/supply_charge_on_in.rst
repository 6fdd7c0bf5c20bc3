Supply step charge on IN
========================

A 10 mV step of VDDA should put at most 10 e- per mV on IN
(``in_charge_e_per_mv`` of the supply bench, extracted preamplifier). With
the input device and leakage mirror cascoded, IN, AMPIN and LC shielded, the
mirror at twice its former area and KD routed beside VDDA, the figure is
still about three times that:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Extracted, mirror W 6 um with the 1 pF capacitor XCK (e- per mV)
     - 25.2
     - 26.0
     - 26.2
   * - Extracted, mirror W 12 um in two fingers, XCK removed (e- per mV)
     - 31.4
     - 29.3
     - 32.2
   * - The same with KD routed beside VDDA (e- per mV)
     - 29.1
     - 27.1
     - 29.7
   * - Schematic, mirror W 6 um with XCK (e- per mV)
     - 13.9
     - 20.1
     -
   * - Schematic, mirror W 12 um, XCK removed (e- per mV)
     - 14.1
     - 20.3
     - 12.2

The rows come from ``signoff sim signoff/sintrim.toml supply --corner C`` on
commits 7134325 (ff_hot on fd053cc, the same layout), 92f9200 and 090b843.
The schematic figures come from the same bench with the preamplifier's
layout left out of the configuration, on 7134325 and 090b843, and ff_hot
was not run that way on 7134325. The
layout before the cascodes gave 72.7 at tt.

At ff_hot on fd053cc, PRE rises by 1.2 mV at the step and then dips by
2.15 mV about 330 ns later, recovering over microseconds. The dip sets the
figure.

Trials on the extracted netlist
-------------------------------

The extracted netlist of the ff_hot supply run on fd053cc was edited by hand
and the run's own deck was rerun on it with ngspice. Moving a capacitor to
VDDA stands for a wire routed beside VDDA instead.

.. list-table::
   :header-rows: 1

   * - Edit
     - ff_hot (e- per mV)
   * - None
     - 26.2
   * - KD's 31 capacitors to nets that do not follow VDDA (VSSA 31 fF, KS
       8 fF, LC, VBL, OUT and smaller) moved to VDDA
     - 15.5
   * - A second XCK in parallel
     - 28.5
   * - XCK removed with the 20 fF that its n-well on KD has to the substrate
     - 23.5
   * - XCK removed and KD's capacitors moved to VDDA
     - 15.5
   * - FOLDG's capacitors to nets that do not follow VDDA moved to VDDA
     - 30.5
   * - KD's and FOLDG's capacitors moved to VDDA
     - 16.5
   * - IB_KRUM's capacitors to quiet nets moved to VDDA
     - 25.6
   * - Mirror units doubled (W 12 um each side)
     - 30.0
   * - Mirror units doubled, XCK removed
     - 28.5
   * - Mirror units doubled, XCK removed, KD's capacitors moved to VDDA
     - 16.3
   * - Mirror units doubled, XCK kept, KD's capacitors moved to VDDA
     - 17.4

On the layout of 92f9200 (mirror doubled, XCK removed), moving KD's
capacitors to VDDA in the same way took the figure from 32.2 to 19.6.

Cause. KD's capacitance to nets that do not follow VDDA makes KD lag a
step, and the mirror copies the lag onto IN, as expected. Most of KD's
31 fF to VSSA was XCK's own n-well (170 um2 at 0.12 fF/um2), so XCK added
to the lag that it was meant to remove. A larger capacitance from KD to
VDDA made the dip larger, not smaller, both as a second XCK and as the
doubled mirror's own gates. KD is also the slow node of the Krummenacher
loop, and a larger KD capacitance leaves whatever else a step puts on IN
uncorrected for longer. The doubled mirror therefore costs about 3 e- per
mV at every corner. FOLDG's lag to VDDA partly cancels the KD term, and
routing FOLDG beside VDDA made the figure worse.

Result. XCK is removed, and KD runs beside VDDA in every channel that
holds both. With ideal KD routing the doubled mirror would still leave
16.3 e- per mV at ff_hot, and the schematic alone is above the limit at tt
and ss_cold, so no routing can meet the figure. What is left is in the
schematic: the speed of the leakage loop at KD against the mirror's area,
and the remaining 11 fF from KD to VSSA, 4.5 fF to KS and 3.2 fF to LC,
which the present floorplan keeps inside the mirror units and the
Krummenacher pair.
