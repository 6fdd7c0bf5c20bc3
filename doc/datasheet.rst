sintrim pixel channel
=====================

sintrim is one pixel channel of a hybrid tracker readout chip on SKY130, for
sensors of 50 um pitch that collect electrons. A charge-sensitive
preamplifier with Krummenacher feedback turns a hit into a pulse at PRE whose
trailing edge falls at a constant current. A continuous-time discriminator
compares PRE with a local reference REF, and OUT is high while PRE is above
it, so the time over threshold (ToT) at OUT measures the charge. A 4-bit
current DAC moves REF pixel by pixel, which brings the threshold dispersion
at 1000 e- from 364 to 479 e- rms to 44 to 49 e- rms. OUT drives a ToT
register and a hit latch of ``sky130_fd_sc_hd`` flip-flops, and a trim
controller in SystemVerilog can search each pixel's code on the chip.

The settings and the figures of this page come from ``signoff sim`` runs of
each bench at each corner on commit bf58692, with fixed mismatch seeds 1 to
30, and the README's results table gives the same runs' rows. The curves
come from the CI run of commit c3c3783 of the same circuit, whose charges
were counted through the drawn MIM alone, about 9 % below the charge that
reaches IN (see "Charge convention"). The four analog blocks are simulated
as extracted from their layouts. The channel wrapper, its estimated wire
loads between blocks and the two flip-flops are netlists.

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
     - Test injection through the on-pixel Cinj, about 11 fF with its wiring.
       A negative step of ΔV injects ΔV·Cinj of electrons. Rests at 0.9 V.
   * - VTH
     - analog in
     - Chip-wide threshold voltage. Draws a constant current at every code
       (see "Threshold line").
   * - IREF
     - current in
     - Bias reference, 0.5 uA sourced into the pin from VDDA.
   * - ITRIM
     - current in
     - Trim DAC reference, sourced into the pin. The settings take 6.7 to
       9.8 nA over the corners (see "Settings").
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

A charge in electrons is always the charge delivered into IN, as a sensor
delivers it. For a step on INJ it is the step times Cinj, the whole
capacitance from INJ into IN of the extracted layout at that corner and
sample, which every bench reads in its own run from an AC run at 1 MHz with
IN and PRE held at AC ground. Cinj is 11.0 fF at tt, 13.2 fF at ss_cold and
9.2 fF at ff_hot (noise bench): the 2.1 by 2.1 um injection MIM gives 10.1,
12.3 and 8.3 fF of it, and the wiring beside it the rest. A step so counted
gives the same pulsed gain as an ideal current pulse into IN within
0.25 %. A charge quoted as the MIM alone times the step would be 7 to 10 %
low, and a charge quoted as 10 fF times the step off by up to 24 %, and
every threshold, ENC and dispersion in electrons with it.

Settings
--------

IREF is 0.5 uA at every corner. VTH and ITRIM are chip-wide settings, which
you set from a pixel without mismatch, or from the mean of many pixels:

1. Set ITRIM so that one code moves the DC threshold by 128 e- near 1000 e-.
2. Set VTH so that the nominal pixel's pulsed threshold at 1000 e- lies
   half a step above code 8, between codes 7 and 8.
3. VTH is absolute and PRE's rest follows temperature and supply, so set VTH
   at the temperature and supply that the chip runs at, and set it again
   whenever either moves.

The settings that the trim bench finds are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ff_hot
   * - ITRIM (nA)
     - 8.016
     - 6.681
     - 9.825
   * - VTH (V)
     - 0.5151
     - 0.5773
     - 0.4568
   * - Pulsed gain at PRE, 30 samples (uV/e-)
     - 6.28 to 6.60
     - 5.58 to 5.86
     - 7.01 to 7.38
   * - Step of one code, 30 samples (e-)
     - 108 to 146
     - 107 to 152
     - 109 to 142

A fixed ITRIM does not serve, because the step would then follow the resistor
corner and Cf. At the tt setting the step would be 1.20 times its value at
ss_cold and 0.82 times at ff_hot, the ratios of the settings' ITRIM.

Threshold line
~~~~~~~~~~~~~~

Each channel draws 15 unit copies of ITRIM from VTH at every code, because
unused DAC units are steered to VTH and the set ones draw through the step
resistor. The power bench measures 0.149 uA at an ITRIM of 9.6 nA (tt), which
is 15.5 times ITRIM. Along a column fed from one end, the drop at the far end
grows with the square of the column's length. For a drop under one step, the
line resistance per pixel must stay below 2·V_step/(I·N·(N+1)), where V_step
is one step in volts, I is the current per channel and N is the number of
pixels on the line. The table takes the smallest step, 0.73 mV at ss_cold
(128 e- at 5.74 uV/e-), and the current at the largest ITRIM of the settings,
15.5 times 9.825 nA (ff_hot), which is 0.152 uA, so it holds at every corner.

.. list-table::
   :header-rows: 1

   * - Pixels on one line
     - Line resistance per pixel
     - Whole line
   * - 64
     - 2.3 Ohm
     - 148 Ohm
   * - 128
     - 0.58 Ohm
     - 74 Ohm
   * - 256
     - 0.146 Ohm
     - 37 Ohm
   * - 400
     - 0.060 Ohm
     - 24 Ohm

A line fed from both ends carries a quarter of that drop.

Trimming a pixel
----------------

Trim each pixel after VTH and ITRIM are set. The project's method, which the
dispersion rows judge, chooses the code from DC trip points:

