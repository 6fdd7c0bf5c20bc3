sintrim whole channel into the ToT register and the hit latch
.include benches/channel_env.spice
.include benches/set_threshold.spice

* Gear integration and a tight truncation error: the trapezoidal rule rang point
* to point on the flip-flops' small output nodes, and at trtol 7 the latch still
* lost its state at OUT's fall at ff_hot (note "Hit latch lost to integration ringing")
.options method=gear trtol=1
.control

* inject each charge from rest, with the clock running
* The step is held to 0.5 ns: with 2.7 ns steps the extracted assembly stepped over
* OUT's rising edge at ff_hot and the hit latch never set (note "Hit latch
* lost to integration ringing").
alter @vclk[pulse] = [ 0 $dvdd_v 3n 0.3n 0.3n 12.2n 25n ]
foreach electrons 0 400 3000 16000
  echo "channel: injecting $electrons e-"
  let step = 0.9 - $electrons * 1.602176634e-19 / $cinj_f
  alter @vinj[pulse] = [ 0.9 $&step 100n 2n 2n 1 2 ]
  tran 1n 2.2u 0 0.5n
  wrdata channel_$electrons v(out) v(clk) v(qtot) v(hit)
end
echo "channel: done"
.endc
.end
