`timescale 1ns / 1ps

module roval_seq_tb;

    localparam realtime PERIOD = 50.0;
    localparam realtime CHECK_DELAY = 1.0;  // compare 1 ns after each rising edge
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = 8;
    localparam int FAR_EDGES = 1000;
    localparam int MOST_ROWS = 63;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [5:0] wake_cycles = 6'd0;
    logic       retain = 1'b0;
    logic [5:0] refresh_rows = 6'd0;
    logic       boost;
    logic       core;
    logic       sample;
    logic       ready;

    roval_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .wake_cycles(wake_cycles),
        .retain(retain),
        .refresh_rows(refresh_rows),
        .boost(boost),
        .core(core),
        .sample(sample),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // WINDOW AND AGE LIMIT
    // Both are read from the RTL, so the bench follows a change of either.
    int window_edges;
    int age_limit;

    initial begin
        window_edges = dut.WINDOW_CYCLES;
        age_limit = dut.AGE_LIMIT;
    end

    // TALLIES
    string label = "power-up";
    bit    checking = 1'b0;
    int    failures = 0;
    int    cycles = 0;
    int    async_checks = 0;
    int    moves = 0;         // output changes checked for timing
    int    ties = 0;          // steps where an edge met a change of PD or rst_n
    int    pattern_rows = 0;  // rows checked against refresh_rows + 1
    int    age_checks = 0;    // rows checked against the age limit
    int    aborts = 0;        // rows checked after a window was cut short
    int    toggles = 0;       // mode pins moved inside a row

    task automatic fail(input string what);
        failures++;
        if (failures <= 200)
            $display("FAIL t=%0.3f ns  %s  %s", $realtime, label, what);
    endtask

    wire asleep = pd | ~rst_n;

    // Rising edges come at PERIOD / 2 + k PERIOD.
    function automatic bit on_edge(input realtime at);
        longint ps;
        ps = longint'(at * 1000.0);
        return ps % longint'(PERIOD * 1000.0) == longint'(PERIOD * 500.0);
    endfunction

    // REFERENCE MODEL
    // The model counts rising edges since the last release and decodes the outputs from that count,
    // the hold's age in edges and the hold rows since the last refresh. It follows the rules of the
    // row, not the RTL's counters.
    typedef struct packed {
        bit        retain;    // mode taken in power-down
        bit        valid;     // the hold holds a completed sample
        bit [6:0]  held;      // hold rows since the last window close
        bit [31:0] age;       // edges since the last window close
        bit        core;
        bit        sample;
        bit        awake;     // a row is running
        bit        windowed;  // the running row samples the core
        bit [31:0] edges;     // rising edges since the release
        bit [5:0]  wake;      // wake_cycles at the release
    } model_t;

    localparam int MODEL_BITS = $bits(model_t);

    function automatic model_t after_reset();
        model_t m;
        m = '0;
        m.core = 1'b1;
        m.sample = 1'b1;
        return m;
    endfunction

    function automatic model_t released(input model_t m);
        m.awake = 1'b1;
        m.edges = 0;
        m.wake = wake_cycles;
        m.windowed = 1'b0;
        return m;
    endfunction

    function automatic model_t stopped(input model_t m);
        m.awake = 1'b0;
        m.edges = 0;
        return m;
    endfunction

    // One rising edge, with PD and rst_n at the levels the row's choice saw. In power-down the mode
    // pins are taken and the next row is chosen. CORE rises one edge before SAMPLE and SAMPLE falls
    // one edge before CORE, so a power-down shorter than two edges can start a row with the core
    // running and SAMPLE low, which then counts as a hold row. Whether the row samples is settled
    // on its first edge.
    function automatic model_t clocked(input model_t m, input bit pd_seen, input bit rst_seen);
        bit refresh;

        if (m.valid && rst_seen) begin
            m.age++;
            if (m.age >= age_limit)
                m.valid = 1'b0;
        end

        if (pd_seen && rst_seen) begin
            if (retain != m.retain)
                m.valid = 1'b0;
            m.retain = retain;
            refresh = !m.retain || !m.valid || m.held >= refresh_rows;
            if (refresh) begin
                m.valid = 1'b0;
                if (m.core)
                    m.sample = 1'b1;
                else
                    m.core = 1'b1;
            end else if (m.sample) begin
                m.sample = 1'b0;
            end else begin
                m.core = 1'b0;
            end
        end

        if (m.awake) begin
            if (m.edges < FAR_EDGES)
                m.edges++;
            if (m.edges == 1)
                m.windowed = m.retain && m.sample;
            if (m.retain && !m.windowed && m.edges == SYNC_EDGES && m.held < MOST_ROWS)
                m.held++;
            if (m.windowed && m.edges == SYNC_EDGES + window_edges) begin
                m.sample = 1'b0;
                m.valid = 1'b1;
                m.held = 0;
                m.age = 0;
            end
        end
        return m;
    endfunction

    function automatic model_t level_change(input model_t m, input bit pd_old, input bit rst_old,
                                            input bit pd_new, input bit rst_new);
        if (rst_old && !rst_new)
            return after_reset();
        if (!(pd_old || !rst_old) && (pd_new || !rst_new))
            return stopped(m);
        if ((pd_old || !rst_old) && !(pd_new || !rst_new))
            return released(m);
        return m;
    endfunction

    // boost, core, sample, ready
    function automatic bit [3:0] predicted(input model_t m);
        int  last;
        bit  want_boost;
        bit  want_ready;

        last = m.wake;
        if (m.windowed && window_edges > last)
            last = window_edges;
        want_boost = !m.awake || m.edges < SYNC_EDGES + m.wake;
        want_ready = m.awake && m.edges >= SYNC_EDGES + last + SETTLE_EDGES;
        return {want_boost, m.core, m.sample, want_ready};
    endfunction

    // LEGAL STATES
    // An edge on the same instant as a change of PD or rst_n may see either level, and the row's
    // choice and the wake count may each see a different one. Every state that one of these gives
    // is kept until a compare rules it out.
    bit [MODEL_BITS-1:0] models[$];
    bit [MODEL_BITS-1:0] step_start[$];
    bit [MODEL_BITS-1:0] step_models[$];
    realtime step_at = -1.0;
    bit      step_edge = 1'b0;
    bit      pd_before;
    bit      rst_before;
    bit      pd_applied = 1'b1;
    bit      rst_applied = 1'b0;

    initial models.push_back(after_reset());

    task automatic keep(input model_t m);
        foreach (step_models[i])
            if (step_models[i] == m)
                return;
        step_models.push_back(m);
    endtask

    task automatic step(input bit is_edge);
        model_t m;
        model_t a;
        bit     moved;

        // a lone edge or change, the usual case
        if ($realtime != step_at) begin
            step_at = $realtime;
            step_start = models;
            step_edge = is_edge;
            pd_before = pd_applied;
            rst_before = rst_applied;
            if (is_edge) begin
                foreach (models[i])
                    models[i] = clocked(models[i], pd_before, rst_before);
            end
            if (pd !== pd_before || rst_n !== rst_before) begin
                foreach (models[i])
                    models[i] = level_change(models[i], pd_before, rst_before, pd, rst_n);
            end
            if (!(is_edge && (pd !== pd_before || rst_n !== rst_before))) begin
                pd_applied = pd;
                rst_applied = rst_n;
                return;
            end
        end

        if (is_edge)
            step_edge = 1'b1;
        moved = pd !== pd_before || rst_n !== rst_before;
        if (step_edge && moved && checking)
            ties++;

        step_models.delete();
        foreach (step_start[i]) begin
            m = step_start[i];
            if (!step_edge) begin
                keep(level_change(m, pd_before, rst_before, pd, rst_n));
            end else begin
                // choice before or after the change, count before or after the change
                for (int order = 0; order < (moved ? 4 : 1); order++) begin
                    a = m;
                    if (order[1])
                        a = level_change(a, pd_before, rst_before, pd, rst_n);
                    if (order[0])
                        a = clocked(a, pd, rst_n);
                    else
                        a = clocked(a, pd_before, rst_before);
                    if (!order[1])
                        a = level_change(a, pd_before, rst_before, pd, rst_n);
                    keep(a);
                end
            end
        end
        models = step_models;
        pd_applied = pd;
        rst_applied = rst_n;
    endtask

    always @(posedge clk)
        step(1'b1);

    always @(pd or rst_n)
        step(1'b0);

    function automatic bit ready_due();
        model_t   m;
        bit [3:0] want;
        foreach (models[i]) begin
            m = models[i];
            want = predicted(m);
            if (m.awake && !want[0])
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // INPUT RULES
    // wake_cycles may change while asleep or once READY is due, and the mode pins at any time
    // except the two cycles before PD falls. The release checks both windows.
    realtime wake_changed_at = -1.0e9;
    realtime mode_changed_at = -1.0e9;
    realtime released_at = 0.0;
    realtime stopped_at = 0.0;
    realtime reset_at = -1.0;

    always @(wake_cycles) begin
        wake_changed_at = $realtime;
        if (checking && !ready_due())
            fail($sformatf("wake_cycles changed to %0d before READY", wake_cycles));
    end

    always @(retain or refresh_rows) begin
        mode_changed_at = $realtime;
        if (checking && on_edge($realtime))
            fail("retain or refresh_rows changed on a clock edge");
    end

    always @(negedge asleep) begin
        released_at = $realtime;
        if (checking && $realtime - wake_changed_at < SYNC_EDGES * PERIOD)
            fail("wake_cycles changed less than two cycles before release");
    end

    always @(negedge pd)
        if (checking && rst_n && $realtime - mode_changed_at < SYNC_EDGES * PERIOD)
            fail("retain or refresh_rows changed less than two cycles before PD fell");

    always @(posedge asleep)
        stopped_at = $realtime;

    always @(negedge rst_n)
        reset_at = $realtime;

    // CYCLE COMPARE
    always @(posedge clk) begin
        #(CHECK_DELAY);
        if (checking)
            compare_cycle();
    end

    task automatic compare_cycle();
        logic [3:0] seen;
        string      wanted;

        cycles++;
        seen = {boost, core, sample, ready};
        step_models.delete();
        foreach (models[i])
            if (seen === predicted(models[i]))
                step_models.push_back(models[i]);
        if (step_models.size() > 0) begin
            models = step_models;
            return;
        end

        wanted = "";
        foreach (models[i]) begin
            if (i > 0)
                wanted = {wanted, " or "};
            wanted = {wanted, $sformatf("%b", predicted(models[i]))};
        end
        fail($sformatf("boost core sample ready expected %s, seen %b", wanted, seen));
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

    always @(negedge rst_n) begin
        #0.001;
        if (checking) begin
            async_checks++;
            if (core !== 1'b1 || sample !== 1'b1)
                fail($sformatf("1 ps after reset expected core=1 sample=1, seen core=%b sample=%b",
                               core, sample));
        end
    end

    // OUTPUT MOVES
    // Every output moves on a clock edge, apart from BOOST and READY at power-down and CORE and
    // SAMPLE at reset. Inside a row CORE and SAMPLE hold, apart from SAMPLE's fall at the window's close.
    logic    last_core = 1'b1;
    logic    last_sample = 1'b1;
    realtime moved_at;

    always @(boost or core or sample or ready) begin
        moved_at = $realtime;
        #0.001;
        if (checking)
            check_move(moved_at);
        last_core = core;
        last_sample = sample;
    end

    task automatic check_move(input realtime at);
        bit in_row;
        bit row_pins;

        moves++;
        row_pins = core !== last_core || sample !== last_sample;
        in_row = released_at < at && !(released_at < stopped_at && stopped_at <= at);
        if (core === 1'b0 && sample === 1'b1)
            fail("SAMPLE high with the core parked");
        if (!on_edge(at) && stopped_at != at && reset_at != at)
            fail($sformatf("an output moved %0.3f ns off a clock edge", at));
        if (row_pins && !on_edge(at) && reset_at != at)
            fail("CORE or SAMPLE moved between clock edges");
        if (row_pins && in_row && !(core === last_core && last_sample === 1'b1 && sample === 1'b0))
            fail($sformatf("CORE SAMPLE went from %b%b to %b%b inside a row",
                           last_core, last_sample, core, sample));
    endtask

    // WINDOW CLOSE
    realtime closed_at = -1.0;

    always @(negedge sample)
        if (!asleep)
            closed_at = $realtime;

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

    function automatic int row_edges(input int wake);
        int last;
        last = wake;
        if (retain && window_edges > last)
            last = window_edges;
        return SYNC_EDGES + last + SETTLE_EDGES + 3;
    endfunction

    task automatic wake_and_hold(input int wake);
        run_edges(row_edges(wake));
    endtask

    // Mode pins for the next release. A flip holds retain inverted over one edge of the power-down,
    // which clears the hold and forces a refresh row.
    bit       next_retain = 1'b0;
    bit [5:0] next_rows = 6'd0;
    bit       flip_retain = 1'b0;
    bit       flip_rows = 1'b0;

    // Sleep a few cycles, load the inputs while asleep and release at the given offset.
    task automatic sleep_then_release(input int wake, input realtime sleep_offset,
                                      input realtime release_offset, input bit by_reset);
        at_edge(sleep_offset);
        if (by_reset)
            rst_n = 1'b0;
        else
            pd = 1'b1;
        at_edge(20.0);
        wake_cycles = ~wake;
        if (flip_retain)
            retain = ~next_retain;
        if (flip_rows)
            refresh_rows = ~next_rows;
        at_edge(30.0);
        wake_cycles = wake;
        retain = next_retain;
        refresh_rows = next_rows;
        run_edges(3);
        at_edge(release_offset);
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
    endtask

    task automatic pulse(input bit by_reset, input realtime width);
        if (by_reset)
            rst_n = 1'b0;
        else
            pd = 1'b1;
        #(width);
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
    endtask

    // Raise PD (or pull rst_n low) after some edges of the count, then release again.
    task automatic abort_case(input int wake, input int after_edges, input realtime delay,
                              input realtime width, input bit by_reset);
        label = $sformatf("abort wake=%0d by %s after %0d edges +%0.3f ns for %0.3f ns",
                          wake, by_reset ? "rst_n" : "pd", after_edges, delay, width);
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        run_edges(after_edges);
        #(delay);
        pulse(by_reset, width);
        wake_and_hold(wake);
    endtask

    // Cut a retention row short. The row is a refresh row forced by a flip of retain (kind 0), a hold
    // row after a completed refresh (kind 1), or a refresh row reached by the row count in which
    // refresh_rows is raised at once (kind 2). A window cut by PD must leave the next row a refresh row.
    task automatic retention_abort(input int wake, input int kind, input int after_edges,
                                   input realtime delay, input realtime width, input bit by_reset);
        bit window_open;

        label = $sformatf("retention row kind %0d abort wake=%0d by %s after %0d edges +%0.3f ns for %0.3f ns",
                          kind, wake, by_reset ? "rst_n" : "pd", after_edges, delay, width);
        next_retain = 1'b1;
        next_rows = kind == 2 ? 6'd1 : 6'd2;
        flip_retain = 1'b1;
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        repeat (kind) begin
            wake_and_hold(wake);
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
        end
        if (kind == 2) begin
            #(1.0);
            refresh_rows = MOST_ROWS;
        end
        run_edges(after_edges);
        #(delay);
        window_open = kind != 1 && sample === 1'b1;
        pulse(by_reset, width);
        if (window_open && !by_reset) begin
            aborts++;
            if (core !== 1'b1 || sample !== 1'b1)
                fail($sformatf("after a cut window expected a refresh row, seen core=%b sample=%b",
                               core, sample));
        end
        wake_and_hold(wake);
    endtask

    // Run 2 (refresh_rows + 1) + 1 rows from a forced refresh and check each row's kind at release.
    task automatic refresh_pattern(input int rows);
        int wake;
        bit want;

        next_retain = 1'b1;
        next_rows = rows;
        for (int row = 0; row <= 2 * (rows + 1); row++) begin
            wake = $urandom_range(63);
            label = $sformatf("refresh_rows=%0d row %0d wake=%0d", rows, row, wake);
            flip_retain = row == 0;
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
            flip_retain = 1'b0;
            want = row % (rows + 1) == 0;
            pattern_rows++;
            if (core !== want || sample !== want)
                fail($sformatf("expected core=sample=%b, seen core=%b sample=%b", want, core, sample));
            wake_and_hold(wake);
        end
    endtask

    // A completed refresh with refresh_rows at its maximum, so only the age can force the next one.
    task automatic fresh_hold(input int wake);
        next_retain = 1'b1;
        next_rows = MOST_ROWS;
        flip_retain = 1'b1;
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        wake_and_hold(wake);
    endtask

    // Check a row's kind at release against the age limit. A release within one cycle after the
    // expiry edge may start with the core running and SAMPLE low, which the model checks alone.
    task automatic age_kind(input realtime expiry_at);
        if ($realtime < expiry_at) begin
            age_checks++;
            if (core !== 1'b0 || sample !== 1'b0)
                fail($sformatf("hold row expected %0.3f ns before expiry, seen core=%b sample=%b",
                               expiry_at - $realtime, core, sample));
        end else if ($realtime > expiry_at + PERIOD) begin
            age_checks++;
            if (core !== 1'b1 || sample !== 1'b1)
                fail($sformatf("refresh row expected %0.3f ns after expiry, seen core=%b sample=%b",
                               $realtime - expiry_at, core, sample));
        end
    endtask

    // Hold through one long power-down and release near the edge that ends the hold's age.
    task automatic age_in_power_down(input int late_edges, input realtime offset);
        realtime expiry_at;
        bit      refreshed;

        label = $sformatf("age in power-down, release %0d edges %0.3f ns from expiry", late_edges, offset);
        fresh_hold(4);
        expiry_at = closed_at + age_limit * PERIOD;
        at_edge(11.0);
        pd = 1'b1;
        #(expiry_at + late_edges * PERIOD + offset - $realtime);
        pd = 1'b0;
        age_kind(expiry_at);
        refreshed = sample;
        wake_and_hold(4);

        // The row after a hold row refreshes, and the row after a refresh holds.
        sleep_then_release(4, 11.0, 17.0, 1'b0);
        age_checks++;
        if (core !== !refreshed || sample !== !refreshed)
            fail($sformatf("expected core=sample=%b after %s row, seen core=%b sample=%b", !refreshed,
                           refreshed ? "a refresh" : "a hold", core, sample));
        wake_and_hold(4);
    endtask

    // Long hold rows until the age forces a refresh, then two more rows.
    task automatic age_in_rows(input int wake);
        realtime expiry_at;
        int      after;

        label = $sformatf("age over hold rows wake=%0d", wake);
        fresh_hold(wake);
        expiry_at = closed_at + age_limit * PERIOD;
        after = 0;
        while (after < 3) begin
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
            if ($realtime > expiry_at + PERIOD)
                after++;
            if (after <= 1)
                age_kind(expiry_at);
            run_edges($urandom_range(700, 400));
        end
    endtask

    // Move retain and refresh_rows inside a row, off the clock edges, and leave them at a new value
    // or at the old one, which takes effect in the next power-down.
    task automatic mode_toggles(input int wake, input bit keep_new);
        int count;

        label = $sformatf("mode pins inside a row wake=%0d, %s", wake, keep_new ? "kept" : "restored");
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        count = $urandom_range(6, 1);
        repeat (count) begin
            run_edges($urandom_range(row_edges(wake) / count));
            #(3.0 + $urandom_range(40));
            retain = $urandom_range(1);
            refresh_rows = $urandom_range(63);
            toggles++;
        end
        if (keep_new) begin
            next_retain = retain;
            next_rows = refresh_rows;
        end else begin
            retain = next_retain;
            refresh_rows = next_rows;
        end
        run_edges(row_edges(wake));
    endtask

    // STIMULUS
    realtime release_offsets[6] = '{-0.3, -0.002, 0.0, 0.002, 0.3, 17.0};
    realtime abort_delays[5] = '{0.002, 0.3, 20.0, 49.7, 49.998};
    realtime abort_widths[2] = '{3.0, 107.0};
    realtime age_offsets[3] = '{-0.002, 0.0, 0.002};
    int      abort_wakes[7] = '{0, 1, 2, 7, 31, 32, 63};
    int      retention_wakes[4];

    initial begin
        int wake;
        int after_edges;
        int pulse_kind;
        realtime offset;

        run_edges(3);
        at_edge(20.0);
        rst_n = 1'b1;
        run_edges(2);
        checking = 1'b1;

        // PLAIN MODE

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
                        for (pulse_kind = 0; pulse_kind < 2; pulse_kind++)
                            abort_case(wake, after_edges, abort_delays[d], abort_widths[p], pulse_kind[0]);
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
                pulse(1'b0, width_ps / 1000.0);
            end
            wake_and_hold(wake);
        end

        // RETENTION MODE
        retention_wakes[0] = 0;
        retention_wakes[1] = window_edges > 1 ? window_edges - 1 : 1;
        retention_wakes[2] = window_edges < 62 ? window_edges + 1 : 62;
        retention_wakes[3] = 63;

        // Refresh every refresh_rows + 1 rows, for every value
        for (int rows = 0; rows <= MOST_ROWS; rows++)
            refresh_pattern(rows);

        // Releases near each clock edge, alternating refresh and hold rows
        next_retain = 1'b1;
        next_rows = 6'd1;
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            foreach (release_offsets[i])
                repeat (2) begin
                    offset = release_offsets[i];
                    label = $sformatf("retention sweep wake=%0d release %0.3f ns from edge", wake, offset);
                    sleep_then_release(wake, offset == 0.0 ? 11.0 : -offset, offset, 1'b0);
                    wake_and_hold(wake);
                end
        end

        // Retain flipped in power-down clears the hold, and leaving retention runs plain rows
        label = "retain flipped in power-down";
        fresh_hold(5);
        flip_retain = 1'b1;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        age_checks++;
        if (core !== 1'b1 || sample !== 1'b1)
            fail($sformatf("refresh row expected after a flip of retain, seen core=%b sample=%b", core, sample));
        wake_and_hold(5);
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        wake_and_hold(5);
        next_retain = 1'b0;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        wake_and_hold(5);
        next_retain = 1'b1;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        wake_and_hold(5);

        // Age expiry in a long power-down, released near the expiry edge
        age_in_power_down(-3, 17.0);
        for (int late = 0; late <= 1; late++)
            foreach (age_offsets[i])
                age_in_power_down(late, age_offsets[i]);
        age_in_power_down(40, 17.0);

        // Age expiry over a run of long hold rows
        age_in_rows(0);
        age_in_rows(63);

        // PD and reset inside the window and across its close, and in hold rows
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            for (after_edges = 0; after_edges <= row_edges(wake) - 1; after_edges++)
                foreach (abort_delays[d])
                    foreach (abort_widths[p])
                        for (pulse_kind = 0; pulse_kind < 2; pulse_kind++)
                            retention_abort(wake, 0, after_edges, abort_delays[d], abort_widths[p],
                                            pulse_kind[0]);
        end
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            for (after_edges = 0; after_edges <= row_edges(wake) - 1; after_edges += 3) begin
                foreach (abort_widths[p])
                    for (pulse_kind = 0; pulse_kind < 2; pulse_kind++)
                        retention_abort(wake, 1, after_edges, 20.0, abort_widths[p], pulse_kind[0]);
                retention_abort(wake, 2, after_edges, 20.0, 107.0, 1'b0);
            end
        end

        // Mode pins moved inside rows
        for (int trial = 0; trial < 60; trial++) begin
            next_retain = 1'b1;
            next_rows = $urandom_range(3);
            mode_toggles($urandom_range(63), trial % 2);
        end

        // Random retention rows
        for (int trial = 0; trial < 600; trial++) begin
            int release_ps;
            int abort_edge;
            int abort_ps;
            int width_ps;

            wake = $urandom_range(63);
            next_retain = $urandom_range(7) != 0;
            next_rows = $urandom_range(3) == 0 ? $urandom_range(63) : $urandom_range(3);
            flip_retain = $urandom_range(9) == 0;
            flip_rows = $urandom_range(5) == 0;
            do
                release_ps = $urandom_range(49999, 1);
            while (release_ps == 1000);
            label = $sformatf("random retention %0d wake=%0d rows=%0d release %0d ps after edge",
                              trial, wake, next_rows, release_ps);
            sleep_then_release(wake, 5.0 + $urandom_range(40), release_ps / 1000.0, $urandom_range(15) == 0);
            flip_retain = 1'b0;
            flip_rows = 1'b0;
            abort_edge = $urandom_range(row_edges(wake) + 3);
            if ($urandom_range(2) == 0 && abort_edge > 0) begin
                do begin
                    abort_ps = $urandom_range(48000, 2);
                    width_ps = $urandom_range(160000, 1500);
                end while (abort_ps == 1000 || (abort_ps + width_ps) % 50000 == 0
                           || (abort_ps + width_ps) % 50000 == 1000);
                run_edges(abort_edge);
                #(abort_ps / 1000.0);
                pulse($urandom_range(7) == 0, width_ps / 1000.0);
            end
            wake_and_hold(wake);
        end

        checking = 1'b0;
        run_edges(2);
        report("moves", moves);
        report("ties", ties);
        report("rows", pattern_rows);
        report("ages", age_checks);
        report("aborts", aborts);
        report("toggles", toggles);
        report("async", async_checks);
        report("cycles", cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A tally of 0 means that its checks found nothing to check.
    task automatic report(input string name, input int count);
        $display("%s = %0d", name, count);
        if (count == 0) begin
            failures++;
            $display("FAIL %s checked nothing", name);
        end
    endtask

endmodule