1. Measure the pixel's DC trip at code 8 (the VTH at which OUT rises with no
   charge) and its DAC step, which give its DC threshold at every code.
2. Take the code whose DC threshold lies nearest the DC target, which is the
   DC threshold at which the nominal pixel's pulsed threshold is 1000 e-
   (838, 813 and 838 e- at tt, ss_cold and ff_hot).

A trimmed pixel's pulsed threshold lies 106 to 178 e- above its DC
threshold, the same for every pixel up to a random part, and below the
mismatch-free channel's 163 to 188 e-. Of the 90 samples, codes 0 to 12 were
chosen, one at code 0 at tt and one at ss_cold. One sample at tt and at
ff_hot, and three at ss_cold, fire at rest at code 8. They are found with
holes instead of electrons and trimmed like the others.

On the chip, ``rtl/sintrim_trim_sar.sv`` searches the code by successive
approximation from the MSB down, with one injection of the 1000 e- target a
bit. A hit, latched or OUT already high at rest, clears the bit. A search
takes 12.7 us at 40 MHz. Its ports and timing are in the trim controller's
guide (``doc/logic.rst``). It lands on the highest code whose pulsed threshold
is at or above 1000 e-, so it can differ by one code from the DC choice,
which takes the nearest one. Note that each bit is decided on one injection,
and that ENC (186 to 207 e-) is larger than one step. A pixel whose threshold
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
     - 44.3
     - 48.9
     - 43.5
     - extracted
     - met
   * - Threshold dispersion before trim, 30 samples (e- rms)
     - printed
     - 411
     - 479
     - 364
     - extracted
     - printed
   * - ENC at 100 fF (e- rms)
     - at most 200
     - 197.7
     - 186.3
     - 207.4
     - extracted
     - missed
   * - ToT at 16000 e- (us)
     - 0.4 to 1.0
     - 0.634
     - 0.654
     - 0.618
     - extracted
     - met
   * - Threshold shift, 0 to 2 pA at 70 C (e-)
     - at most 30
     - 0.6
     - 1.8
     - 2.9
     - extracted
     - met
   * - Preamplifier phase margin (deg)
     - at least 55
     - 60.7
     - 61.8
     - 59.8
     - extracted
     - met
   * - Settling after a supply ramp (us)
     - at most 100
     - 73.5
     - 72.8
     - 74.0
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
     - 3.16
     - 4.37
     - 3.05
     - model and extracted
     - met
   * - ToT at 16000 e- on the model (us)
     - 0.4 to 1.0
     - 0.639
     - 0.659
     - 0.620
     - model
     - met
   * - Time walk, 3000 against 16000 e- (ns)
     - at most 25 (stretch)
     - 44.7
     - 43.3
     - 47.4
     - extracted
     - missed
   * - ToT linearity, 2000 to 16000 e- (%)
     - at most 5 (stretch)
     - 15.1
     - 14.8
     - 14.5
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

The logic's rows come from the CI run of commit c3c3783, since the logic
and its flow are unchanged. At every corner the trim controller's five
samples gave codes 0 or 1 LSB from the DC choice. ENC misses at ff_hot (note
"ENC counted in delivered charge"), and is 200.3, 188.6 and 210.3 e- on the
assembly's flat extraction (the noise bench on that netlist, outside CI).
The controller's slack is the worst of the slow
(``ss_n40C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners. ToT is
logarithmic below about 70 mV above the baseline, because the Krummenacher
discharge is exponential there, which is why the linearity row is missed on
the transistors as well (15.7 % at tt, from the transistors' ToT in the
model bench).

Confidence of the dispersion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sigma from 30 samples scatters by about 13 % (one standard deviation). A
pixel population with a true dispersion of 49.5 e- or less keeps its 30-sample
figure under 60 e- in 95 % of draws. The measured figures are 44.3, 48.9 and
43.5 e-, so the limit holds with that confidence at every corner. From the
chi-square distribution with 29 degrees of freedom, the one-sided 95 % upper
bound of the true dispersion is 1.28 times each figure: 56.7, 62.6 and
55.7 e-.

Time over threshold
-------------------

ToT follows the charge logarithmically at small charge and almost linearly
above about 8000 e-. A ToT register at 40 MHz counts it in 25 ns steps.

.. image:: datasheet_tot.png

The model's ToT lies within 4.4 % of the transistors' at every charge and
corner (model bench).

Trailing delay
~~~~~~~~~~~~~~

OUT falls 68.5, 81.8 and 54.3 ns after PRE falls through REF at 16000 e-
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
about 2.0 us, and PRE undershoots its rest by 108 to 165 mV. A 1500 e- hit
at the 1000 e- threshold is seen again 3.25 us (tt), 3.0 us (ss_cold) and
3.5 us (ff_hot) after OUT falls, to 0.25 us (overload bench).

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
     - 357.0
     - 466.2
     - 307.1
   * - Dispersion after trim (e- rms)
     - 42.7
     - 42.7
     - 36.8
   * - Codes unlike the transistors' DC choice
     - 2
     - 1
     - 0

These are 16 pixels, so their sigma scatters by about 18 %.

Layout
------

The channel is 50.0 um wide and 314.3 um high (15716 um2, ``make layout`` on commit bf58692), 6.3 pixels of
50 by 50 um, and is DRC and LVS clean in its own configuration. The layout
guide gives each block.

.. image:: sintrim_channel.png
