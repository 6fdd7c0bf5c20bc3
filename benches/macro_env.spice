* sintrim macro-pixel testbench
* The bench writes each pixel: the channel model with its own sensor, Cinj,
* injection source, trim drivers and flip-flops.

* clock held low, the hit latches released after 30 ns
VCLK clk_source 0 pulse(0 0 1 0.3n 0.3n 12.2n 25n)
RCLK clk_source clk 200
VRST rstb_source 0 pwl(0 0 30n 0 31n {dvdd})
RRST rstb_source rstb 1k
