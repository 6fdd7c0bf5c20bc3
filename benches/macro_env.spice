* sintrim macro-pixel testbench
* Each pixel is the channel model with its own sensor, injection capacitor and
* flip-flops; the bench adds its injection source and trim drivers.
.subckt macro_pixel IN INJ VTH OUT CLK RSTB TRIM0 TRIM1 TRIM2 TRIM3 VDDA DVDD
+ cinj_w=2.1 cinj_l=2.1 cf=20f vos=0 step=1m
XCINJ IN INJ sky130_fd_pr__cap_mim_m3_1 w={cinj_w} l={cinj_l}
CSENSOR IN 0 100f
NPRE IN PRE 0 sintrim_preamp_fit cf={cf}
NDISC PRE VTH TRIM0 TRIM1 TRIM2 TRIM3 OUT VDDA 0 sintrim_disc_fit vos={vos} step={step}
XTOT CLK OUT 0 0 DVDD DVDD QTOT sky130_fd_sc_hd__dfxtp_1
XHIT OUT DVDD RSTB 0 0 DVDD DVDD HIT sky130_fd_sc_hd__dfrtp_1
CQTOT QTOT 0 2f
CHIT HIT 0 2f
.ends

* clock held low, the hit latches released after 30 ns
VCLK clk_source 0 pulse(0 0 1 0.3n 0.3n 12.2n 25n)
RCLK clk_source clk 200
VRST rstb_source 0 pwl(0 0 30n 0 31n {dvdd})
RRST rstb_source rstb 1k
