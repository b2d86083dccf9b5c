`timescale 1ns / 1ps

module roval_seq_reset_tb;

    localparam realtime PERIOD = 50.0;
    localparam int KINDS = 4;
    localparam int RUN_EDGES = 300;

    // Every flop of the four copies powers up unknown, and so do their inputs until the
    // stimulus drives them.
    logic             clk = 1'b0;
    logic             clk_stopped = 1'b0;  // held low through reset for copy 2
    logic [KINDS-1:0] rst_n;
    logic [KINDS-1:0] pd;
    logic [5:0]       wake_cycles [KINDS];
    logic [KINDS-1:0] retain;
    logic [5:0]       refresh_rows [KINDS];
    wire  [KINDS-1:0] boost;
    wire  [KINDS-1:0] core;
    wire  [KINDS-1:0] sample;
    wire  [KINDS-1:0] ready;

    always #(PERIOD / 2) clk = ~clk;

    // COPIES UNDER TEST
    roval_seq rst_only (.clk(clk), .rst_n(rst_n[0]), .pd(pd[0]), .wake_cycles(wake_cycles[0]),
                        .retain(retain[0]), .refresh_rows(refresh_rows[0]),
                        .boost(boost[0]), .core(core[0]), .sample(sample[0]), .ready(ready[0]));
    roval_seq pd_only (.clk(clk), .rst_n(rst_n[1]), .pd(pd[1]), .wake_cycles(wake_cycles[1]),
                       .retain(retain[1]), .refresh_rows(refresh_rows[1]),
                       .boost(boost[1]), .core(core[1]), .sample(sample[1]), .ready(ready[1]));
    roval_seq no_clock (.clk(clk_stopped), .rst_n(rst_n[2]), .pd(pd[2]), .wake_cycles(wake_cycles[2]),
                        .retain(retain[2]), .refresh_rows(refresh_rows[2]),
                        .boost(boost[2]), .core(core[2]), .sample(sample[2]), .ready(ready[2]));
    roval_seq short_pulse (.clk(clk), .rst_n(rst_n[3]), .pd(pd[3]), .wake_cycles(wake_cycles[3]),
                           .retain(retain[3]), .refresh_rows(refresh_rows[3]),
                           .boost(boost[3]), .core(core[3]), .sample(sample[3]), .ready(ready[3]));

    string names[KINDS] = '{"rst_n alone", "pd alone", "both, clock stopped", "2 ns rst_n pulse"};

    // SAMPLING
    // CORE and SAMPLE are cleared by rst_n alone, because a power-down must keep the hold's state.
    // In the copy that is never reset they are checked from the second edge of a plain-mode
    // power-down, which sets both.
    bit [KINDS-1:0] armed = '0;      // boost and ready
    bit [KINDS-1:0] row_armed = '0;  // core and sample
    int samples = 0;
    int unknowns = 0;

    task automatic check_pin(input int kind, input string name, input logic value);
        samples++;
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN t=%0.3f ns  %s  %s=%b", $realtime, names[kind], name, value);
        end
    endtask

    task automatic check_copy(input int kind);
        if (armed[kind]) begin
            check_pin(kind, "boost", boost[kind]);
            check_pin(kind, "ready", ready[kind]);
        end
        if (row_armed[kind]) begin
            check_pin(kind, "core", core[kind]);
            check_pin(kind, "sample", sample[kind]);
        end
    endtask

    task automatic arm(input int kind, input bit row_pins);
        armed[kind] = 1'b1;
        row_armed[kind] = row_pins;
        #0.001;
        check_copy(kind);
    endtask

    always @(posedge clk) begin
        #1.0;
        for (int kind = 0; kind < KINDS; kind++)
            check_copy(kind);
    end

    // RST_N ALONE
    initial begin
        repeat (3) @(posedge clk);
        #7.0;
        pd[0] = 1'b0;
        rst_n[0] = 1'b0;
        arm(0, 1'b1);
        wake_cycles[0] = 6'd0;
        retain[0] = 1'b1;
        refresh_rows[0] = 6'd1;
        repeat (4) @(posedge clk);
        #13.0;
        rst_n[0] = 1'b1;

        // a cold, a hold and a warm row after the plain one
        repeat (3) begin
            repeat (20) @(posedge clk);
            #9.0;
            pd[0] = 1'b1;
            repeat (4) @(posedge clk);
            #9.0;
            pd[0] = 1'b0;
            repeat (60) @(posedge clk);
        end
    end

    // PD ALONE
    // rst_n stays unknown while PD is high, because PD must reset the wake state by itself.
    initial begin
        repeat (2) @(posedge clk);
        #31.0;
        pd[1] = 1'b1;
        arm(1, 1'b0);
        wake_cycles[1] = 6'd63;
        retain[1] = 1'b0;
        refresh_rows[1] = 6'd0;
        repeat (2) @(posedge clk);
        row_armed[1] = 1'b1;
        @(posedge clk);
        rst_n[1] = 1'b1;
        repeat (3) @(posedge clk);
        #0.3;
        pd[1] = 1'b0;
    end

    // BOTH, CLOCK STOPPED
    initial begin
        #40.0;
        rst_n[2] = 1'b0;
        pd[2] = 1'b1;
        arm(2, 1'b1);
        wake_cycles[2] = 6'd21;
        retain[2] = 1'b1;
        refresh_rows[2] = 6'd0;
        #200.0;
        rst_n[2] = 1'b1;
        #100.0;
        pd[2] = 1'b0;
        @(posedge clk);
        forever #(PERIOD / 2) clk_stopped = ~clk_stopped;
    end

    // SHORT RST_N PULSE
    initial begin
        pd[3] = 1'b0;
        wake_cycles[3] = 6'd40;
        retain[3] = 1'b1;
        refresh_rows[3] = 6'd63;
        repeat (5) @(posedge clk);
        #20.0;
        rst_n[3] = 1'b0;
        arm(3, 1'b1);
        #2.0;
        rst_n[3] = 1'b1;
    end

    // FINISH
    initial begin
        repeat (RUN_EDGES + 10) @(posedge clk);
        for (int kind = 0; kind < KINDS; kind++)
            if (!armed[kind] || !row_armed[kind]) begin
                unknowns++;
                $display("UNKNOWN %s was never reset", names[kind]);
            end
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
