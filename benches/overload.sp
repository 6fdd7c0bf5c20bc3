sintrim recovery after a 100 ke- overload
.include benches/channel_env.spice
.include benches/set_threshold.spice

* sensor current of the overload, held off until the control block places it
ISENSOR in 0 pulse(0 0 1 1n 1n 4n 2)

.options method=gear
.control

* place 100 ke- from the sensor in 5 ns at 100 ns
let i_overload = 1e5 * 1.602176634e-19 / 5e-9
alter @isensor[pulse] = [ 0 $&i_overload 100n 1n 1n 4n 1 ]
let half = $vdd_v / 2
set half = "$&half"
tran 2n 8u
meas tran overload_fall when v(out)=$half fall=1 from=100n
let overload_tot_us = (overload_fall - 100n) * 1e6
echo "overload_tot_us = $&overload_tot_us"
set overload_fall = "$&overload_fall"

* PRE's undershoot after the overload, against its rest
meas tran pre_rest find v(xch.pre) at=99n
meas tran pre_low min v(xch.pre) from=$overload_fall to=8u
let undershoot_mv = (pre_rest - pre_low) * 1e3
echo "undershoot_mv = $&undershoot_mv"

* bisect the delay after OUT's fall at which a 1500 e- hit is seen again
* Each run's vectors live in its own plot, so the bounds are kept as shell variables.
let step = 0.9 - 1500 * 1.602176634e-19 / $cinj_f
set step = "$&step"
set early = 0
set late = 32e-6
let halvings = 0
set halvings = 0
while $halvings < 7
  let delay = ($early + $late) / 2
  let inject_at = $overload_fall + delay
  let stop = inject_at + 1u
  set delay = "$&delay"
  set inject_at = "$&inject_at"
  set stop = "$&stop"
  alter @vinj[pulse] = [ 0.9 $step $inject_at 2n 2n 1 2 ]
  tran 2n $stop
  let hit = 0
  meas tran out_high max v(out) from=$inject_at to=$stop
  if out_high > $half
    let hit = 1
  end
  echo "overload: 1500 e- at $delay s after OUT fell, seen $&hit"
  if hit > 0.5
    set late = "$delay"
  else
    set early = "$delay"
  end
  let halvings = $halvings + 1
  set halvings = "$&halvings"
end

* a hit never seen leaves the figure out, so that the row fails
let recovery_us = $late * 1e6
if recovery_us < 31.9
  echo "recovery_us = $&recovery_us"
else
  echo "overload: no 1500 e- hit seen within 32 us of OUT's fall"
end
.endc
.end
