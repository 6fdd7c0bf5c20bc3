sintrim PRE and REF after a supply step at idle
.include benches/channel_env.spice
.include benches/set_threshold.spice
.control

* step VDDA up by 10 mV at 2 us, 1 ns edge
let stepped = $vdd_v + 0.01
alter @vdda[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u $&stepped 1 $&stepped ]
tran 1n 20u
wrdata supply_up.txt v(xch.pre) v(xch.ref) v(out)

* step VDDA down by 10 mV
let stepped = $vdd_v - 0.01
alter @vdda[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u $&stepped 1 $&stepped ]
tran 1n 20u
wrdata supply_down.txt v(xch.pre) v(xch.ref) v(out)
.endc
.end
