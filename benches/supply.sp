sintrim PRE and REF after a supply step at idle
.include benches/channel_env.spice
.include benches/set_threshold.spice
.control

* step VDDA up by 10 mV at 2 us, 1 ns edge
let stepped = $vdd_v + 0.01
alter @vdda[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u $&stepped 1 $&stepped ]
tran 1n 20u
wrdata supply_up.txt v(xch.pre) v(xch.ref) v(out)

* charge on IN per mV of step: PRE's largest distance from its rest over the gain
meas tran pre_rest_up find v(xch.pre) at=1.999u
let pre_distance_up = abs(v(xch.pre) - pre_rest_up)
meas tran pre_swing_up max pre_distance_up from=2u to=20u
let in_charge_up = pre_swing_up / $gain_v_per_e / 10
set in_charge_up = "$&in_charge_up"
echo "in_charge_up_e_per_mv = $in_charge_up"

* step VDDA down by 10 mV
let stepped = $vdd_v - 0.01
alter @vdda[pwl] = [ 0 $vdd_v 2u $vdd_v 2.001u $&stepped 1 $&stepped ]
tran 1n 20u
wrdata supply_down.txt v(xch.pre) v(xch.ref) v(out)
meas tran pre_rest_down find v(xch.pre) at=1.999u
let pre_distance_down = abs(v(xch.pre) - pre_rest_down)
meas tran pre_swing_down max pre_distance_down from=2u to=20u
let in_charge_down = pre_swing_down / $gain_v_per_e / 10
echo "in_charge_down_e_per_mv = $&in_charge_down"

* the larger of the two; the up run's figure is carried as text, because its plot is no longer current
let up_larger = $in_charge_up ge in_charge_down
let in_charge = up_larger * $in_charge_up + (1 - up_larger) * in_charge_down
echo "in_charge_e_per_mv = $&in_charge"
.endc
.end
