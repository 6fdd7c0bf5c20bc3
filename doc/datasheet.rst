sintrim pixel channel
=====================

sintrim is one pixel channel of a hybrid tracker readout chip on SKY130, for
sensors of 50 um pitch that collect electrons. A charge-sensitive
preamplifier with Krummenacher feedback turns a hit into a pulse at PRE whose
trailing edge falls at a constant current. A continuous-time discriminator
compares PRE with a local reference REF, and OUT is high while PRE is above
it, so the time over threshold (ToT) at OUT measures the charge. A 4-bit
current DAC moves REF pixel by pixel, which brings the threshold dispersion
at 1000 e- from 415 to 531 e- rms to 48 to 54 e- rms. OUT drives a ToT
register and a hit latch of ``sky130_fd_sc_hd`` flip-flops, and a trim
controller in SystemVerilog can search each pixel's code on the chip.

The curves, the trim settings and the step come from the CI run of commit
c3c3783 on a clean clone, and the README's results table gives that run's
rows. Unless a section says otherwise, its other figures come from the CI run
of commit 246b930, before the cascoded input device, the 48 um2
discriminator pair, the doubled leakage mirror and the 128 e- step, and were
not rerun for this page. Both runs ran ``signoff run`` on every
configuration with fixed mismatch seeds 1 to 30. The four analog blocks are
simulated as extracted from their layouts. The channel wrapper, its estimated
wire loads between blocks and the two flip-flops are netlists.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Type
     - Function
   * - IN
     - analog in
     - Sensor input. The sensor (100 fF, up to 2 pA of leakage) connects
       here. Keep every wire that follows a supply away from it.
   * - INJ
     - analog in
     - Test injection through the on-pixel Cinj of about 10 fF. A negative
       step of ΔV injects ΔV·Cinj of electrons. Rests at 0.9 V.
   * - VTH
     - analog in
     - Chip-wide threshold voltage. Draws a constant current at every code
       (see "Threshold line").
   * - IREF
     - current in
     - Bias reference, 0.5 uA sourced into the pin from VDDA.
   * - ITRIM
     - current in
     - Trim DAC reference, about 8 to 12 nA sourced into the pin, set once
       per chip (see "Settings").
   * - TRIM0 to TRIM3
     - logic in
     - Trim code, levels on the digital supply DVDD. TRIM3 is the MSB.
   * - OUT
     - logic out
     - High while PRE is above REF. Drives the ToT register's D pin and the
       hit latch's clock pin.
   * - VBL
     - analog out
     - Baseline reference of PRE, brought out for test. Do not load it.
   * - VDDA, VSSA
     - supply
     - Analog supply and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA and DVDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 70 C
   * - Sensor capacitance at IN
     - 100 fF
   * - Sensor leakage drawn from IN
     - 0 to 2 pA
   * - Clock of the ToT register and the trim controller
     - 40 MHz

The corners that every figure is given at are tt (1.8 V, 27 C, typical
resistors and capacitors), ss_cold (1.62 V, -20 C, high resistors and
capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors).

Charge convention
-----------------

A charge in electrons is always the charge delivered through the pixel's own
Cinj at that corner and sample, with Cinj read from the same run. Cinj is a
small MIM and is 10.1 fF at tt, 12.3 fF at ss_cold and 8.3 fF at ff_hot in
the extracted layout. A charge quoted as 10 fF times the step would be off by
up to 23 %, and every threshold, ENC and dispersion in electrons with it.

Settings
--------

IREF is 0.5 uA at every corner. VTH and ITRIM are chip-wide settings. You set
them once per chip from a pixel without mismatch, or from the mean of many
pixels:

1. Set ITRIM so that one code moves the DC threshold by 128 e- near 1000 e-.
2. Set VTH so that the nominal pixel's pulsed threshold at 1000 e- lies
   half a step above code 8, between codes 7 and 8.

The settings that the trim bench finds in the CI run of commit c3c3783 are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ff_hot
   * - ITRIM (nA)
     - 8.719
     - 7.174
     - 10.87
   * - VTH (V)
     - 0.5161
     - 0.5781
     - 0.4583
   * - Pulsed gain at PRE, 30 samples (uV/e-)
     - 6.82 to 7.21
     - 5.98 to 6.31
     - 7.75 to 8.19
   * - Step of one code, 30 samples (e-)
     - 108 to 146
     - 107 to 151
     - 108 to 142

A fixed ITRIM does not serve, because the step would then follow the resistor
corner and Cf and would range from 0.75 to 1.29 times its value over the
corners.

