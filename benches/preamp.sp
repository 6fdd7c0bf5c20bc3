sintrim preamplifier charge gain and rest level
* The preamplifier alone with the loop closed (IN on AMPIN), fed by ideal
* bias currents at the bias block's nominal values.
.param vbl=0.55

* supplies
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 2
CDDA vdda 0 20p

* bias lines: 0.2, 0.1 and 0.03 times IREF
IIBIN ib_in 0 100n
IIBCAS vdda ib_cas 50n
IIBKRUM ib_krum 0 15n
VVBL vbl 0 {vbl}

* injection through 1 kOhm with 2 ns edges; the step is set below
VINJ inj_source 0 pulse(0.9 0.9 100n 2n 2n 1 2)
RINJ inj_source inj 1k

* sensor
CDET in 0 100f

XPRE in in inj pre vbl ib_in ib_cas ib_krum vdda 0 sintrim_preamp

* holds for the injection capacitance, raised to 1 uF for its AC run alone
CHOLDIN in hold_in 1e-21
VHOLDIN hold_in 0 0
CHOLDPRE pre hold_pre 1e-21
VHOLDPRE hold_pre 0 0
.include benches/injection_capacitance.spice

.control
set num_threads=1

* rest level
op
let offset_mv = abs(v(pre) - v(vbl)) * 1000
echo "pre_v = $&v(pre)"
echo "offset_mv = $&offset_mv"

* pulsed gain at 2000 e- delivered into IN
let step = 0.9 - 2000 * 1.602176634e-19 / $cinj_f
alter @vinj[pulse] = [ 0.9 $&step 100n 2n 2n 1 2 ]
tran 0.5n 1.2u
meas tran pre_base find v(pre) at=99n
meas tran pre_peak max v(pre) from=100n to=1.2u
let gain_uv_per_e = (pre_peak - pre_base) / 2000 * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
.endc
.end
