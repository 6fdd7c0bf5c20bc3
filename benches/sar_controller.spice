* sintrim trim controller and its bridges

* The deck defines sar_logic, the d_cosim model that loads the controller.
* d_cosim takes a vector's bits from the highest down, so each list below runs
* from bit 4 or bit 7 of the wrapper's vectors down to bit 0.
.subckt sintrim_trim_logic clk rst_n start hit_latch hit_level inj_source
+ trim0_source trim1_source trim2_source trim3_source rstb_source done busy
+ dvdd=1.8 baseline=0.9 inject_level=0.9

* logic levels into the controller, one threshold at half the digital supply
ASENSE [clk rst_n start hit_latch hit_level] [d_clk d_rst_n d_start d_hit_latch d_hit_level] logic_in
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)

ASAR [d_hit_level d_hit_latch d_start d_rst_n d_clk]
+ [d_done d_busy d_trim3 d_trim2 d_trim1 d_trim0 d_hit_clear d_inject] sar_logic

* trim bits, status, and the latch's reset, low while hit_clear is high
ADRIVE [d_trim0 d_trim1 d_trim2 d_trim3 ~d_hit_clear d_done d_busy]
+ [trim0_source trim1_source trim2_source trim3_source rstb_source done busy] logic_out
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 input_load=1f
+ t_rise=300p t_fall=300p)

* injection step from the baseline, with 2 ns edges
AINJECT [d_inject] [inj_source] injection_driver
.model injection_driver dac_bridge(out_low={baseline} out_high={inject_level} out_undef={baseline}
+ input_load=1f t_rise=2n t_fall=2n)
.ends
