`timescale 1ns / 1ps

module roval_seq_tb;

    localparam realtime PERIOD = 50.0;
    localparam realtime CHECK_DELAY = 1.0;  // compare 1 ns after each rising edge
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = 8;
    localparam int FAR_EDGES = 1000;
    localparam int MOST_ROWS = 63;

    logic       clock_free = 1'b0;
    bit         clock_on = 1'b1;   // cleared to stop the clock in power-down
    wire        clk = clock_free & clock_on;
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

    always #(PERIOD / 2) clock_free = ~clock_free;

    // ROW TIMING AND AGE LIMIT
    // Each is read from the RTL, so the bench follows a change of any of them. Edges count from
    // the release, and edge 2 is the one where the synchroniser lets go.
    int start_edges;
    int sample_edges;
    int cold_edges;
    int cold_ready;       // least READY edge of a cold row
    int age_limit;
    int warm_open_edge;   // SAMPLE rises in a warm row
    int warm_close_edge;  // SAMPLE falls in a warm row
    int cold_close_edge;  // SAMPLE falls in a cold row

    initial begin
        start_edges = dut.START_CYCLES;
        sample_edges = dut.SAMPLE_CYCLES;
        cold_edges = dut.COLD_CYCLES;
        cold_ready = dut.COLD_READY_EDGES;
        age_limit = dut.AGE_LIMIT;
        warm_open_edge = SYNC_EDGES + start_edges;
        warm_close_edge = SYNC_EDGES + start_edges + sample_edges;
        cold_close_edge = SYNC_EDGES + cold_edges + sample_edges;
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
    int    warm_rows = 0;     // warm refresh rows checked at release
    int    cold_rows = 0;     // cold rows checked at release
    int    age_checks = 0;    // rows checked against the age limit
    int    aborts = 0;        // rows checked after a retention row was cut short
    int    start_cuts = 0;    // warm rows cut in the start window
    int    sample_cuts = 0;   // warm rows cut in the sample window
    int    cold_cuts = 0;     // cold rows cut in their window
    int    short_ready = 0;   // short rows long enough for READY
    int    short_warm = 0;    // short retention rows that started warm
    int    stopped_rows = 0;  // rows released after the clock stopped in power-down
    int    mode_checks = 0;   // rows checked after a change of mode
    int    toggles = 0;       // mode pins moved inside a row

    task automatic fail(input string what);
        failures++;
        if (failures <= 200)
            $display("FAIL t=%0.3f ns  %s  %s", $realtime, label, what);
    endtask

    wire asleep = pd | ~rst_n;

    // Rising edges come at PERIOD / 2 + k PERIOD, and a stopped clock keeps that phase.
    function automatic bit on_edge(input realtime at);
        longint ps;
        ps = longint'(at * 1000.0);
        return ps % longint'(PERIOD * 1000.0) == longint'(PERIOD * 500.0);
    endfunction

    // REFERENCE MODEL
    // The model counts rising edges since the last release and decodes the outputs from that count,
    // the row's kind, the hold's age in edges and the hold rows since the last completed sample. It
    // follows the rules of the row, not the RTL's counters.
    typedef struct packed {
        bit        retain;    // mode taken in power-down
        bit        valid;     // the hold holds a completed sample
        bit [6:0]  held;      // hold rows since the last completed sample
        bit [31:0] age;       // edges since the last completed sample
        bit        core;
        bit        sample;
        bit        awake;     // a row is running
        bit        warm;      // the running row is a warm refresh
        bit        cold;      // the running row is a cold row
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
        m.warm = 1'b0;
        m.cold = 1'b0;
        return m;
    endfunction

    function automatic model_t stopped(input model_t m);
        m.awake = 1'b0;
        m.edges = 0;
        return m;
    endfunction

    // One rising edge, with PD and rst_n at the levels the row's choice saw. In power-down the next
    // row is chosen, with CORE rising one edge before SAMPLE and SAMPLE falling one edge before CORE.
    // A retention row that starts with SAMPLE high clears the hold on its first edge, and a row's
    // kind is settled on edge 2 from the state that edge 1 left.
    function automatic model_t clocked(input model_t m, input bit pd_seen, input bit rst_seen);
        model_t prior;
        bit     choosing;
        bit     refresh;

        prior = m;
        choosing = pd_seen && rst_seen;

        // age
        if (m.valid && rst_seen) begin
            m.age++;
            if (m.age >= age_limit)
                m.valid = 1'b0;
        end

        // next row
        if (choosing) begin
            if (retain != m.retain)
                m.valid = 1'b0;
            m.retain = retain;
            refresh = !m.valid || m.held >= refresh_rows;
            m.core = !m.retain || refresh || prior.sample;
            m.sample = (!m.retain || !m.valid) && prior.core;
        end

        // running row, whose SAMPLE moves only on an edge that does not see PD
        if (m.awake) begin
            if (m.edges < FAR_EDGES)
                m.edges++;
            if (m.edges == 1 && prior.retain && prior.sample && !pd_seen)
                m.valid = 1'b0;
            if (m.edges == SYNC_EDGES && prior.retain) begin
                m.warm = prior.core && !prior.sample && prior.valid;
                m.cold = prior.core && !m.warm;
                if (!prior.core && m.held < MOST_ROWS)
                    m.held++;
                if (m.cold) begin
                    m.valid = 1'b0;
                    if (!choosing)
                        m.sample = 1'b1;
                end
            end
            if (m.warm && m.edges == warm_open_edge && !choosing)
                m.sample = 1'b1;
            if ((m.warm && m.edges == warm_close_edge) || (m.cold && m.edges == cold_close_edge)) begin
                if (!choosing)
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

    // READY comes 8 edges after BOOST falls, and in a cold row never before cold_ready.
    function automatic int ready_edge(input int wake, input bit cold);
        int edge_at;
        edge_at = SYNC_EDGES + wake + SETTLE_EDGES;
        if (cold && edge_at < cold_ready)
            edge_at = cold_ready;
        return edge_at;
    endfunction

    // boost, core, sample, ready
    function automatic bit [3:0] predicted(input model_t m);
        bit want_boost;
        bit want_ready;

        want_boost = !m.awake || m.edges < SYNC_EDGES + m.wake;
        want_ready = m.awake && m.edges >= ready_edge(m.wake, m.cold);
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
    // SAMPLE at reset. Inside a row CORE holds, and SAMPLE moves only while the core runs.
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
        if (row_pins && in_row && !(core === 1'b1 && last_core === 1'b1 && sample !== last_sample))
            fail($sformatf("CORE SAMPLE went from %b%b to %b%b inside a row",
                           last_core, last_sample, core, sample));
    endtask

    // WINDOW CLOSE
    realtime closed_at = -1.0;

    always @(negedge sample)
        if (!asleep)
            closed_at = $realtime;

    // EDGE COUNTS
    // Only the explicit checks use these, and only where no edge meets a change of PD or rst_n.
    int awake_edges = 0;   // edges since the last release
    int asleep_edges = 0;  // edges since the last power-down or reset

    always @(posedge clk)
        if (asleep)
            asleep_edges++;
        else
            awake_edges++;

    always @(negedge asleep)
        awake_edges = 0;

    always @(posedge asleep)
        asleep_edges = 0;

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

    // A row that runs until READY and past every window close it may have.
    function automatic int row_edges(input int wake);
        int last;
        last = ready_edge(wake, 1'b0);
        if (retain) begin
            if (last < cold_ready)
                last = cold_ready;
            if (last < cold_close_edge)
                last = cold_close_edge;
            if (last < warm_close_edge)
                last = warm_close_edge;
        end
        return last + 3;
    endfunction

    task automatic wake_and_hold(input int wake);
        run_edges(row_edges(wake));
    endtask

    task automatic expect_row(input bit want_core, input bit want_sample, input string what);
        if (core !== want_core || sample !== want_sample)
            fail($sformatf("%s expected core=%b sample=%b, seen core=%b sample=%b", what,
                           want_core, want_sample, core, sample));
    endtask

    // Mode pins for the next release. A flip holds retain inverted over one edge of the power-down,
    // which clears the hold and forces a cold row.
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

    // A completed cold row, after which the hold is valid with a fresh age and row count.
    task automatic fresh_hold(input int wake, input int rows);
        next_retain = 1'b1;
        next_rows = rows;
        flip_retain = 1'b1;
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        cold_rows++;
        expect_row(1'b1, 1'b1, "cold row after a flip of retain");
        wake_and_hold(wake);
    endtask

    // Cut a retention row short and check the next row's kind at its release. The row is a cold row
    // after a flip of retain (kind 0), a hold row (kind 1), a warm refresh (kind 2), a warm refresh
    // with refresh_rows raised by one at once (kind 3), or a cold row that starts with SAMPLE high
    // and the hold valid (kind 4). A kind 4 row cut before its first edge is never seen.
    task automatic retention_abort(input int wake, input int kind, input int after_edges,
                                   input realtime delay, input realtime width, input bit by_reset);
        int cut_at;      // edges of the row before the cut
        bit cut_sample;  // SAMPLE at the cut
        bit closed;      // the row's sample had completed
        bit spanned;     // the power-down spanned an edge

        label = $sformatf("retention row kind %0d abort wake=%0d by %s after %0d edges +%0.3f ns for %0.3f ns",
                          kind, wake, by_reset ? "rst_n" : "pd", after_edges, delay, width);
        next_retain = 1'b1;
        next_rows = kind < 2 ? 6'd2 : 6'd1;
        flip_retain = 1'b1;
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        cold_rows++;
        expect_row(1'b1, 1'b1, "cold row after a flip of retain");
        if (kind >= 1) begin
            wake_and_hold(wake);
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
        end
        if (kind >= 2) begin
            run_edges(SYNC_EDGES + 1);
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
            warm_rows++;
            expect_row(1'b1, 1'b0, "warm refresh after a hold row");
        end
        if (kind == 3) begin
            #(1.0);
            refresh_rows = next_rows + 1;
        end
        if (kind == 4) begin
            run_edges(warm_open_edge + 1);
            #(20.0);
            pulse(1'b0, 3.0);
            cold_rows++;
            expect_row(1'b1, 1'b1, "row after a power-down that spans no edge in a sample window");
        end

        run_edges(after_edges);
        #(delay);
        cut_at = awake_edges;
        cut_sample = sample;
        pulse(by_reset, width);
        spanned = asleep_edges > 0;

        if (!by_reset) begin
            aborts++;
            if (kind == 0 || kind == 4) begin
                closed = cut_at >= cold_close_edge;
                if (kind == 4 && cut_at == 0) begin
                    expect_row(1'b1, !spanned, "after a row that spanned no edge");
                end else if (!closed) begin
                    cold_cuts++;
                    expect_row(1'b1, 1'b1, "after a cut cold window");
                end else begin
                    expect_row(!spanned, 1'b0, "after a completed cold sample");
                end
            end else if (kind == 1) begin
                expect_row(1'b0, 1'b0, "after a cut hold row");
            end else if (kind == 3) begin
                if (asleep_edges >= 2)
                    expect_row(1'b0, 1'b0, "after a cut warm row with refresh_rows raised");
            end else begin
                closed = cut_at >= warm_close_edge;
                if (!closed) begin
                    if (cut_sample)
                        sample_cuts++;
                    else
                        start_cuts++;
                    expect_row(1'b1, cut_sample && !spanned, "after a cut warm row");
                end else begin
                    expect_row(!spanned, 1'b0, "after a completed warm sample");
                end
            end
        end
        wake_and_hold(wake);
    endtask

    // Run 2 (refresh_rows + 1) + 1 rows from a forced cold row and check each row's kind at release.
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
            if (row == 0)
                cold_rows++;
            else if (want)
                warm_rows++;
            expect_row(want, row == 0, "row kind");
            wake_and_hold(wake);
        end
    endtask

    // Check a row's kind at release against the age limit. A release within one cycle after the
    // expiry edge may start either way, which the model checks alone.
    task automatic age_kind(input realtime expiry_at, input int rows);
        if ($realtime < expiry_at) begin
            age_checks++;
            expect_row(rows == 0, 1'b0, $sformatf("%0.3f ns before expiry", expiry_at - $realtime));
        end else if ($realtime > expiry_at + PERIOD) begin
            age_checks++;
            expect_row(1'b1, 1'b1, $sformatf("%0.3f ns after expiry", $realtime - expiry_at));
        end
    endtask

    // Hold through one long power-down and release near the edge that ends the hold's age.
    task automatic age_in_power_down(input int rows, input int late_edges, input realtime offset);
        realtime expiry_at;
        bit      refreshed;

        label = $sformatf("age in power-down, refresh_rows=%0d, release %0d edges %0.3f ns from expiry",
                          rows, late_edges, offset);
        fresh_hold(4, rows);
        expiry_at = closed_at + age_limit * PERIOD;
        at_edge(11.0);
        pd = 1'b1;
        #(expiry_at + late_edges * PERIOD + offset - $realtime);
        pd = 1'b0;
        age_kind(expiry_at, rows);
        refreshed = core;
        wake_and_hold(4);

        // With refresh_rows at its maximum the row after a hold row is cold and the row after a
        // cold one holds. With refresh_rows = 0 every row after a completed sample is warm.
        sleep_then_release(4, 11.0, 17.0, 1'b0);
        age_checks++;
        if (rows == 0)
            expect_row(1'b1, 1'b0, "row after a completed sample");
        else
            expect_row(!refreshed, !refreshed, refreshed ? "row after a cold row" : "row after a hold row");
        wake_and_hold(4);
    endtask

    // Long hold rows until the age forces a cold row, then two more rows.
    task automatic age_in_rows(input int wake);
        realtime expiry_at;
        int      after;

        label = $sformatf("age over hold rows wake=%0d", wake);
        fresh_hold(wake, MOST_ROWS);
        expiry_at = closed_at + age_limit * PERIOD;
        after = 0;
        while (after < 3) begin
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
            if ($realtime > expiry_at + PERIOD)
                after++;
            if (after <= 1)
                age_kind(expiry_at, MOST_ROWS);
            run_edges($urandom_range(700, 400));
        end
    endtask

    // One long row, then a power-down that leaves the core running and SAMPLE low. The row is a warm
    // row that outlives the age (kind 0), a hold row that outlives it (kind 1), or a warm row that
    // ends 10 edges short of the age counted from its own close (kind 2). Once the hold has expired
    // the next row is cold and SAMPLE rises on edge 2.
    task automatic age_in_one_row(input int wake, input int kind);
        bit expired;

        label = $sformatf("age in one long row, kind %0d wake=%0d", kind, wake);
        expired = kind != 2;
        fresh_hold(wake, kind == 1 ? MOST_ROWS : 0);
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        expect_row(kind != 1, 1'b0, "row after a completed sample");
        run_edges(age_limit + warm_close_edge + (expired ? 5 : -10));
        #(20.0);
        pulse(1'b0, kind == 1 ? 50.0 : 3.0);
        age_checks++;
        expect_row(1'b1, 1'b0, "row after one long row");
        run_edges(SYNC_EDGES);
        #(CHECK_DELAY);
        age_checks++;
        if (sample !== expired)
            fail($sformatf("SAMPLE=%b after edge 2 of a row that started with SAMPLE low and the hold %s",
                           sample, expired ? "expired" : "valid"));
        wake_and_hold(wake);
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

    // Rows of low_edges clock periods with PD high for the given time between them, from a cold
    // row in retention mode. Every row long enough for READY under the cold rule must raise it.
    task automatic short_rows(input bit mode, input int rows, input int wake, input int low_edges,
                              input realtime high);
        int due;

        label = $sformatf("short rows, retain=%0d refresh_rows=%0d wake=%0d, %0d cycles low, %0.1f ns high",
                          mode, rows, wake, low_edges, high);
        next_retain = mode;
        next_rows = rows;
        flip_retain = mode;
        sleep_then_release(wake, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        due = ready_edge(wake, mode);
        for (int row = 0; row < 12; row++) begin
            if (mode && row > 0 && core === 1'b1 && sample === 1'b0)
                short_warm++;
            #(low_edges * PERIOD);
            if (awake_edges >= due) begin
                short_ready++;
                if (ready !== 1'b1)
                    fail($sformatf("row %0d of %0d edges has no READY", row, awake_edges));
            end
            pulse(1'b0, high);
        end
        wake_and_hold(wake);
    endtask

    // Stop the clock in power-down after some edges and start it again before or after the release.
    // No output may move while it is stopped, so CORE and SAMPLE at the release are those that the
    // last edge left, and in plain mode the row runs as usual.
    task automatic stopped_clock(input bit mode, input int rows, input int wake, input int pd_edges,
                                 input int blank_cycles, input bit start_after);
        bit core_left;
        bit sample_left;

        label = $sformatf("clock stopped, retain=%0d refresh_rows=%0d wake=%0d, %0d edges of PD, %0d cycles, %s",
                          mode, rows, wake, pd_edges, blank_cycles,
                          start_after ? "started after release" : "started before release");
        if (mode) begin
            fresh_hold(wake, rows);
        end else begin
            next_retain = 1'b0;
            sleep_then_release(wake, 11.0, 17.0, 1'b0);
            wake_and_hold(wake);
        end

        at_edge(11.0);
        pd = 1'b1;
        run_edges(pd_edges);
        @(negedge clock_free);
        #(1.0);
        clock_on = 1'b0;
        core_left = core;
        sample_left = sample;
        repeat (blank_cycles) @(posedge clock_free);

        if (start_after) begin
            @(posedge clock_free);
            #(17.0);
            pd = 1'b0;
            repeat (3) @(posedge clock_free);
        end
        @(negedge clock_free);
        #(1.0);
        stopped_rows++;
        expect_row(core_left, sample_left, "clock started again");
        clock_on = 1'b1;
        if (!start_after) begin
            run_edges(3);
            at_edge(17.0);
            pd = 1'b0;
        end
        wake_and_hold(wake);
    endtask

    // STIMULUS
    realtime release_offsets[6] = '{-0.3, -0.002, 0.0, 0.002, 0.3, 17.0};
    realtime abort_delays[5] = '{0.002, 0.3, 20.0, 49.7, 49.998};
    realtime abort_widths[2] = '{3.0, 107.0};
    realtime age_offsets[3] = '{-0.002, 0.0, 0.002};
    realtime short_highs[3] = '{3.0, 43.0, 93.0};
    int      abort_wakes[7] = '{0, 1, 2, 7, 31, 32, 63};
    int      short_wakes[5] = '{0, 12, 24, 40, 41};
    int      short_rows_of[3] = '{0, 1, 15};
    int      retention_wakes[6];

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
        // wake_cycles around the warm least value, the cold row's least READY and the warm close
        retention_wakes[0] = 0;
        retention_wakes[1] = 12;
        retention_wakes[2] = cold_ready - SYNC_EDGES - SETTLE_EDGES - 1;
        retention_wakes[3] = cold_ready - SYNC_EDGES - SETTLE_EDGES + 1;
        retention_wakes[4] = warm_close_edge - SYNC_EDGES - SETTLE_EDGES;
        retention_wakes[5] = 63;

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

        // A flip of retain in power-down clears the hold, leaving retention runs plain rows, and
        // entering it again starts with a cold row
        label = "retain flipped in power-down";
        fresh_hold(5, MOST_ROWS);
        flip_retain = 1'b1;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        flip_retain = 1'b0;
        mode_checks++;
        expect_row(1'b1, 1'b1, "cold row after a flip of retain");
        wake_and_hold(5);
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        mode_checks++;
        expect_row(1'b0, 1'b0, "hold row after a completed cold row");
        wake_and_hold(5);
        next_retain = 1'b0;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        mode_checks++;
        expect_row(1'b1, 1'b1, "plain row after leaving retention");
        wake_and_hold(5);
        next_retain = 1'b1;
        sleep_then_release(5, 11.0, 17.0, 1'b0);
        mode_checks++;
        expect_row(1'b1, 1'b1, "cold row after entering retention");
        wake_and_hold(5);

        // Age expiry in a long power-down, released near the expiry edge and near edges 1 and 2 of
        // the row, with hold rows and with warm rows pending
        for (int pass = 0; pass < 2; pass++) begin
            int rows;

            rows = pass == 0 ? MOST_ROWS : 0;
            age_in_power_down(rows, -3, 17.0);
            for (int late = -2; late <= 1; late++)
                foreach (age_offsets[i])
                    age_in_power_down(rows, late, age_offsets[i]);
            age_in_power_down(rows, 40, 17.0);
        end

        // Age expiry over a run of long hold rows, and inside one long row
        age_in_rows(0);
        age_in_rows(63);
        for (int kind = 0; kind <= 2; kind++) begin
            age_in_one_row(0, kind);
            age_in_one_row(40, kind);
        end

        // PD and reset at each edge of a cold row and of a warm row, and in hold rows
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            for (int kind = 0; kind <= 2; kind += 2)
                for (after_edges = 0; after_edges <= row_edges(wake) - 1; after_edges++)
                    foreach (abort_delays[d])
                        foreach (abort_widths[p])
                            for (pulse_kind = 0; pulse_kind < 2; pulse_kind++)
                                retention_abort(wake, kind, after_edges, abort_delays[d], abort_widths[p],
                                                pulse_kind[0]);
        end
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            for (after_edges = 0; after_edges <= cold_close_edge + 2; after_edges++)
                foreach (abort_delays[d])
                    foreach (abort_widths[p])
                        retention_abort(wake, 4, after_edges, abort_delays[d], abort_widths[p], 1'b0);
        end
        foreach (retention_wakes[w]) begin
            wake = retention_wakes[w];
            for (after_edges = 0; after_edges <= row_edges(wake) - 1; after_edges += 3) begin
                foreach (abort_widths[p])
                    for (pulse_kind = 0; pulse_kind < 2; pulse_kind++)
                        retention_abort(wake, 1, after_edges, 20.0, abort_widths[p], pulse_kind[0]);
                retention_abort(wake, 3, after_edges, 20.0, 107.0, 1'b0);
            end
        end

        // Rows 2.5 us and 3 us long with a short power-down, in both modes
        foreach (short_wakes[w])
            foreach (short_highs[h])
                for (int low_edges = 50; low_edges <= 60; low_edges += 10) begin
                    short_rows(1'b0, 0, short_wakes[w], low_edges, short_highs[h]);
                    foreach (short_rows_of[r])
                        short_rows(1'b1, short_rows_of[r], short_wakes[w], low_edges, short_highs[h]);
                end

        // Clock stopped in power-down, for 30 us and for 2 ms, past the hold's age
        for (int mode = 0; mode < 2; mode++)
            for (int pd_edges = 0; pd_edges <= 3; pd_edges++)
                for (int start_after = 0; start_after < 2; start_after++) begin
                    stopped_clock(mode[0], 0, 12, pd_edges, 600, start_after[0]);
                    stopped_clock(mode[0], 2, 30, pd_edges, 2 * age_limit, start_after[0]);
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
        report("warm", warm_rows);
        report("cold", cold_rows);
        report("ages", age_checks);
        report("aborts", aborts);
        report("start_cuts", start_cuts);
        report("sample_cuts", sample_cuts);
        report("cold_cuts", cold_cuts);
        report("short_ready", short_ready);
        report("short_warm", short_warm);
        report("stopped", stopped_rows);
        report("modes", mode_checks);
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