Threshold line
~~~~~~~~~~~~~~

Each channel draws 0.149 uA from VTH at every code (power bench, tt), because
unused DAC units are steered to VTH. Along a column fed from one end, the
drop at the far end grows with the square of the column's length. For a drop
under one step, the line resistance per pixel must stay below
2·V_step/(I·N·(N+1)), where V_step is one step in volts (0.89 mV at ss_cold,
the smallest, from 128 e- at 6.14 uV/e- in the CI run of commit c3c3783), I is the current per channel and
N is the number of pixels on the line.

.. list-table::
   :header-rows: 1

   * - Pixels on one line
     - Line resistance per pixel
     - Whole line
   * - 64
     - 2.9 Ohm
     - 183 Ohm
   * - 128
     - 0.72 Ohm
     - 92 Ohm
   * - 256
     - 0.18 Ohm
     - 46 Ohm
   * - 400
     - 0.074 Ohm
     - 30 Ohm

A line fed from both ends carries a quarter of that drop.

Trimming a pixel
----------------

Trim each pixel after VTH and ITRIM are set. The project's method, which the
dispersion rows judge, chooses the code from DC trip points:

1. Measure the pixel's DC trip at code 8 (the VTH at which OUT rises with no
   charge) and its DAC step, which give its DC threshold at every code.
2. Take the code whose DC threshold lies nearest the DC target, which is the
   DC threshold at which the nominal pixel's pulsed threshold is 1000 e-
   (856, 838 and 869 e- at tt, ss_cold and ff_hot).

A trimmed pixel's pulsed threshold lies 91 to 166 e- above its DC threshold,
the same for every pixel up to a random part. Of the 90 samples in the CI
run, codes 1 to 13 were chosen, none at 0 or 15. One sample at tt and at
ff_hot, and two at ss_cold, fire at rest at code 8. They are found with holes
instead of electrons and trimmed like the others.

On the chip, ``rtl/sintrim_trim_sar.sv`` searches the code by successive
approximation from the MSB down, with one injection of the 1000 e- target a
bit. A hit, latched or OUT already high at rest, clears the bit. A search
takes 12.7 us at 40 MHz. Its ports and timing are in the trim controller's
guide (``doc/logic.rst``). It lands on the highest code whose pulsed threshold
is at or above 1000 e-, so it can differ by one code from the DC choice,
which takes the nearest one. Note that each bit is decided on one injection,
and that ENC (175 to 189 e-) is larger than one step. A pixel whose threshold
lies within about one ENC of the target therefore decides at random in
silicon, and its code can land one or two steps off. The transient benches
have no device noise, so the figures below do not show this.

Performance
-----------

