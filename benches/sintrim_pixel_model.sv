// Pixel channel model for the trim controller bench

`timescale 1ns / 1ps

module sintrim_pixel_model #(
    parameter real SETTLE_NS = 20.0,       // REF time constant after a code change
    parameter real DELAY_NS = 20.0,        // injection edge to the pulse's peak
    parameter real FALL_E_PER_NS = 26.0,   // constant-current tail, 16000 e- in about 0.6 us
    parameter real STEP_NS = 0.5
) (
    input  logic       inject,
    input  logic       hit_clear,
    input  logic [3:0] trim,
    output logic       out,
    output logic       hit_latch
);

    // Threshold at code 0, its drop per code and the injected charge, all in
    // electrons. The testbench sets them between searches.
    real offset_e = 1000.0;
    real step_e = 150.0;
    real charge_e = 1000.0;

    real threshold_e = 0.0;
    real pulse_e = 0.0;
    bit settled = 1'b0;

    // inject charge on each edge of INJ, electrons on the rising one
    always @(posedge inject) begin
        if (inject === 1'b1) pulse_e <= #(DELAY_NS) charge_e;
    end

    always @(negedge inject) begin
        if (inject === 1'b0) pulse_e <= #(DELAY_NS) -charge_e;
    end

    // step REF towards the code's threshold, compare, then discharge the pulse
    always #(STEP_NS) begin
        if ($isunknown(trim)) begin
            settled = 1'b0;
        end else if (!settled) begin
            threshold_e = offset_e - step_e * trim;
            settled = 1'b1;
        end else begin
            threshold_e += (offset_e - step_e * trim - threshold_e)
                * (1.0 - $exp(-STEP_NS / SETTLE_NS));
        end

        // OUT is high at rest when the threshold lies below zero
        if (!settled || $isunknown(inject)) begin
            out = 1'bx;
        end else begin
            out = (pulse_e > threshold_e);
        end

        if (pulse_e > 0.0) begin
            pulse_e = (pulse_e > FALL_E_PER_NS * STEP_NS) ? pulse_e - FALL_E_PER_NS * STEP_NS : 0.0;
        end else if (pulse_e < 0.0) begin
            pulse_e = (pulse_e < -FALL_E_PER_NS * STEP_NS) ? pulse_e + FALL_E_PER_NS * STEP_NS : 0.0;
        end
    end

    // set the hit latch on OUT's rising edge, hold it clear while hit_clear is high
    always @(posedge out) begin
        if (hit_clear === 1'b0) begin
            hit_latch = (out === 1'b1) ? 1'b1 : 1'bx;
        end else if (hit_clear !== 1'b1) begin
            hit_latch = 1'bx;
        end
    end

    always @(hit_clear) begin
        if (hit_clear === 1'b1) begin
            hit_latch = 1'b0;
        end else if (hit_clear !== 1'b0) begin
            hit_latch = 1'bx;
        end
    end

endmodule
