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
