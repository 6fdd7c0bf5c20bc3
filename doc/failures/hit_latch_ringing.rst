Hit latch lost to integration ringing
=====================================

With the preamplifier and the discriminator of the re-centred Ikrum (note
"Ikrum re-centred"), the assembly's channel bench on the extracted layout
gave one error at ff_hot (``signoff run signoff/sintrim_channel.toml``): at
3000 e- OUT was 393 ns wide and the ToT register counted 16 clocks, but the
hit latch ended low. It had latched at OUT's rising edge and lost its state
at OUT's falling edge, about 4 ns long, although its D input is tied high.

Cause. Numerical, not the circuit. In the run's trace the latch's output
alternated by about 0.1 V from one time point to the next while high, and
by 0.02 V around 0 V while low: the trapezoidal rule ringing on the small
output node. A maximum step of 0.5 ns did not remove the error; a tighter
truncation error (``trtol=1``) and Gear integration both did.

Fix. The channel bench integrates with Gear (``.options method=gear``). On
the same netlist at ff_hot it gives no error, the latch stays at 1.98 V
without ringing, and the run takes 59 s of CPU, against 91 s with the
0.5 ns step and 93 s with the tighter truncation error.

The trim bench's decks integrate with Gear as well. At ff_hot its 30
samples then took 22.6 to 38.1 s of CPU each, against 25.6 to 41.6 s in the
CI run of commit 61f8790 with the default method, and the dispersion after
trim moved from 47.6 to 48.0 e- (``signoff sim signoff/sintrim.toml trim
--corner ff_hot --samples 30``). The other benches keep the default method,
because they carry no flip-flop state.

The trim controller's co-simulation (``sar`` bench) met the same loss.
ngspice lowers ``trtol`` from 7 to 1 in a circuit that holds XSPICE devices,
and ``set xtrtol=7`` restores it, which halved the bench's transient at tt
(53 against 97 s of CPU on mismatch sample 1, with the same code and the same
waveforms within a few microvolts). At ss_cold on mismatch sample 1, though,
the latch set at OUT's rising edge at 5.09 us and fell with OUT at 5.40 us,
within one time step of 0.7 ns, so the controller missed the hit at code 12
and kept that code, whose pulsed threshold is 623 e- (``signoff sim
signoff/sintrim.toml sar --corner ss_cold --samples 2``). ``xtrtol=3`` lost
it as well. With ``trtol`` at 1 the latch held and the controller ended at
code 9, one below the DC code 10. The sar bench therefore leaves ``trtol`` at
1, and a sample takes 106 to 125 s of CPU against the 90 s of the plan
(tt with 5 samples and ss_cold with 2). The channel bench ran at ``trtol`` 7
with Gear until the loss below.

Edge stepped over
-----------------

With the cascoded input device, the 48 um2 discriminator pair and the
doubled leakage mirror, the assembly's channel bench gave two errors at
ff_hot in the CI run of commit c3c3783 (``signoff run
signoff/sintrim_channel.toml``): at 3000 and 16000 e- OUT fired and the ToT
register counted right, but the hit latch never set. The trace shows a
2.7 ns time step across OUT's 3 ns rising edge, so the latch's clock edge
fell between two points.

Fix. The channel bench limits the step to 0.5 ns. On the same netlist at
ff_hot it then gives no error (``signoff sim signoff/sintrim_channel.toml
channel --corner ff_hot``, 85 s).

Loss at OUT's fall at trtol 7
-----------------------------

With a 27-unit fold source and a capacitor from KS to PRE (commit d215b23,
later withdrawn), the channel bench at ff_hot lost the hit latch at
16000 e- on the extracted blocks (one error) and on the assembly's flat
extraction (two errors): Q fell from 1.98 V to 0.04 V within one time step
of 0.3 ns as OUT fell, although D is tied high. With ``trtol`` 1 the same
netlists gave no error (``signoff sim signoff/sintrim.toml channel`` and
``signoff sim signoff/sintrim_channel.toml channel --corner ff_hot`` on that
tree). The channel bench now integrates at ``trtol`` 1 with Gear.

