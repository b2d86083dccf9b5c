// Wake-up sequencer that boosts the follower, raises READY and runs the hold's refresh rows.

`timescale 1ns / 1ps

module roval_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] wake_cycles,
    input  logic       retain,
    input  logic [5:0] refresh_rows,
    output logic       boost,
    output logic       core,
    output logic       sample,
    output logic       ready
);

    localparam logic [6:0] SETTLE_CYCLES = 7'd8;  // READY after BOOST falls
    localparam int WINDOW_CYCLES = 60;            // refresh window, 3 us
    localparam int AGE_LIMIT = 20000;             // hold age, 1 ms

    localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES + SETTLE_CYCLES + 1);
    localparam int AGE_WIDTH = $clog2(AGE_LIMIT);
    localparam logic [WINDOW_WIDTH-1:0] WINDOW_LOAD = WINDOW_CYCLES + SETTLE_CYCLES;
    localparam logic [WINDOW_WIDTH-1:0] WINDOW_END = SETTLE_CYCLES;
    localparam logic [AGE_WIDTH-1:0] AGE_LAST = AGE_LIMIT - 1;

    // PD acts as an asynchronous reset, so READY falls and BOOST rises without a clock.
    // A reset is treated as a power-down, and its release runs a full wake sequence.
    // A release close to a clock edge is safe: only hold_meta takes new data on that edge,
    // the count is reloaded until hold_sync falls, and BOOST and READY keep their reset values.
    logic clear_n;
    assign clear_n = rst_n & ~pd;

    logic       hold_meta;
    logic       hold_sync;  // high until release has crossed both flops
    logic [6:0] count;      // wake_cycles + 8 down to 0
    logic [6:0] count_next;

    logic                    retain_mode;   // registered retain
    logic                    valid;         // the hold holds a completed sample
    logic [5:0]              held_rows;     // hold rows since the last window close
    logic                    hold_started;  // a hold row has passed the synchroniser
    logic [AGE_WIDTH-1:0]    age;           // cycles since the last window close
    logic [WINDOW_WIDTH-1:0] window;        // WINDOW_CYCLES + 8 down to 0 in a refresh row
    logic [WINDOW_WIDTH-1:0] window_next;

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

    // WINDOW COUNTER
    // Loaded like the wake counter, so SAMPLE falls on the same edge as BOOST would for
    // wake_cycles = WINDOW_CYCLES, and READY waits until both counters are empty.
    logic window_row;
    assign window_row = retain_mode & sample;

    always_comb begin
        if (hold_sync)
            window_next = window_row ? WINDOW_LOAD : '0;
        else if (window != '0)
            window_next = window - 1'b1;
        else
            window_next = '0;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            window <= '0;
        else
            window <= window_next;
    end

    logic closing;
    assign closing = window_row & ~hold_meta & (window_next == WINDOW_END);

    // ROW DECISION
    // retain and refresh_rows are taken on every edge while PD is high, so they must be static
    // for the two cycles before PD falls. The age runs on through power-down, and an expiry less
    // than a cycle before PD falls still gives a hold row, whose hold is then at most one cycle
    // past the limit. The valid flag is clear by then, so the next row refreshes.
    logic       expired;
    logic       valid_kept;
    logic [5:0] held_next;
    logic       run_core;  // the next row runs the core and samples it

    assign expired = valid & (age == AGE_LAST);
    assign valid_kept = valid & ~expired;
    assign held_next = held_rows + {5'd0, hold_started & (held_rows != 6'd63)};
    assign run_core = ~retain | ~valid_kept | (held_next >= refresh_rows);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            retain_mode <= 1'b0;
        else if (pd)
            retain_mode <= retain;
    end

    // HOLD STATE
    // hold_started can go metastable when PD rises on the edge that sets it, so the row count
    // takes it one edge later rather than decoding the synchroniser directly. A refresh chosen
    // on a closing edge, which only a PD rising on that edge can cause, wins over the close and
    // costs at most an extra refresh. The age rests at 0 until the hold is valid, so it counts
    // from the window's close.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            held_rows <= 6'd0;
            hold_started <= 1'b0;
            age <= '0;
        end else begin
            valid <= (closing | valid_kept) & ~(pd & run_core);
            held_rows <= closing ? 6'd0 : held_next;
            hold_started <= hold_sync & ~hold_meta & retain_mode & ~sample;
            age <= valid_kept ? age + 1'b1 : '0;
        end
    end

    // CORE AND SAMPLE
    // In power-down CORE rises one edge before SAMPLE and SAMPLE falls one edge before CORE.
    // PD is not synchronised here, so a change on the edge that PD's fall meets can be half
    // taken, and this order leaves at worst a running core with the switch open, never the
    // switch closed onto a parked core. A power-down must span two edges to show the next row.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core <= 1'b1;
            sample <= 1'b1;
        end else if (pd) begin
            core <= run_core | sample;
            sample <= run_core & core;
        end else if (closing) begin
            sample <= 1'b0;
        end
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
            ready <= ~hold_meta & (count_next == 7'd0) & (window_next == '0);
        end
    end

endmodule
