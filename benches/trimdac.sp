sintrim trim DAC steps at the nominal ITRIM
* The DAC alone, driven as in the channel and loaded by the discriminator's
* reference input, which sits on REF.
.param code=0 itrim=9.6n vth=0.72 vpre=0.55
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 2
CDDA vdda 0 20p

* IB_DAC as the bias block's PMOS copy gives it, VTH through the column line
IIB vdda ib_dac {itrim}
RIB vdda ib_dac 100g
VVTH vth_source 0 {vth}
RVTH vth_source vth 2k
CVTH vth 0 200f

* trim bits from logic through their drivers
VTRIM0 trim0_source 0 {dvdd*bit0}
VTRIM1 trim1_source 0 {dvdd*bit1}
VTRIM2 trim2_source 0 {dvdd*bit2}
VTRIM3 trim3_source 0 {dvdd*bit3}
RTRIM0 trim0_source trim0 1k
RTRIM1 trim1_source trim1 1k
RTRIM2 trim2_source trim2 1k
RTRIM3 trim3_source trim3 1k

* the DAC and its load
XDAC vth ref trim0 trim1 trim2 trim3 ib_dac vdda 0 sintrim_trimdac
VPRE pre_source 0 {vpre}
RPRE pre_source pre 10k
IDISC ib_disc 0 100n
XDISC pre ref out ib_disc vdda 0 sintrim_disc
.include spice/sintrim_disc.spice

.control
set num_threads=1

* step through the codes
let ref_mv = vector(16)
let i_vth_na = vector(16)
let k = 0
while k < 16
    alterparam code = $&k
    reset
    op
    let ref_mv[k] = v(ref) * 1000
    let i_vth_na[k] = -i(vvth) * 1e9
    let k = k + 1
end
print ref_mv

* full scale, step and linearity
let fullscale = ref_mv[0] - ref_mv[15]
let lsb = fullscale / 15
let dnl_max = 0
let step_min = 100
let k = 1
while k < 16
    let step = (ref_mv[k - 1] - ref_mv[k]) / lsb
    let dnl = abs(step - 1)
    if dnl > dnl_max
        let dnl_max = dnl
    end
    if step < step_min
        let step_min = step
    end
    let k = k + 1
end
let i_vth_spread = vecmax(i_vth_na) - vecmin(i_vth_na)
echo "fullscale_mv = $&fullscale"
echo "step_mv = $&lsb"
echo "step_min_lsb = $&step_min"
echo "dnl_lsb = $&dnl_max"
echo "i_vth_spread_na = $&i_vth_spread"
.endc
.end
