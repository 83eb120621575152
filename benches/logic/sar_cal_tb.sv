// Self-checking testbench of sar_cal against a model of the bias and its comparator.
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

    // BIAS MODEL
    // The array current is taken as linear in the code, from code 0 to code
    // 31 with the half-unit cell on, which is half an LSB above code 31. The
    // comparator's offset is referred to the array current through the sense
    // path: R_rep (1.5 kohm) carries a 1:30 copy of the replica's current, so
    // 1 mV at the comparator is 20 uA of array current. The ideal model reads
    // in code units (no offset, zero at code 0, one unit per code).
    localparam real SENSE_OHM = 1500.0 / 30.0;

    string model_name = "ideal";
    real   code0_ma = 0.0;
    real   lsb_ma = 1.0;
    real   offset_ma = 0.0;
    real   decision_ns = 5.0;

    function automatic real array_current(input logic [4:0] value, input logic half_on);
        return code0_ma + (real'(value) + (half_on ? 0.5 : 0.0)) * lsb_ma;
    endfunction

    // The comparator reads high once the replica, less its offset, is above
    // the target. Its decision is taken at the rising edge of cmp_clk and
    // reaches CMP after the comparator's own decision time; the SR latch
    // holds it until the next rising edge.
    always @(posedge cmp_clk) begin
        if (half !== 1'b0) fail("half-unit cell on during a decision");
        if (^code === 1'bx)
            cmp <= #(decision_ns) 1'bx;
        else
            cmp <= #(decision_ns) (array_current(code, 1'b0) - offset_ma > target);
    end

    // The highest code whose current, with the offset, does not exceed the target
    function automatic int expected_code(input real value);
        int result = 0;
        for (int k = 0; k < 32; k++)
            if (array_current(k[4:0], 1'b0) - offset_ma <= value) result = k;
        return result;
    endfunction

    // Values from the dac bench (array current at code 0 and at code 31 with
    // the half cell) and the comparator bench (least and greatest offset of
    // 30 mismatch samples, decision time of sample 1), read from the run
    // folders of the clean-clone CI run of commit d5d1312.
    task automatic use_corner(input int corner);
        real code31_half_ma;
        case (corner)
            0: begin model_name = "typical"; code0_ma = 3.82764; code31_half_ma = 8.89085; decision_ns = 6.114; end
            1: begin model_name = "slow";    code0_ma = 3.55728; code31_half_ma = 7.95958; decision_ns = 8.983; end
            2: begin model_name = "fast";    code0_ma = 4.00077; code31_half_ma = 9.53258; decision_ns = 4.129; end
            default: begin model_name = "cold"; code0_ma = 3.59016; code31_half_ma = 8.22446; decision_ns = 7.785; end
        endcase
        lsb_ma = (code31_half_ma - code0_ma) / 31.5;
        offset_ma = 0.0;
    endtask

    function automatic real corner_offset_mv(input int corner, input int which);
        case (which)
            0: return 0.0;
            1: case (corner) 0: return -3.1424; 1: return -2.9872; 2: return -3.2962; default: return -2.5065; endcase
            2: case (corner) 0: return 1.5162; 1: return 1.5154; 2: return 1.6688; default: return 1.3552; endcase
            // three sigma at the specification's limit of 3 mV
            3: return -9.0;
            default: return 9.0;
        endcase
    endfunction

    task automatic use_ideal();
        model_name = "ideal";
        code0_ma = 0.0;
        lsb_ma = 1.0;
        offset_ma = 0.0;
        decision_ns = 5.0;
    endtask

    // CASES
    int  late_clocks[4] = '{1, 5, 37, 200};
    real late_phases[5] = '{0.0, 12.0, 23.5, 24.5, 40.0};
    int  dip_starts[3] = '{-5, -1, 1};   // edges from a decision's comparator clock
    int  dip_clocks[6] = '{1, 3, 7, 8, 9, 20};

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
        $display("FAIL at %0t, %s model, offset %0.4f, target %0.4f: %s", $realtime, model_name, offset_ma, target, what);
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

    task automatic check_hold(input int expected, input int clocks);
        repeat (clocks) begin
            tick();
            if (code !== expected[4:0] || done !== 1'b1 || half !== 1'b1 || pd !== 1'b1 || cmp_clk !== 1'b0) begin
                fail("hold state not kept");
                return;
            end
        end
    endtask

    int  searches = 0;

    task automatic finish_search(input int expected);
        int timeout = 0;
        real held;
        searches++;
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

        // Inside the DAC's reach the half cell puts the bias within half an LSB.
        held = array_current(code, half) - offset_ma;
        if (target >= array_current(5'd0, 1'b0) - offset_ma && target < array_current(5'd31, 1'b0) - offset_ma + lsb_ma
                && (held - target > 0.5 * lsb_ma || target - held > 0.5 * lsb_ma))
            fail($sformatf("held bias %0.4f, over half an LSB from the target", held));

        check_hold(expected, 40);
    endtask

    task automatic search(input real value);
        target = value;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        finish_search(expected_code(value));
    endtask

    // READY falls after the start for a whole number of clocks. The search
    // must start over only when the synchroniser has read it low for the
    // start's count of clocks before DONE would rise.
    task automatic ready_dip(input real value, input int start_edge, input int clocks);
        bit restarts;
        int saved;
        restarts = clocks >= READY_CLOCKS && start_edge + SYNC_CLOCKS + READY_CLOCKS <= DONE_EDGE;
        target = value;
        reset_for(3);
        tick();
        clear_monitor();
        ready = 1'b1;
        while (edges < start_edge) tick();
        count_from_ready = restarts;
        ready = 1'b0;
        repeat (clocks) tick();
        ready = 1'b1;
        #2 count_from_ready = 1'b1;
        if (restarts) begin
            repeat (SYNC_CLOCKS) tick();
            check_reset_values($sformatf("READY low for %0d clocks from edge %0d", clocks, start_edge));
            saved = edges;
            clear_monitor();
            edges = saved;
        end
        finish_search(expected_code(value));
    endtask

    // READY rises a number of clocks after the release of reset, at a given
    // time into the clock period.
    task automatic ready_late(input real value, input int clocks, input real phase);
        target = value;
        reset_for(3);
        tick();
        clear_monitor();
        repeat (clocks) begin
            tick();
            check_reset_values("waiting for READY");
        end
        #(phase) ready = 1'b1;
        finish_search(expected_code(value));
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

        // IDEAL COMPARATOR, EVERY CODE AND BETWEEN CODES
        use_ideal();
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

        // BIAS MODEL, EVERY CODE AND BETWEEN CODES
        // At each corner and offset the target is set just above, halfway
        // between and just below the currents of neighbouring codes, below
        // code 0, above code 31 and at 6 mA.
        for (int corner = 0; corner < 4; corner++) begin
            for (int which = 0; which < 5; which++) begin
                use_corner(corner);
                offset_ma = corner_offset_mv(corner, which) / SENSE_OHM;
                for (int k = 0; k < 32; k++) begin
                    search(array_current(k[4:0], 1'b0) - offset_ma + 0.01 * lsb_ma);
                    search(array_current(k[4:0], 1'b0) - offset_ma + 0.5 * lsb_ma);
                    search(array_current(k[4:0], 1'b0) - offset_ma + 0.99 * lsb_ma);
                end
                search(array_current(5'd0, 1'b0) - offset_ma - 0.5 * lsb_ma);
                search(array_current(5'd31, 1'b0) - offset_ma + 1.5 * lsb_ma);
                search(6.0);
            end
        end

        // READY LATE
        // The first decision counts from READY's rise, whatever its phase in
        // the clock period; 23.5 and 24.5 ns after the tick fall half a
        // nanosecond before and after a rising edge.
        use_corner(1);
        offset_ma = corner_offset_mv(1, 1) / SENSE_OHM;
        foreach (late_clocks[i])
            foreach (late_phases[j])
                ready_late(5.2 + 0.37 * i, late_clocks[i], late_phases[j]);

        // READY DIPS IN THE SEARCH
        // Dips of 1 to 20 clocks start in the settling wait, just before the
        // comparator clock and just after it, at each decision. The last two
        // cases put the synchroniser's eighth low sample on the edge at which
        // DONE would rise, and one edge later.
        use_corner(0);
        offset_ma = corner_offset_mv(0, 2) / SENSE_OHM;
        for (int decision = 0; decision < 5; decision++)
            foreach (dip_starts[i])
                foreach (dip_clocks[j])
                    ready_dip(5.9 + 0.05 * j, FIRST_PULSE_EDGE + decision * DECISION_CLOCKS + dip_starts[i], dip_clocks[j]);
        ready_dip(6.0, DONE_EDGE - SYNC_CLOCKS - READY_CLOCKS, READY_CLOCKS);
        ready_dip(6.0, DONE_EDGE - SYNC_CLOCKS - READY_CLOCKS + 1, READY_CLOCKS);

        // READY LOST AFTER DONE
        // The held code ignores READY.
        use_corner(2);
        offset_ma = corner_offset_mv(2, 1) / SENSE_OHM;
        search(6.0);
        ready = 1'b0;
        check_hold(expected_code(6.0), 3 * READY_CLOCKS);
        ready = 1'b1;
        check_hold(expected_code(6.0), READY_CLOCKS);

        // RESET AFTER DONE
        // Reset is asserted between clock edges. With READY high through the
        // reset the new search counts from the release; with READY low it
        // waits for READY as after power-up.
        use_corner(3);
        offset_ma = corner_offset_mv(3, 2) / SENSE_OHM;
        for (int variant = 0; variant < 2; variant++) begin
            search(4.3 + 0.9 * variant);
            #(13 + 9 * variant) rst_n = 1'b0;
            #1 check_reset_values("reset after done");
            target = 7.6 - 1.1 * variant;
            if (variant == 1) ready = 1'b0;
            repeat (3) begin
                tick();
                check_reset_values("held in reset after done");
            end
            rst_n = 1'b1;
            clear_monitor();
            if (variant == 1) begin
                repeat (20) begin
                    tick();
                    check_reset_values("released after done, no READY");
                end
                ready = 1'b1;
            end
            finish_search(expected_code(target));
        end

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 2000000);
        $display("FAIL: bench timed out");
        $finish;
    end

endmodule
