// sintrim trim controller for d_cosim

// ngspice's vlnggen reorders a module's ports, so the controller is seen
// through one input vector and one output vector.
module sintrim_trim_sar_cosim (
    input  logic [4:0] inputs,   // clk, rst_n, start, hit_latch, hit_level from bit 0
    output logic [7:0] outputs   // inject, hit_clear, trim[3:0], busy, done from bit 0
);

    sintrim_trim_sar controller (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .hit_latch(inputs[3]),
        .hit_level(inputs[4]),
        .inject(outputs[0]),
        .hit_clear(outputs[1]),
        .trim(outputs[5:2]),
        .busy(outputs[6]),
        .done(outputs[7])
    );

endmodule
