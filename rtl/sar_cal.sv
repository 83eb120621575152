// Successive-approximation trim of the bias DAC code against the replica comparator.
`timescale 1ns/1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,      // 1 = replica high
    output logic [4:0] code,
    output logic       half,
    output logic       pd,
    output logic       cmp_clk,
    output logic       done
);

    localparam int READY_CLOCKS = 8;
    localparam int SETTLE_CLOCKS = 14;  // over twice the bias settling at the slow corner

    typedef enum logic [2:0] {
        WAIT_READY,
        SETTLE,
        EVALUATE,
        SAMPLE,
        HOLD
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [3:0] lost;   // clocks that READY has read low since the start
    logic [4:0] trial;  // one-hot bit under test
    logic [1:0] ready_sync;

    // READY comes from the VCC domain with no relation to clk, so it is
    // synchronised before the run of high samples is counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ready_sync <= 2'b00;
        else        ready_sync <= {ready_sync[0], ready};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= WAIT_READY;
            count   <= '0;
            lost    <= '0;
            trial   <= 5'b10000;
            code    <= 5'd16;
            half    <= 1'b0;
            pd      <= 1'b0;
            cmp_clk <= 1'b0;
            done    <= 1'b0;
        end else if (state != WAIT_READY && state != HOLD && lost == READY_CLOCKS - 1 && !ready_sync[1]) begin
            // READY low for as many clocks as its start needs means that IREF
            // or VCC went away, so the search starts over from the wait. A
            // shorter dip, such as one at a code step, is ignored.
            state   <= WAIT_READY;
            count   <= '0;
            lost    <= '0;
            trial   <= 5'b10000;
            code    <= 5'd16;
            cmp_clk <= 1'b0;
        end else begin
            if (state == WAIT_READY || ready_sync[1]) lost <= '0;
            else if (state != HOLD)                   lost <= lost + 1'b1;

            case (state)

                // READY FILTER
                WAIT_READY: begin
                    if (!ready_sync[1]) begin
                        count <= '0;
                    end else if (count == READY_CLOCKS - 1) begin
                        count <= '0;
                        trial <= 5'b10000;
                        code  <= 5'd16;
                        state <= SETTLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // DECISION
                SETTLE: begin
                    if (count == SETTLE_CLOCKS - 1) begin
                        count   <= '0;
                        cmp_clk <= 1'b1;
                        state   <= EVALUATE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                EVALUATE: begin
                    cmp_clk <= 1'b0;
                    state   <= SAMPLE;
                end

                // The SR latch holds the decision while the StrongARM resets.
                SAMPLE: begin
                    if (trial[0]) begin
                        code  <= cmp ? code & ~trial : code;
                        half  <= 1'b1;
                        pd    <= 1'b1;
                        done  <= 1'b1;
                        state <= HOLD;
                    end else begin
                        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
                        trial <= trial >> 1;
                        state <= SETTLE;
                    end
                end

                // HOLD
                default: begin
                    cmp_clk <= 1'b0;
                    state   <= HOLD;
                end

            endcase
        end
    end

endmodule
