* sintrim channel under the trim controller
.include benches/supplies.spice
.include benches/sar_controller.spice
.param ileak=0

* sensor, 100 fF with leakage drawn out of IN
CSENSOR in 0 100f
ILEAK in 0 {ileak}

* 40 MHz clock from the start
VCLK clk_source 0 pulse(0 {dvdd} 3n 0.3n 0.3n 12.2n 25n)
RCLK clk_source clk 200

* controller held in reset for 100 ns, then started once at search_start
VRSTN rst_n 0 pwl(0 0 100n 0 100.3n {dvdd})
VSTART start 0 pwl(0 0 {search_start} 0 {search_start+0.3n} {dvdd} {search_start+50n} {dvdd}
+ {search_start+50.3n} 0)
XLOGIC clk rst_n start hit out inj_source trim0_source trim1_source trim2_source trim3_source
+ rstb_source done busy sintrim_trim_logic dvdd={dvdd} inject_level={inject_level}

* its drivers into the channel and the hit latch
RTRIM0 trim0_source trim0 1k
RTRIM1 trim1_source trim1 1k
RTRIM2 trim2_source trim2 1k
RTRIM3 trim3_source trim3 1k
RINJ inj_source inj 1k
RRST rstb_source rstb 1k

* ToT register and hit latch
XTOT clk out 0 0 dvdd dvdd qtot sky130_fd_sc_hd__dfxtp_1
XHIT out dvdd rstb 0 0 dvdd dvdd hit sky130_fd_sc_hd__dfrtp_1
CQTOT qtot 0 2f
CHIT hit 0 2f

* the channel
XCH in inj vth iref itrim trim0 trim1 trim2 trim3 out vbl vdda 0 sintrim_channel
.include spice/sintrim_channel.spice
