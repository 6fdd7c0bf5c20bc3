* Stand-in channel for the trim controller's wiring
* The deck includes the controller and sets cut and at_rest. OUT is high at
* rest when at_rest is 1, and while INJ is stepped down at any code of at least
* cut. The hit latch is an XSPICE flip-flop.
.param vdd=1.8 dvdd=1.8

VDVDD dvdd 0 {dvdd}
VCLK clk 0 pulse(0 {dvdd} 3n 0.3n 0.3n 12.2n 25n)
VRSTN rst_n 0 pwl(0 0 100n 0 100.3n {dvdd})
VSTART start 0 pwl(0 0 {search_start} 0 {search_start+0.3n} {dvdd} {search_start+50n} {dvdd}
+ {search_start+50.3n} 0)
XLOGIC clk rst_n start hit out inj_source trim0_source trim1_source trim2_source trim3_source
+ rstb_source done busy sintrim_trim_logic dvdd={dvdd} inject_level={inject_level}
RTRIM0 trim0_source trim0 1k
RTRIM1 trim1_source trim1 1k
RTRIM2 trim2_source trim2 1k
RTRIM3 trim3_source trim3 1k
RRST rstb_source rstb 1k

* code on the trim pins and the discriminator's output
BCODE code 0 V = (v(trim0) > 0.9) + 2 * (v(trim1) > 0.9) + 4 * (v(trim2) > 0.9) + 8 * (v(trim3) > 0.9)
BOUT out 0 V = ({at_rest} > 0.5 || (v(inj_source) < 0.895 && v(code) > {cut} - 0.5)) ? {dvdd} : 0

* hit latch: clocked by OUT with D high, cleared while RESET_B is low
ALEVELS [dvdd out rstb] [d_high d_out d_rstb] standin_in
.model standin_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
ALATCH d_high d_out null ~d_rstb d_hit null standin_latch
.model standin_latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
AHIT [d_hit] [hit] standin_out
.model standin_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=300p t_fall=300p)
