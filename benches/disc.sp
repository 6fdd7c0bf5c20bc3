sintrim discriminator delay on a slow input ramp
* The discriminator alone. INP rests 8 mV below INN, as PRE does below a
* 1000 e- threshold, and rises through it at 0.3 mV/ns to 16 mV above, about
* as PRE does on a 3000 e- pulse. OUT drives about the load of the logic's
* two flip-flop inputs.
.param vref=0.5

* supplies
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 2
CDDA vdda 0 20p

* IB_DISC as the bias block's NMOS copy draws it
IIB ib_disc 0 100n

* INN on REF through the trim DAC's filter, INP from the preamplifier
VREF ref_source 0 {vref}
RREF ref_source inn 100k
CREF inn 0 200f
VPRE pre_source 0 pwl(0 {vref-0.008} 2u {vref-0.008} 2.08u {vref+0.016})
RPRE pre_source inp 1k

XD inp inn out ib_disc vdda 0 sintrim_disc
COUT out 0 5f

.control
set num_threads=1
tran 0.2n 2.4u

* time from INP crossing INN to OUT rising
let half = v(vdda)[0] / 2
meas tran t_out when v(out)=half rise=1
meas tran t_in when v(inp)=v(inn) rise=1
let delay_ns = (t_out - t_in) * 1e9
let idd_ua = -i(vdda)[0] * 1e6
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
