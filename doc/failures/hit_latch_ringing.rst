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
0.5 ns step and 93 s with the tighter truncation error. The other benches keep the default method, because they carry
no flip-flop state.
