// Trim controller testbench

`timescale 1ns / 1ps

module sintrim_trim_sar_tb;

    localparam real PERIOD_NS = 25.0;
    localparam real TARGET_E = 1000.0;
    localparam real EDGE_E = 2.0;
    localparam real WAIT_NS = 1200.0;
    localparam real SETTLE_NS = 500.0;
    localparam int SEARCH_CYCLES = 800;
    localparam int MAX_PIXELS = 64;

    // Left unassigned, so that Icarus holds them unknown until the bench drives them
    logic clk;
    logic rst_n;
    logic start;

    logic hit_latch;
    logic hit_level;
    logic inject;
    logic hit_clear;
    logic [3:0] trim;
    logic busy;
    logic done;

    sintrim_trim_sar controller (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hit_latch(hit_latch),
        .hit_level(hit_level),
        .inject(inject),
        .hit_clear(hit_clear),
        .trim(trim),
        .busy(busy),
        .done(done)
    );

    sintrim_pixel_model pixel (
        .inject(inject),
        .hit_clear(hit_clear),
        .trim(trim),
        .out(hit_level),
        .hit_latch(hit_latch)
    );

    // Pixel table: threshold at code 0, drop per code, injected charge
    real offsets[MAX_PIXELS];
    real steps[MAX_PIXELS];
    real charges[MAX_PIXELS];
    string kinds[MAX_PIXELS];
    int pixels = 0;

    int wrong_codes = 0;
    int protocol_faults = 0;
    int reset_unknowns = 0;
    int reset_samples = 0;
    bit checking_reset = 1'b0;
    bit monitoring = 1'b0;

    // 40 MHz clock, unknown for the first few nanoseconds
    initial begin
        #5 clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Largest code whose threshold is at or above the charge, else 0
    function automatic int expected_code(real offset, real step, real charge);
        for (int code = 15; code >= 0; code--) begin
            if (offset - step * code >= charge) return code;
        end
        return 0;
    endfunction

    function automatic void add_pixel(real offset, real step, real charge, string kind);
        offsets[pixels] = offset;
        steps[pixels] = step;
        charges[pixels] = charge;
        kinds[pixels] = kind;
        pixels++;
    endfunction

    function automatic void build_table();
        localparam logic [19:0] REST_CODES = {4'd15, 4'd12, 4'd8, 4'd3, 4'd0};
        int code;
        real step;

        // thresholds just above and just below the target at every code boundary
        for (int code = 1; code <= 15; code++) begin
            step = 135.0 + 15.0 * (code % 3);
            add_pixel(TARGET_E + EDGE_E + step * code, step, TARGET_E, "edge above");
            add_pixel(TARGET_E - EDGE_E + step * code, step, TARGET_E, "edge below");
        end
        add_pixel(TARGET_E + EDGE_E, 150.0, TARGET_E, "edge above");
        add_pixel(TARGET_E - EDGE_E, 150.0, TARGET_E, "below at every code");
        add_pixel(TARGET_E - EDGE_E + 16 * 150.0, 150.0, TARGET_E, "edge below");

        // pixels whose threshold falls below zero from a given code on, with a
        // small charge so that the search tries that code
        for (int i = 0; i < 5; i++) begin
            code = REST_CODES[4 * i +: 4];
            step = 140.0 + 5.0 * i;
            add_pixel((code - 0.5) * step, step, 0.25 * step,
                $sformatf("fires at rest from code %0d", code));
        end
        add_pixel(1100.0, 150.0, TARGET_E, "fires at rest from code 8");

        // a pixel that never fires
        add_pixel(4000.0, 150.0, TARGET_E, "never fires");
    endfunction

    // Codes reached with a threshold just above the charge and just below it
    function automatic int uncovered_codes();
        bit [15:0] above = '0;
        bit [15:0] below = '0;
        int missing = 0;
        int code;
        for (int i = 0; i < pixels; i++) begin
            code = expected_code(offsets[i], steps[i], charges[i]);
            if (offsets[i] - steps[i] * code - charges[i] <= EDGE_E
                && offsets[i] - steps[i] * code >= charges[i]) above[code] = 1'b1;
            if (charges[i] - (offsets[i] - steps[i] * (code + 1)) <= EDGE_E
                && offsets[i] - steps[i] * (code + 1) < charges[i]) below[code] = 1'b1;
        end
        for (int c = 0; c < 16; c++) begin
            if (!above[c] || !below[c]) begin
                $display("error: code %0d is not reached from both sides", c);
                missing++;
            end
        end
        return missing;
    endfunction

    // Check every output for unknown bits at each clock edge of the reset test
    always @(posedge clk) begin
        if (checking_reset) begin
            reset_samples += 5;
            if ($isunknown(inject)) reset_unknowns++;
            if ($isunknown(hit_clear)) reset_unknowns++;
            if ($isunknown(trim)) reset_unknowns++;
            if ($isunknown(busy)) reset_unknowns++;
            if ($isunknown(done)) reset_unknowns++;
        end
    end

    // Protocol monitors
    realtime code_changed_at = 0;
    realtime inject_rose_at = 0;
    realtime inject_fell_at = -1.0e6;
    int injections = 0;
    bit busy_seen = 1'b0;

    task automatic protocol_fault(string what);
        protocol_faults++;
        $display("protocol fault at %0.1f ns: %s", $realtime, what);
    endtask

    always @(posedge clk) begin
        if (monitoring && rst_n === 1'b1) begin
            if (inject && hit_clear) protocol_fault("inject while hit_clear");
            if (!busy && (inject || hit_clear)) protocol_fault("inject or hit_clear while idle");
            if (busy && done) protocol_fault("busy and done together");
            if (busy) busy_seen = 1'b1;
        end
    end

    always @(posedge done) begin
        if (monitoring && rst_n === 1'b1 && !busy_seen) protocol_fault("done without busy");
    end

    always @(trim) begin
        if (monitoring && rst_n === 1'b1) begin
            if (inject) protocol_fault("code changed during an injection");
        end
        code_changed_at = $realtime;
    end

    always @(posedge inject) begin
        if (monitoring && rst_n === 1'b1) begin
            if ($realtime - code_changed_at < SETTLE_NS) protocol_fault("injection less than 0.5 us after a code change");
            if ($realtime - inject_fell_at < WAIT_NS) protocol_fault("injection less than 1.2 us after a release");
        end
        inject_rose_at = $realtime;
        injections++;
    end

    // A release forced by reset starts no wait
    always @(negedge inject) begin
        if (rst_n === 1'b1) begin
            if (monitoring && $realtime - inject_rose_at < WAIT_NS) begin
                protocol_fault("injection shorter than 1.2 us");
            end
            inject_fell_at = $realtime;
        end
    end

    // Search one pixel and compare its code with the expected one
    task automatic search(int index);
        int expected;
        int cycles;
        logic [3:0] found;

        pixel.offset_e = offsets[index];
        pixel.step_e = steps[index];
        pixel.charge_e = charges[index];
        expected = expected_code(offsets[index], steps[index], charges[index]);

        // let REF take the new pixel's threshold, then pulse start for one cycle
        repeat (40) @(negedge clk);
        injections = 0;
        busy_seen = 1'b0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end

        if (done !== 1'b1) begin
            wrong_codes++;
            $display("pixel %0d (%s): no done after %0d cycles", index, kinds[index], cycles);
        end else if (trim !== 4'(expected)) begin
            wrong_codes++;
            $display("pixel %0d (%s): code %0d, expected %0d   FAIL", index, kinds[index], trim, expected);
        end else begin
            $display("pixel %0d (%s): code %0d, expected %0d, %0.2f us", index, kinds[index],
                trim, expected, cycles * PERIOD_NS / 1000.0);
        end
        if (done === 1'b1 && injections != 4) begin
            protocol_fault($sformatf("%0d injections in one search", injections));
        end

        // the code must hold after done
        found = trim;
        repeat (8) @(negedge clk);
        if (done === 1'b1 && trim !== found) protocol_fault("code moved after done");
    endtask

    // Wait for the next rising edge of inject, at most a search long
    task automatic wait_injection();
        int cycles = 0;
        while (inject !== 1'b0 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        while (inject !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (inject !== 1'b1) protocol_fault("no injection");
    endtask

    // Stop a bench that hangs, after far more than its searches need
    initial begin
        #5ms;
        $display("error: the bench did not finish within 5 ms of simulated time");
        $fatal(1);
    end

    initial begin
        int missing;

        build_table();
        missing = uncovered_codes();
        $display("%0d pixels, target %0.0f e- at the code edges", pixels, TARGET_E);

        // reset from time 0 with the inputs and every state unknown
        $display("reset test: rst_n low from time 0");
        rst_n = 1'b0;
        repeat (10) @(negedge clk);
        start = 1'b0;
        #3 rst_n = 1'b1;
        @(posedge clk);
        checking_reset = 1'b1;
        monitoring = 1'b1;
        if (inject !== 1'b0 || hit_clear !== 1'b0 || trim !== 4'd0 || busy !== 1'b0 || done !== 1'b0) begin
            protocol_fault("outputs not at their reset values after reset");
        end

        $display("reset test: a whole search");
        search(9);

        // reset in the middle of the second bit's injection
        $display("reset test: reset during an injection");
        pixel.offset_e = offsets[20];
        pixel.step_e = steps[20];
        pixel.charge_e = charges[20];
        repeat (40) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_injection();
        wait_injection();
        repeat (20) @(posedge clk);
        #7;
        if (inject !== 1'b1) begin
            protocol_fault("the reset test missed the injection");
        end
        $display("reset test: rst_n low at %0.1f ns, bit %0d under test", $realtime,
            controller.bit_index);
        rst_n = 1'b0;
        #1;
        if (inject !== 1'b0 || hit_clear !== 1'b0 || trim !== 4'd0 || busy !== 1'b0 || done !== 1'b0) begin
            protocol_fault("outputs not at their reset values during reset");
        end
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        $display("reset test: a whole search after the reset");
        search(20);
        checking_reset = 1'b0;
        $display("reset test: %0d output samples, %0d unknown", reset_samples, reset_unknowns);

        // every pixel of the table
        for (int i = 0; i < pixels; i++) begin
            search(i);
        end

        $display("wrong codes: %0d, protocol faults: %0d, uncovered codes: %0d",
            wrong_codes, protocol_faults, missing);
        $display("pixels = %0d", pixels);
        $display("failures = %0d", wrong_codes + protocol_faults + missing);
        if (reset_samples == 0) begin
            $display("error: no output was sampled after reset");
        end else begin
            $display("reset_unknowns = %0d", reset_unknowns);
        end
        $finish;
    end

endmodule
