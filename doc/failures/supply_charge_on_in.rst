Supply step charge on IN
========================

A 10 mV step of VDDA should put at most 10 e- per mV on IN
(``in_charge_e_per_mv`` of the supply bench, extracted preamplifier). With
the input device and leakage mirror cascoded and IN, AMPIN and LC shielded,
the figure is still about two and a half times that:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Extracted preamplifier (e- per mV)
     - 25.2
     - 26.0
     - 26.2
   * - Schematic preamplifier (e- per mV)
     - 13.9
     - 20.1
     -

The extracted figures come from ``signoff sim signoff/sintrim.toml supply
--corner C`` on commit 7134325. The schematic figures come from the same
bench with the preamplifier's layout left out of the configuration, and
ff_hot was not run that way. The layout before the cascodes gave 72.7 at tt.

Cause. The schematic alone is above the limit, so no routing can meet it.
The layout adds about 11 e- per mV at tt. IN and AMPIN keep about 1.5 fF to
nets that follow VDDA (AMPIN to VDDA, FOLDG and IB_KRUM where its track and
spine cross the channel between rows 10 and 11). LC keeps 2.3 fF to KD and
1.6 fF to VDDA, where the mirror units' KD and VDDA stubs pass under LC's
track and inside the units, and XMPC passes all of that charge on to IN.
