`timescale 1ns / 1ps

module roval_seq_tb;

    localparam realtime PERIOD = 50.0;
    localparam realtime CHECK_DELAY = 1.0;  // compare 1 ns after each rising edge
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = 8;
    localparam int FAR_EDGES = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [5:0] wake_cycles = 6'd0;
    logic       boost;
    logic       ready;

    roval_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .wake_cycles(wake_cycles),
        .boost(boost),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // TALLIES
    string label = "power-up";
    bit    checking = 1'b0;
    int    failures = 0;
    int    cycles = 0;
    int    async_checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 200)
            $display("FAIL t=%0.3f ns  %s  %s", $realtime, label, what);
    endtask

    // REFERENCE MODEL
    // The model counts rising edges since the last release and decodes both outputs from that
    // count, with no synchroniser or down-counter of its own.
    wire asleep = pd | ~rst_n;

    realtime released_at = 0.0;
    realtime edge_at = -1.0;
    realtime wake_changed_at = -1.0e9;
    int      edges = 0;      // rising edges strictly after the release
    bit      tied = 1'b0;    // an edge fell exactly on the release
    int      tie_pick = 0;   // 0 open, 1 edge not counted, 2 edge counted
    int      held_wake = 0;

    always @(posedge clk) begin
        edge_at = $realtime;
        if (!asleep) begin
            if ($realtime > released_at) begin
                if (edges < FAR_EDGES)
                    edges++;
            end else begin
                tied = 1'b1;
            end
        end
    end

    // An edge on the release instant is legal either way, so the model also accepts one edge more.
    always @(negedge asleep) begin
        released_at = $realtime;
        edges = 0;
        tied = (edge_at == $realtime);
        tie_pick = 0;
        held_wake = wake_cycles;
        if (checking && $realtime - wake_changed_at < SYNC_EDGES * PERIOD)
            fail("wake_cycles changed less than two cycles before release");
    end

    function automatic bit boost_after(input int count);
        return count < SYNC_EDGES + held_wake;
    endfunction

    function automatic bit ready_after(input int count);
        return count >= SYNC_EDGES + held_wake + SETTLE_EDGES;
    endfunction

    // WAKE_CYCLES WINDOW
    // wake_cycles may change while asleep or once READY is due, and the release checks the rest.
    always @(wake_cycles) begin
        wake_changed_at = $realtime;
        if (checking && !asleep && !ready_after(edges))
            fail($sformatf("wake_cycles changed to %0d before READY", wake_cycles));
    end

    // CYCLE COMPARE
    always @(posedge clk) begin
        #(CHECK_DELAY);
        if (checking)
            compare_cycle();
    end

    task automatic compare_cycle();
        bit want_boost;
        bit want_ready;
        bit late_ok;
        bit early_ok;

        cycles++;
        if (asleep) begin
            want_boost = 1'b1;
            want_ready = 1'b0;
        end else if (!tied || tie_pick == 1) begin
            want_boost = boost_after(edges);
            want_ready = ready_after(edges);
        end else if (tie_pick == 2) begin
            want_boost = boost_after(edges + 1);
            want_ready = ready_after(edges + 1);
        end else begin
            late_ok = boost === boost_after(edges) && ready === ready_after(edges);
            early_ok = boost === boost_after(edges + 1) && ready === ready_after(edges + 1);
            if (late_ok && !early_ok)
                tie_pick = 1;
            else if (early_ok && !late_ok)
                tie_pick = 2;
            else if (!late_ok && !early_ok)
                fail($sformatf("expected boost=%b ready=%b or boost=%b ready=%b, seen boost=%b ready=%b",
                               boost_after(edges), ready_after(edges),
                               boost_after(edges + 1), ready_after(edges + 1), boost, ready));
            return;
        end

        if (boost !== want_boost || ready !== want_ready)
            fail($sformatf("expected boost=%b ready=%b, seen boost=%b ready=%b",
                           want_boost, want_ready, boost, ready));
    endtask

    // POWER-DOWN RESPONSE
    always @(posedge asleep) begin
        #0.001;
        if (checking) begin
            async_checks++;
            if (boost !== 1'b1 || ready !== 1'b0)
                fail($sformatf("1 ps after power-down expected boost=1 ready=0, seen boost=%b ready=%b",
                               boost, ready));
        end
    end

    // TIMING HELPERS
    // A positive offset lands after the next rising edge, a negative one before the edge after it.
    task automatic at_edge(input realtime offset);
        @(posedge clk);
        if (offset > 0.0)
            #(offset);
        else if (offset < 0.0)
            #(PERIOD + offset);
    endtask

    task automatic run_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wake_and_hold(input int wake);
        run_edges(SYNC_EDGES + wake + SETTLE_EDGES + 3);
    endtask

    // Sleep a few cycles, load wake_cycles while asleep and release at the given offset.
    task automatic sleep_then_release(input int wake, input realtime sleep_offset,
                                      input realtime release_offset, input bit by_reset);
        at_edge(sleep_offset);
        if (by_reset)
            rst_n = 1'b0;
        else
            pd = 1'b1;
        at_edge(20.0);
        wake_cycles = ~wake;
        at_edge(30.0);
        wake_cycles = wake;
        run_edges(3);
        at_edge(release_offset);
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
    endtask

    // Raise PD (or pull rst_n low) after some edges of the count, then release again.
    task automatic abort_case(input int wake, input int after_edges, input realtime delay,
                              input realtime width, input bit by_reset);
        string cause;

        if (by_reset)
            cause = "rst_n";
        else
            cause = "pd";
        label = $sformatf("abort wake=%0d by %s after %0d edges +%0.3f ns for %0.3f ns",
                          wake, cause, after_edges, delay, width);
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        run_edges(after_edges);
        #(delay);
        if (by_reset)
            rst_n = 1'b0;
        else
            pd = 1'b1;
        #(width);
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        wake_and_hold(wake);
    endtask

    // STIMULUS
    realtime release_offsets[6] = '{-0.3, -0.002, 0.0, 0.002, 0.3, 17.0};
    realtime abort_delays[5] = '{0.002, 0.3, 20.0, 49.7, 49.998};
    realtime abort_widths[2] = '{3.0, 107.0};
    int      abort_wakes[7] = '{0, 1, 2, 7, 31, 32, 63};

    initial begin
        int wake;
        int after_edges;
        int pulse;
        realtime offset;

        run_edges(3);
        at_edge(20.0);
        rst_n = 1'b1;
        run_edges(2);
        checking = 1'b1;

        // Every wake_cycles value at every release offset, then a new wake_cycles after READY.
        // A release exactly on an edge may take either latency, which the model accepts.
        for (wake = 0; wake < 64; wake++) begin
            foreach (release_offsets[i]) begin
                offset = release_offsets[i];
                label = $sformatf("sweep wake=%0d release %0.3f ns from edge", wake, offset);
                sleep_then_release(wake, offset == 0.0 ? 11.0 : -offset, offset, 1'b0);
                wake_and_hold(wake);
                #(7.0);
                wake_cycles = wake ^ 6'h2a;
                run_edges(3);
                wake_cycles = wake;
                run_edges(2);
            end
        end

        // Release by rst_n
        foreach (abort_wakes[w]) begin
            wake = abort_wakes[w];
            foreach (release_offsets[i]) begin
                offset = release_offsets[i];
                if (offset != 0.0) begin
                    label = $sformatf("rst_n release wake=%0d at %0.3f ns from edge", wake, offset);
                    sleep_then_release(wake, 13.0, offset, 1'b1);
                    wake_and_hold(wake);
                end
            end
        end

        // Power-down and reset in the synchroniser, in mid-boost, in the settle count and in READY
        foreach (abort_wakes[w]) begin
            wake = abort_wakes[w];
            for (after_edges = 0; after_edges <= SYNC_EDGES + wake + SETTLE_EDGES + 2; after_edges++)
                foreach (abort_delays[d])
                    foreach (abort_widths[p])
                        for (pulse = 0; pulse < 2; pulse++)
                            abort_case(wake, after_edges, abort_delays[d], abort_widths[p], pulse[0]);
        end

        // Random cases, with wake_cycles changed only outside its window
        for (int trial = 0; trial < 400; trial++) begin
            int release_ps;
            int abort_edge;
            int abort_ps;
            int width_ps;

            wake = $urandom_range(63);
            do
                release_ps = $urandom_range(49999, 1);
            while (release_ps == 1000);
            label = $sformatf("random %0d wake=%0d release %0d ps after edge", trial, wake, release_ps);
            sleep_then_release(wake, 5.0 + $urandom_range(40), release_ps / 1000.0, $urandom_range(4) == 0);
            abort_edge = $urandom_range(SYNC_EDGES + wake + SETTLE_EDGES + 6);
            if ($urandom_range(2) == 0 && abort_edge > 0) begin
                // keep both pulse edges off the clock edge and off the compare instant
                do begin
                    abort_ps = $urandom_range(48000, 2);
                    width_ps = $urandom_range(120000, 1500);
                end while (abort_ps == 1000 || (abort_ps + width_ps) % 50000 == 0
                           || (abort_ps + width_ps) % 50000 == 1000);
                run_edges(abort_edge);
                #(abort_ps / 1000.0);
                pd = 1'b1;
                #(width_ps / 1000.0);
                pd = 1'b0;
            end
            wake_and_hold(wake);
        end

        checking = 1'b0;
        run_edges(2);
        $display("async = %0d", async_checks);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
