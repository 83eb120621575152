// Self-checking testbench of sar_cal against a behavioural replica and comparator.
`timescale 1ns/1ps

module sar_cal_tb;

    localparam real PERIOD = 50.0;     // 20 MHz
    localparam int  SYNC_CLOCKS = 2;   // READY synchroniser
    localparam int  READY_CLOCKS = 8;
    localparam int  SETTLE_CLOCKS = 14;
    localparam int  DECISION_CLOCKS = SETTLE_CLOCKS + 2;
    localparam int  START_EDGE = SYNC_CLOCKS + READY_CLOCKS;
    localparam int  FIRST_PULSE_EDGE = START_EDGE + SETTLE_CLOCKS;
    localparam int  DONE_EDGE = START_EDGE + 5 * DECISION_CLOCKS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ready = 1'b0;
    logic       cmp = 1'bx;  // the SR latch powers up in no known state
    logic [4:0] code;
    logic       half, pd, cmp_clk, done;

    int  failures = 0;
    int  unknown_outputs = 0;
    bit  reset_seen = 1'b0;
    real target = 0.0;

    sar_cal dut (
        .clk(clk), .rst_n(rst_n), .ready(ready), .cmp(cmp),
        .code(code), .half(half), .pd(pd), .cmp_clk(cmp_clk), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ANALOG SIDE
    // The replica reads high once the trial code is above the target.
    always @(posedge cmp_clk) begin
        if (half !== 1'b0) fail("half-unit cell on during a decision");
        cmp <= #5 (real'(code) > target);
    end

    // MONITOR
    int  edges;          // rising clock edges since READY last rose
    int  pulses;
    int  pulse_width;
    int  code_age;       // clocks that the code has been stable
    int  last_pulse_edge;
    int  done_edge;
    logic [4:0] last_code;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t, target %0.2f: %s", $realtime, target, what);
    endtask

    // Icarus reads $isunknown of a concatenation wrongly, so the outputs are
    // reduced to one bit, which is x when any of them is x or z.
    function automatic bit outputs_unknown();
        return (^{code, half, pd, cmp_clk, done}) === 1'bx;
    endfunction

    task automatic tick();
        @(negedge clk);
        #1;
    endtask

    task automatic clear_monitor();
        edges = 0;
        pulses = 0;
        pulse_width = 0;
        code_age = 0;
        last_pulse_edge = -1;
        done_edge = -1;
        last_code = code;
    endtask

    bit  count_from_ready = 1'b1;
    always @(posedge ready) if (count_from_ready) edges = 0;

    always @(posedge clk) edges++;

    // Outputs are read in the middle of each clock period.
    always @(negedge clk) begin
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t: code %b half %b pd %b cmp_clk %b done %b", $time, code, half, pd, cmp_clk, done);
        end
        if (rst_n) begin
            code_age = (code === last_code) ? code_age + 1 : 1;
            last_code = code;
            if (cmp_clk === 1'b1) begin
                pulse_width++;
                if (pulse_width == 1) begin
                    pulses++;
                    if (code_age < SETTLE_CLOCKS + 1) fail($sformatf("code changed %0d clocks before the comparator clock", code_age - 1));
                    if (pulses == 1 && edges != FIRST_PULSE_EDGE) fail($sformatf("first decision at edge %0d, not %0d", edges, FIRST_PULSE_EDGE));
                    if (pulses > 1 && edges - last_pulse_edge != DECISION_CLOCKS) fail($sformatf("decisions %0d clocks apart, not %0d", edges - last_pulse_edge, DECISION_CLOCKS));
                    if (pulses > 5) fail("more than five decisions");
                    last_pulse_edge = edges;
                end else begin
                    fail("comparator clock high for more than one clock");
                end
                if (done !== 1'b0) fail("comparator clocked after done");
            end else begin
                pulse_width = 0;
            end
            if (done === 1'b1 && done_edge < 0) done_edge = edges;
            if (done === 1'b0 && (half !== 1'b0 || pd !== 1'b0)) fail("half or pd high before done");
            if (done === 1'b1 && (half !== 1'b1 || pd !== 1'b1)) fail("half or pd low after done");
        end
    end

    // SEQUENCES
    task automatic check_reset_values(input string when);
        if (code !== 5'd16 || half !== 1'b0 || pd !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0)
            fail($sformatf("%s: code %b half %b pd %b cmp_clk %b done %b, not the reset values", when, code, half, pd, cmp_clk, done));
    endtask

    task automatic reset_for(input int clocks);
        tick();
        rst_n = 1'b0;
        ready = 1'b0;
        #1 check_reset_values("in reset");
        repeat (clocks) tick();
        check_reset_values("end of reset");
        rst_n = 1'b1;
    endtask

    task automatic finish_search(input int expected);
        int timeout = 0;
        while (done !== 1'b1 && timeout < DONE_EDGE + 20) begin
            tick();
            timeout++;
        end
        if (done !== 1'b1) begin
            fail("done never rose");
            return;
        end
        if (done_edge != DONE_EDGE) fail($sformatf("done at edge %0d, not %0d", done_edge, DONE_EDGE));
        if (pulses != 5) fail($sformatf("%0d decisions, not 5", pulses));
        if (code !== expected[4:0]) fail($sformatf("held code %0d, not %0d", code, expected));
        repeat (40) begin
            tick();
            if (code !== expected[4:0] || done !== 1'b1 || half !== 1'b1 || pd !== 1'b1 || cmp_clk !== 1'b0)
                fail("hold state not kept");
        end
    endtask

    function automatic int floor_code(input real value);
        int result;
        result = $rtoi(value);
        if (real'(result) > value) result--;
        if (result < 0) result = 0;
        if (result > 31) result = 31;
        return result;
    endfunction

    task automatic search(input real value);
        target = value;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        finish_search(floor_code(value));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // RESET TEST
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1 reset_seen = 1'b1;
        if (outputs_unknown()) begin
            unknown_outputs++;
            $display("UNKNOWN right after reset: code %b half %b pd %b cmp_clk %b done %b", code, half, pd, cmp_clk, done);
        end
        check_reset_values("first reset");

        // EVERY CODE AND BETWEEN CODES
        for (int k = 0; k < 32; k++) begin
            search(real'(k));
            search(real'(k) + 0.5);
        end
        search(-0.5);
        search(0.01);
        search(30.99);
        search(32.7);

        // NO READY
        target = 12.5;
        reset_for(3);
        clear_monitor();
        repeat (300) begin
            tick();
            check_reset_values("without ready");
        end

        // READY DROPS DURING ITS WAIT
        target = 21.5;
        ready = 1'b1;
        repeat (7) tick();
        ready = 1'b0;
        repeat (2) tick();
        repeat (12) begin
            tick();
            check_reset_values("after ready dropped");
        end
        clear_monitor();
        ready = 1'b1;
        finish_search(21);

        // READY LOST IN THE SEARCH
        // 1.5 us without READY after the first decision: the logic must go
        // back to its wait with code 16 and search again once READY returns.
        target = 20.5;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        repeat (FIRST_PULSE_EDGE + 2) tick();
        ready = 1'b0;
        repeat (SYNC_CLOCKS + READY_CLOCKS + 2) tick();
        repeat (18) begin
            tick();
            check_reset_values("with ready lost");
        end
        clear_monitor();
        ready = 1'b1;
        finish_search(20);

        // SHORT READY DIP IN THE SEARCH
        // One clock short of the start's count: the search must carry on
        // with its timing and result unchanged.
        target = 13.5;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        repeat (FIRST_PULSE_EDGE + 3) tick();
        count_from_ready = 1'b0;
        ready = 1'b0;
        repeat (READY_CLOCKS - 1) tick();
        ready = 1'b1;
        #2 count_from_ready = 1'b1;
        finish_search(13);

        // RESET DURING THE SEARCH
        // READY stays high through the reset, so the count starts again at the release.
        target = 9.5;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        repeat (START_EDGE + 2 * DECISION_CLOCKS + 4) tick();
        #7 rst_n = 1'b0;
        #1 check_reset_values("reset in the search");
        target = 26.0;
        repeat (3) begin
            tick();
            check_reset_values("held in reset");
        end
        rst_n = 1'b1;
        clear_monitor();
        finish_search(26);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 200000);
        $display("FAIL: bench timed out");
        $finish;
    end

endmodule
