// sintrim trim code search

module sintrim_trim_sar #(
    parameter int SETTLE_CYCLES = 24,   // REF settles in about 20 ns a code; 0.6 us at 40 MHz
    parameter int CLEAR_CYCLES = 4,
    parameter int WAIT_CYCLES = 48      // 1.2 us at 40 MHz, ToT at 16000 e- is under 1 us
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit_latch,
    input  logic       hit_level,
    output logic       inject,
    output logic       hit_clear,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        CLEAR,
        SAMPLE,
        INJECT,
        RELEASE,
        FINISH
    } state_t;

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + CLEAR_CYCLES + WAIT_CYCLES + 1);

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0] bit_index;
    logic fired_at_rest;

    // synchronise the channel's asynchronous hit signals
    logic [1:0] latch_sync;
    logic [1:0] level_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            latch_sync <= 2'b00;
            level_sync <= 2'b00;
        end else begin
            latch_sync <= {latch_sync[0], hit_latch};
            level_sync <= {level_sync[0], hit_level};
        end
    end

    // search from the MSB down, one injection a bit
    // A hit means that the threshold lies below the target charge, so the code is
    // too high and the bit under test is cleared. OUT high before the injection
    // counts as a hit, because a pixel that fires at rest gives the latch no edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 2'd3;
            fired_at_rest <= 1'b0;
            trim <= 4'd0;
            inject <= 1'b0;
            hit_clear <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    if (start) begin
                        state <= SETTLE;
                        count <= '0;
                        bit_index <= 2'd3;
                        trim <= 4'b1000;
                        busy <= 1'b1;
                        done <= 1'b0;
                    end
                end

                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= CLEAR;
                        count <= '0;
                        hit_clear <= 1'b1;
                    end
                end

                CLEAR: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(CLEAR_CYCLES - 1)) begin
                        state <= SAMPLE;
                        count <= '0;
                        hit_clear <= 1'b0;
                    end
                end

                // wait for the synchroniser before reading OUT's level
                SAMPLE: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(2)) begin
                        state <= INJECT;
                        count <= '0;
                        fired_at_rest <= level_sync[1];
                        inject <= 1'b1;
                    end
                end

                INJECT: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
                        state <= RELEASE;
                        count <= '0;
                        inject <= 1'b0;
                        if (fired_at_rest || latch_sync[1]) begin
                            trim[bit_index] <= 1'b0;
                        end
                    end
                end

                RELEASE: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        if (bit_index == 2'd0) begin
                            state <= FINISH;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= SETTLE;
                            bit_index <= bit_index - 1'b1;
                            trim[bit_index - 1'b1] <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
