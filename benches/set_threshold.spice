* Threshold setting shared by the channel benches
.include benches/injection_capacitance.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the supply and PRE's rest
op
set vdd_v = "$&v(vdda_source)"
set dvdd_v = "$&v(dvdd_source)"
let pre_rest = v(xch.pre)
let sweep_lo = pre_rest - 0.015
let sweep_hi = pre_rest + 0.03
set sweep_lo = "$&sweep_lo"
set sweep_hi = "$&sweep_hi"

* find VTH where OUT trips at rest, from a 1 mV/us falling ramp
alter @vinj[pulse] = [ 0.9 0.9 100n 2n 2n 1 2 ]
alter @vvth[pwl] = [ 0 $sweep_hi 2u $sweep_hi 47u $sweep_lo 1 $sweep_lo ]
tran 50n 47u
let half = $vdd_v / 2
meas tran trip_time when v(out)=$&half rise=1 from=2u
let vth_trip = $sweep_hi - (trip_time - 2u) * 1000
set vth_trip_v = "$&vth_trip"
echo "vth_trip_v = $vth_trip_v"

* measure the pulsed gain at 2000 e-, VTH 8 mV above the trip
* The discriminator's pair loads PRE less when it is switched hard, so the gain is
* taken with the threshold near its setting, not at VTH's default.
let vth_near = $vth_trip_v + 0.008
alter @vvth[pwl] = [ 0 $&vth_near 1 $&vth_near ]
let step = 0.9 - 2000 * 1.602176634e-19 / $cinj_f
alter @vinj[pulse] = [ 0.9 $&step 100n 2n 2n 1 2 ]
tran 0.5n 1.2u
meas tran pre_base find v(xch.pre) at=99n
meas tran pre_peak max v(xch.pre) from=100n to=1.2u
let gain = (pre_peak - pre_base) / 2000
set gain_v_per_e = "$&gain"
let gain_uv_per_e = gain * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"

* time from the injection edge to PRE's maximum
* meas prints the maximum's time but keeps no vector of it, and its value can lie
* between samples, so the sample that holds PRE's largest value after the edge is
* picked out; the step is at most 0.5 ns.
let pre_after_edge = v(xch.pre) - 1e3 * (time lt 100n)
let pre_peak_at = vecmax(time * (pre_after_edge ge vecmax(pre_after_edge)))
let pre_peak_ns = (pre_peak_at - 100n) * 1e9
echo "pre_peak_ns = $&pre_peak_ns"

alter @vinj[pulse] = [ 0.9 0.9 100n 2n 2n 1 2 ]

* put the threshold at 1000 e- above the DC trip
let vth_set = $vth_trip_v + 1000 * $gain_v_per_e
set vth_v = "$&vth_set"
alter @vvth[pwl] = [ 0 $vth_v 1 $vth_v ]
echo "vth_v = $vth_v"
.endc
