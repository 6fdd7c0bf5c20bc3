* sintrim channel model in its testbench
* The same sources, sensor and flip-flops as the transistor channel's bench.
* The bench adds Cinj between INJ and IN at the netlist's own size.
.param code=8 vth=0.72 ileak=0 tinj=100n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies
VDDA vdda_source 0 pwl(0 {vdd} 1 {vdd})
RDDA vdda_source vdda 2
CDDA vdda 0 20p
VDVDD dvdd_source 0 pwl(0 {dvdd} 1 {dvdd})
RDVDD dvdd_source dvdd 2
CDVDD dvdd 0 5p

* threshold through its column line
VVTH vth_source 0 pwl(0 {vth} 1 {vth})
RVTH vth_source vth 2k
CVTH vth 0 200f

* trim bits from logic through their drivers
VTRIM0 trim0_source 0 pwl(0 {dvdd*bit0} 1 {dvdd*bit0})
VTRIM1 trim1_source 0 pwl(0 {dvdd*bit1} 1 {dvdd*bit1})
VTRIM2 trim2_source 0 pwl(0 {dvdd*bit2} 1 {dvdd*bit2})
VTRIM3 trim3_source 0 pwl(0 {dvdd*bit3} 1 {dvdd*bit3})
RTRIM0 trim0_source trim0 1k
RTRIM1 trim1_source trim1 1k
RTRIM2 trim2_source trim2 1k
RTRIM3 trim3_source trim3 1k

* sensor, 100 fF with leakage drawn out of IN
CSENSOR in 0 100f
ILEAK in 0 {ileak}

* injection through 1 kOhm with 2 ns edges; benches alter the step
VINJ inj_source 0 pulse(0.9 0.9 {tinj} 2n 2n 1 2)
RINJ inj_source inj 1k

* clock held low, reset released after 30 ns
VCLK clk_source 0 pulse(0 0 1 0.3n 0.3n 12.2n 25n)
RCLK clk_source clk 200
VRST rstb_source 0 pwl(0 0 30n 0 31n {dvdd})
RRST rstb_source rstb 1k

* ToT register and hit latch as OUT's load
XTOT clk out 0 0 dvdd dvdd qtot sky130_fd_sc_hd__dfxtp_1
XHIT out dvdd rstb 0 0 dvdd dvdd hit sky130_fd_sc_hd__dfrtp_1
CQTOT qtot 0 2f
CHIT hit 0 2f

* the channel model, named apart from XCH: its fitted cout already holds PRE's wire load
XMODEL in vth trim0 trim1 trim2 trim3 out vdda 0 sintrim_channel_model

* holds for the injection capacitance, raised to 1 uF for its AC run alone
CHOLDIN in hold_in 1e-21
VHOLDIN hold_in 0 0
CHOLDPRE xmodel.pre hold_pre 1e-21
VHOLDPRE hold_pre 0 0
