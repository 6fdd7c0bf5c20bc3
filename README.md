# sintrim

sintrim is one pixel channel of a hybrid tracker readout chip on SKY130, for
sensors of 50 um pitch. A charge-sensitive preamplifier with Krummenacher
feedback turns the sensor charge into a pulse whose trailing edge falls at a
constant current, a continuous-time discriminator gives time over threshold
(ToT) at its output, and a 4-bit current DAC in the discriminator's reference
branch trims each pixel's threshold. The trim brings the threshold dispersion
at 1000 e- from about 360 to 480 e- rms to the specification's 60 e- rms or
less.

```
            INJ --| |-- Cinj 10 fF                    VTH -- R 100k --+-- REF
                        |                                             |    |
 sensor 100 fF -- IN ---+--[ preamp ]-- PRE -------------(+)[ disc ]--|(-)-+-- OUT --> ToT register, hit latch
 leakage 0-2 pA           Cf 20 fF, Krummenacher                      |
                                                       trim DAC ------+  TRIM[3:0]
 IREF, ITRIM --[ bias ]-- IB_* currents to every block, VBL to the preamp
```

Every block is hand-written SPICE on the kit's devices and is drawn by a
Magic Tcl script from the kit's own device generators. The four blocks are
stacked into a channel 50.0 um wide and 314.3 um high. Every row below is
simulated on the blocks' extracted layouts.

## Results

Figures come from `signoff sim` runs of each bench at each corner on commit
bf58692, whose circuit, layout and benches are those of the submitted head
(the runs that `.ci/run` makes, one bench and corner at a time, with fixed
seeds 1 to 30). The CI run of commit 22929c0 on a clean clone gave the same
figures. The four blocks are extracted from their layouts in every
row; the wrapper, its estimated wire loads between blocks and the two
flip-flops are netlists. A charge is the charge delivered into IN: each run
reads Cinj as the whole capacitance from INJ into IN of the extracted
layout, 11.0, 13.2 and 9.2 fF at tt, ss_cold and ff_hot, which is 7 to 11 %
more than the drawn MIM alone. The datasheet (`doc/datasheet.rst`) gives
the settings, the curves and the conditions of each row.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Threshold dispersion after trim at 1000 e- (30 samples) | at most 60 e- | 44.3 | 48.9 | 43.5 | met |
| Threshold dispersion before trim at 1000 e- (30 samples) | printed | 411 | 479 | 364 | stretch |
| DC threshold dispersion before trim, which the codes span (own row, 30 samples) | printed | 342 | 382 | 311 | printed |
| Parts of the dispersion after trim, quantisation, pulsed minus DC, gain, and their sum in quadrature (own rows) | budget 47 e- | 34.0, 15.0, 2.0; 37.2 | 39.3, 16.4, 2.4; 42.6 | 33.0, 12.9, 2.1; 35.4 | met |
| ENC at 100 fF | at most 200 e- | 197.7 | 186.3 | 207.4 | missed |
| ToT at 16000 e- | 0.4 to 1.0 us | 0.634 | 0.654 | 0.618 | met |
| ToT at 16000 e- with the Ikrum copy doubled (planted fault) | below 0.4 us | 0.381 | 0.388 | 0.380 | caught |
| Threshold shift from 0 to 2 pA at 70 C | at most 30 e- | 0.6 | 1.8 | 2.9 | met |
| Preamplifier phase margin | at least 55 deg | 60.7 | 61.8 | 59.8 | met |
| Settling after a supply ramp | at most 100 us | 73.5 | 72.8 | 74.0 | met |
| Power, idle | at most 10 uW | 8.95 | | | met |
| Whole channel errors into the flip-flops | 0 | 0 | 0 | 0 | met |
| False hits after a 10 mV step of VDDA (own row) | 0 | 0 | 0 | 0 | met |
| Threshold charge per mV of VDDA step, PRE's excursion over the pulsed gain (own row) | at most 10 e-/mV | 32.4 | 29.8 | 33.8 | missed |
| Trim controller through d_cosim, code against the DC code (5 samples) | at most 1 LSB | 1 | 1 | 1 | met |
| Model against transistors, worst ToT error at 2000 to 16000 e- | at most 5 % | 3.16 | 4.37 | 3.05 | met |
| ToT at 16000 e- on the model (own row) | 0.4 to 1.0 us | 0.639 | 0.659 | 0.620 | met |
| ToT at 16000 e- on the model with one Ikrum copy stack left out (planted fault) | above 1.0 us | 1.13 | 1.18 | 1.09 | caught |
| Trim controller bench failures, 40 pixels | 0 | 0 | | | met |
| Unknown outputs after reset | 0 | 0 | | | met |
| Planted logic fault (level at rest taken from the latch): bench failures | above 0 | 10 | | | caught |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 17.20, 0.094 | | | met |
| Controller's routing, DRC and antenna violations | 0 | 0 | | | met |
| Time walk, 3000 e- against 16000 e- | at most 25 ns | 44.7 | 43.3 | 47.4 | missed (stretch) |
| ToT linearity from 2000 to 16000 e-, on the model | at most 5 % | 15.1 | 14.8 | 14.5 | missed (stretch) |
| Recovery after 100 ke- until a 1500 e- hit is seen (own row) | printed | 3.25 us | 3.0 us | 3.5 us | printed |
| Macro-pixel dispersion before and after trim, 16 pixels, on the model (own rows) | printed | 357, 42.7 | 466, 42.7 | 307, 36.8 | printed |
| Trailing delay of OUT on the slow tail at 16000 e- (printed) | plan: 50 ns | 68.5 | 81.8 | 54.3 | missed (plan) |
| PRE's peaking time after a 2000 e- hit (printed) | plan: 80 ns | 122.8 | 108.8 | 143.1 | missed (plan) |
| Assembled channel, extracted flat, errors into the flip-flops | 0 | 0 | 0 | 0 | met |