"Extracted" means the four blocks from their layouts. The deck rows are
labelled "schematic" by signoff because the two flip-flops have no layout,
but their blocks are extracted as in every other row.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 12 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - Threshold dispersion after trim at 1000 e-, 30 samples (e- rms)
     - at most 60
     - 51.5
     - 54.2
     - 48.0
     - extracted
     - met
   * - Threshold dispersion before trim, 30 samples (e- rms)
     - printed
     - 466
     - 531
     - 415
     - extracted
     - printed
   * - ENC at 100 fF (e- rms)
     - at most 200
     - 183.1
     - 174.7
     - 188.9
     - extracted
     - met
   * - ToT at 16000 e- (us)
     - 0.4 to 1.0
     - 0.622
     - 0.621
     - 0.626
     - extracted
     - met
   * - Threshold shift, 0 to 2 pA at 70 C (e-)
     - at most 30
     - 1.8
     - 1.8
     - 2.9
     - extracted
     - met
   * - Preamplifier phase margin (deg)
     - at least 55
     - 70.0
     - 70.0
     - 70.7
     - extracted
     - met
   * - Settling after a supply ramp (us)
     - at most 100
     - 84.7
     - 82.6
     - 85.2
     - extracted
     - met
   * - Power, idle (uW)
     - at most 10
     - 8.95
     -
     -
     - extracted
     - met
   * - Whole channel errors into the flip-flops
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - False hits after a 10 mV step of VDDA
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Trim controller code against the DC code, 5 samples (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - extracted
     - met
   * - Model against transistors, ToT at 2000 to 16000 e- (%)
     - at most 5
     - 3.19
     - 3.53
     - 1.89
     - model and extracted
     - met
   * - ToT at 16000 e- on the model (us)
     - 0.4 to 1.0
     - 0.622
     - 0.624
     - 0.626
     - model
     - met
   * - Time walk, 3000 against 16000 e- (ns)
     - at most 25 (stretch)
     - 45.4
     - 43.7
     - 47.9
     - extracted
     - missed
   * - ToT linearity, 2000 to 16000 e- (%)
     - at most 5 (stretch)
     - 13.3
     - 12.6
     - 13.8
     - model
     - missed
   * - Trim controller bench failures, 40 pixels
     - 0
     - 0
     -
     -
     - RTL
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - met
   * - Controller setup and hold slack, 5 % derate (ns)
     - at least 0
     - 17.20 and 0.094
     -
     -
     - routed netlist
     - met
   * - Routing, DRC and antenna violations of the controller
     - 0
     - 0
     -
     -
     - routed netlist
     - met

The trim controller's figures at ss_cold and ff_hot come from
``signoff sim signoff/sintrim.toml sar --samples 5`` on the tree of commit
246b930 with the project's row for those corners added. At every corner the
five samples gave codes 0 or 1 LSB from the DC choice. The controller's slack is the worst of the slow
(``ss_n40C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners. ToT is
logarithmic below about 70 mV above the baseline, because the Krummenacher
discharge is exponential there, which is why the linearity row is missed on
the transistors as well (13.8 % at tt).

Confidence of the dispersion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sigma from 30 samples scatters by about 13 % (one standard deviation). A
pixel population with a true dispersion of 49.5 e- or less keeps its 30-sample
figure under 60 e- in 95 % of draws. The measured figures are 51.5, 54.2 and
48.0 e-, so the limit holds with that confidence at ff_hot and not yet at tt
and ss_cold. From the chi-square distribution with 29 degrees of freedom, the
one-sided 95 % upper bound of the true dispersion is 1.28 times each figure:
65.9, 69.4 and 61.4 e-.

Time over threshold
-------------------

ToT follows the charge logarithmically at small charge and almost linearly
above about 8000 e-. A ToT register at 40 MHz counts it in 25 ns steps.

.. image:: datasheet_tot.png

The model's ToT lies within 3.6 % of the transistors' at every charge and
corner (model bench, CI run).

Trailing delay
~~~~~~~~~~~~~~

OUT falls 64.2, 76.1 and 51.3 ns after PRE falls through REF at 16000 e-
(tot bench), which lengthens ToT by that much. The delay is counted in the
ToT figures above.

Noise
-----

ENC is estimated from ``.noise`` at PRE over the pulsed gain, and the
transient benches have no device noise.

.. image:: datasheet_noise.png

Thresholds before and after trim
--------------------------------

.. image:: datasheet_thresholds.png

Overload recovery
-----------------

After a hit of 100 ke- delivered by the sensor in 5 ns, OUT stays high for
about 2.0 us, and PRE undershoots its rest by 78 to 109 mV. A 1500 e- hit at
the 1000 e- threshold is seen again 4.0 us (tt), 7.5 us (ss_cold) and
4.25 us (ff_hot) after OUT falls, to 0.25 us (overload bench).

Model and macro-pixel
---------------------

``model/sintrim_channel.va`` is a Verilog-A model of the channel for
OpenVAF, with no events, whose parameters are fitted at each corner from runs
of the extracted blocks (model guide, ``doc/model.rst``). Run it at one
corner with:

.. code-block:: sh

   make model CORNER=tt

The macro-pixel is 2 by 8 model channels, each with the mismatch of its own
seed: pixel k takes its DC threshold, step and gain from the extracted
channel drawn with mismatch seed k, which is sample k of the dispersion rows.
It is trimmed by the same method, on the model, and its pulsed thresholds
before and after trim are bisected on the model. Run it with:

.. code-block:: sh

   make macro CORNER=tt

.. list-table::
   :header-rows: 1

   * - Macro-pixel, 16 pixels, on the model
     - tt
     - ss_cold
     - ff_hot
   * - Dispersion before trim (e- rms)
     - 419.6
     - 467.8
     - 381.4
   * - Dispersion after trim (e- rms)
     - 45.2
     - 38.4
     - 48.2
   * - Codes unlike the transistors' DC choice
     - 0
     - 0
     - 2

These are 16 pixels, so their sigma scatters by about 18 %.

Layout
------

The channel is 50.0 um wide and 314.3 um high (15716 um2, CI run of commit c3c3783), 6.3 pixels of
50 by 50 um, and is DRC and LVS clean in its own configuration. The layout
guide gives each block.

.. image:: sintrim_channel.png
