// Wake-up sequencer that boosts the follower after each release from power-down and then raises READY.

`timescale 1ns / 1ps

module roval_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] wake_cycles,
    output logic       boost,
    output logic       ready
);

    localparam logic [6:0] SETTLE_CYCLES = 7'd8;  // READY after BOOST falls

    // PD acts as an asynchronous reset, so READY falls and BOOST rises without a clock.
    // A reset is treated as a power-down, and its release runs a full wake sequence.
    // A release close to a clock edge is safe: only hold_meta takes new data on that edge,
    // the count is reloaded until hold_sync falls, and both outputs keep their reset values.
    logic clear_n;
    assign clear_n = rst_n & ~pd;

    logic       hold_meta;
    logic       hold_sync;  // high until release has crossed both flops
    logic [6:0] count;      // wake_cycles + 8 down to 0
    logic [6:0] count_next;

    // RELEASE SYNCHRONISER
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            hold_meta <= 1'b1;
            hold_sync <= 1'b1;
        end else begin
            hold_meta <= 1'b0;
            hold_sync <= hold_meta;
        end
    end

    // WAKE COUNTER
    // wake_cycles is loaded on every edge while the synchroniser holds, without a synchroniser
    // of its own, so it must be static from two cycles before PD falls until READY.
    always_comb begin
        if (hold_sync)
            count_next = {1'b0, wake_cycles} + SETTLE_CYCLES;
        else if (count != 7'd0)
            count_next = count - 7'd1;
        else
            count_next = 7'd0;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            count <= 7'd0;
        else
            count <= count_next;
    end

    // OUTPUT FLOPS
    // Both outputs are decoded from the next state (hold_meta is the next hold_sync), so BOOST
    // falls on the edge that releases the count when wake_cycles is 0, and neither output glitches.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            boost <= 1'b1;
            ready <= 1'b0;
        end else begin
            boost <= hold_meta | (count_next > SETTLE_CYCLES);
            ready <= ~hold_meta & (count_next == 7'd0);
        end
    end

endmodule
