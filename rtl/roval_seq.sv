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
    localparam int START_CYCLES = 24;             // warm row, core settling with the switch open
    localparam int SAMPLE_CYCLES = 20;            // switch closed, PGH following PG
    localparam int COLD_CYCLES = 30;              // cold row, core settling with CH joined
    localparam int COLD_READY_EDGES = 34;         // least READY delay of a cold row, from release
    localparam int AGE_LIMIT = 20000;             // hold age, 1 ms

    // Row phase, counted from the edge where the synchroniser lets go (edge 2)
    localparam int WARM_OPEN = START_CYCLES;
    localparam int WARM_CLOSE = START_CYCLES + SAMPLE_CYCLES;
    localparam int COLD_CLOSE = COLD_CYCLES + SAMPLE_CYCLES;
    localparam int COLD_READY = COLD_READY_EDGES - 2;
    localparam int PHASE_MOST = WARM_CLOSE > COLD_CLOSE
                              ? (WARM_CLOSE > COLD_READY ? WARM_CLOSE : COLD_READY)
                              : (COLD_CLOSE > COLD_READY ? COLD_CLOSE : COLD_READY);

    localparam int PHASE_WIDTH = $clog2(PHASE_MOST + 2);
    localparam int AGE_WIDTH = $clog2(AGE_LIMIT);
    localparam logic [PHASE_WIDTH-1:0] PHASE_LAST = '1;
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

    logic                   retain_mode;   // registered retain
    logic                   valid;         // the hold holds a completed sample
    logic [5:0]             held_rows;     // hold rows since the last completed sample
    logic                   hold_started;  // a hold row has passed the synchroniser
    logic [AGE_WIDTH-1:0]   age;           // cycles since the last completed sample
    logic                   warm;          // the running row is a warm refresh
    logic [PHASE_WIDTH-1:0] phase;         // edges since hold_sync fell, saturating
    logic [PHASE_WIDTH-1:0] phase_next;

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

    logic row_start;  // the edge where hold_sync falls
    assign row_start = hold_sync & ~hold_meta;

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

    // PHASE COUNTER
    always_comb begin
        if (hold_sync)
            phase_next = '0;
        else if (phase != PHASE_LAST)
            phase_next = phase + 1'b1;
        else
            phase_next = PHASE_LAST;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            phase <= '0;
        else
            phase <= phase_next;
    end

    // ROW KIND
    // The kind is taken on the edge where hold_sync falls, from what the power-down left. A row
    // that starts with the core running, the switch open and the hold valid is a warm refresh.
    // Any other row that runs the core is cold, and SAMPLE rises on that edge if it is low.
    logic window_row;  // retention row that runs the core
    logic row_warm;
    logic row_cold;

    assign window_row = retain_mode & core;
    assign row_warm = row_start ? window_row & ~sample & valid : warm;
    assign row_cold = window_row & ~row_warm;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            warm <= 1'b0;
        else
            warm <= row_warm;
    end

    logic [PHASE_WIDTH-1:0] open_at;
    logic [PHASE_WIDTH-1:0] close_at;
    logic                   opening;
    logic                   closing;
    logic                   cold_wait;  // READY held for the cold row's least delay

    assign open_at = row_warm ? PHASE_WIDTH'(WARM_OPEN) : '0;
    assign close_at = row_warm ? PHASE_WIDTH'(WARM_CLOSE) : PHASE_WIDTH'(COLD_CLOSE);
    assign opening = window_row & ~hold_meta & ~sample & (phase_next == open_at);
    assign closing = window_row & ~hold_meta & sample & (phase_next == close_at);
    assign cold_wait = row_cold & (phase_next < PHASE_WIDTH'(COLD_READY));

    // ROW DECISION
    // retain and refresh_rows are taken on every edge while PD is high, so they must be static
    // for the two cycles before PD falls. The age runs on through power-down, and an expiry less
    // than a cycle before PD falls still gives a hold row, whose hold is then at most one cycle
    // past the limit. The valid flag is clear by then, so the next row refreshes.
    logic       expired;
    logic       mode_change;
    logic       cold_start;
    logic       valid_kept;
    logic [5:0] held_next;
    logic       refresh;  // the next row runs the core

    assign expired = valid & (age == AGE_LAST);
    assign mode_change = pd & (retain != retain_mode);
    assign cold_start = ~pd & hold_sync & retain_mode & sample;
    assign valid_kept = valid & ~expired & ~mode_change & ~cold_start;
    assign held_next = held_rows + {5'd0, hold_started & (held_rows != 6'd63)};
    assign refresh = ~valid_kept | (held_next >= refresh_rows);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            retain_mode <= 1'b0;
        else if (pd)
            retain_mode <= retain;
    end

    // HOLD STATE
    // hold_started can go metastable when PD rises on the edge that sets it, so the row count
    // takes it one edge later rather than decoding the synchroniser directly. A row that starts
    // with SAMPLE high clears the valid flag on its first edge, because its switch closed onto a
    // core that had only just been released. PD is read directly there, so the age does not use
    // that term, and an edge that misses a release is followed by one that clears the flag while
    // hold_sync is still high. A completed sample sets the flag whatever PD does next, and the
    // age and the row count restart from that edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            held_rows <= 6'd0;
            hold_started <= 1'b0;
            age <= '0;
        end else begin
            valid <= closing | valid_kept;
            held_rows <= closing ? 6'd0 : held_next;
            hold_started <= row_start & retain_mode & ~core;
            age <= valid & ~expired & ~closing ? age + 1'b1 : '0;
        end
    end

    // CORE AND SAMPLE
    // In power-down CORE rises one edge before SAMPLE and SAMPLE falls one edge before CORE.
    // PD is not synchronised here, so a change on the edge that PD's fall meets can be half
    // taken, and this order leaves at worst a running core with the switch open, never the
    // switch closed onto a parked core. A power-down must span two edges to show the next row.
    // SAMPLE is not dropped at PD, because the control block gates it with PD.
    logic want_core;
    logic want_sample;

    assign want_core = ~retain | refresh;
    assign want_sample = ~retain | ~valid_kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core <= 1'b1;
            sample <= 1'b1;
        end else if (pd) begin
            core <= want_core | sample;
            sample <= want_sample & core;
        end else if (closing) begin
            sample <= 1'b0;
        end else if (opening) begin
            sample <= 1'b1;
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
            ready <= ~hold_meta & (count_next == 7'd0) & ~cold_wait;
        end
    end

endmodule
