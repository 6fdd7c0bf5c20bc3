sintrim time over threshold at 16000 e-
.include benches/channel_env.spice
.include benches/set_threshold.spice
.control

* inject 16000 e- from rest
let step = 0.9 - 16000 * 1.602176634e-19 / $cinj_f
alter @vinj[pulse] = [ 0.9 $&step 100n 2n 2n 1 2 ]
tran 0.5n 2.5u
wrdata tot.txt v(out) v(xch.pre)

* trailing delay: OUT's fall after PRE falls through REF on the slow tail
let half = $vdd_v / 2
meas tran pre_below_ref when v(xch.pre)=v(xch.ref) fall=1 from=150n
meas tran out_fall when v(out)=$&half fall=1 from=150n
let trailing_delay_ns = (out_fall - pre_below_ref) * 1e9
echo "trailing_delay_ns = $&trailing_delay_ns"
.endc
.end