ENC misses the limit at ff_hot. With the charge counted as it enters IN the
circuit's noise over its gain is 3.7 % over there, and 200.3, 188.6 and
210.3 e- on the assembly's flat extraction (the noise bench on that netlist,
outside CI). Three changes of the circuit that brought it under the limit
or near it each worsened another row, and were withdrawn (note "ENC counted
in delivered charge"). The logic's figures, which these changes do not
touch, come from the CI run of commit c3c3783. The controller's row runs 5
samples at each corner. The controller, its logic bench and its flow run as
RTL and as a routed sky130hd netlist. The planted faults are caught at
every corner, in runs of the same benches on copies with each fault's patch
applied.

A 30-sample sigma scatters by about 13 %, so the dispersion after trim passes
with 95 % confidence only at 49.5 e- or less, which every corner reaches.
`signoff` labels the deck rows "schematic" in its table because the two kit
flip-flops have no layout; the blocks in those runs are their Magic
extractions. In the CI run of commit 22929c0 a trim sample took 30.8 to
52.4 s of CPU, a trim controller sample 142 to 167 s, a model corner 68.5 to
80.8 s and a macro-pixel corner 358 to 419 s, and the run took 1786 s. The
default Ikrum is 16 nA (note "Ikrum re-centred"). The trailing delay is
the time from PRE falling through REF to OUT falling, printed by the tot
bench; the plan allows 50 ns. The step is 128 e-. The supply row counts
PRE's whole excursion after the step, so it also holds the discriminator
pair's coupling onto PRE (note "Supply step charge on IN"); counted in the
charge delivered into IN it is 8 to 11 % larger than before for the same
circuit. The channel bench integrates at trtol 1 (note "Hit latch lost to
integration ringing").

Each drawn block and the assembled channel have their own configuration
(`signoff/sintrim_BLOCK.toml`, `signoff/sintrim_channel.toml`) with DRC,
LVS, extraction and one row of their own; see the layout guide.

Rows not met are listed, with their reasons, in `signoff/pending`, which CI
prints.

## Use

Simulate the whole channel at the typical corner (tt, 27 C, 1.8 V), with both
flip-flops and injections of 0, 400, 3000 and 16000 e-:

    make sim

Run the tests of the measurement scripts:

    make test

Other targets:

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-20 VDD=1.62` | The whole channel at one condition. `ss` and `ff` take the slow and fast resistor and capacitor corners with them. |
| `make trim SEED=7` | One mismatch sample's trim, printed. signoff draws the seeds 1 to SEED as in a sign-off run. |
| `make signoff` | The whole sign-off run. |
| `make layout` | Writes every block's GDS and the assembled channel's into `build/gds/` from the scripts in `layout/`. |
| `make drc lvs pex` | Runs that check on every block and on the assembly through their own configurations. |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.rst`. It took 46 minutes with two runs at a time for commit 6792b59 and is not part of CI. |
| `make model CORNER=tt` | Fits the Verilog-A model to the extracted blocks at one corner, prints each parameter beside its block run, and compares its ToT with the transistors'. About 65 s of CPU. |
| `make macro CORNER=tt` | Trims the 2 by 8 macro-pixel of model channels at one corner, each pixel's mismatch taken from the extracted channel at its own seed, and prints each pixel's code and thresholds and the dispersions. About 5 minutes of CPU. |
| `make logic` | Runs the trim controller's Icarus bench and reset test. |
| `make flow` | Takes the trim controller through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners. About 2 minutes. |
| `make cosim` | Builds the trim controller with Verilator into the library that d_cosim loads in the sar bench; CI and `make test` call it. |
| `make plots RUN=NAME` | Draws the datasheet's curves into `doc/` with gnuplot from the sign-off run in `build/signoff/sintrim`, naming that run in each picture. |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), and Magic, netgen and KLayout, which signoff calls for the
layouts. The benches also need ngspice with d_cosim, Verilator and g++ for the
co-simulated controller, OpenVAF for the model, Icarus Verilog for the logic
bench, and OpenROAD with its flow scripts (`$FLOW_HOME`) and Yosys for the
controller's flow. `make plots` needs gnuplot, which CI does not use. `signoff/sintrim.toml` runs the benches at the corners of
`signoff/sintrim.limits.toml` and holds each figure to the specification;
each `signoff/sintrim_*.toml` checks one drawn block or the assembly. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. CI (`.ci/run`) builds the
layouts and the controller's d_cosim library, runs `make test` and then
`signoff run` on every configuration. It took 1786 s on 8 cores for commit
22929c0.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and the channel wrapper `sintrim_channel.spice` |
| `layout/` | One Magic Tcl script a block, the assembly, their shared procs and the picture script |
| `rtl/` | The trim controller in SystemVerilog and its d_cosim wrapper |
| `model/` | The channel's Verilog-A model |
| `flow/` | The controller's OpenROAD flow script and constraints |
| `benches/` | ngspice decks, the Tcl command benches (trim, leakage, sar, model, macro-pixel, logic) and the logic bench's SystemVerilog |
| `scripts/` | Measurement, fitting and plot scripts in Tcl |
| `tests/` | Tests of the scripts, and `tests/faults/` with the planted faults |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | The datasheet, the design page, the model and trim controller guides, the layout guide, the design review, the crossings and the notes on design failures |
