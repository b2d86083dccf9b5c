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
    wire  [KINDS-1:0] boost;
    wire  [KINDS-1:0] ready;

    always #(PERIOD / 2) clk = ~clk;

    // COPIES UNDER TEST
    roval_seq rst_only (.clk(clk), .rst_n(rst_n[0]), .pd(pd[0]), .wake_cycles(wake_cycles[0]),
                        .boost(boost[0]), .ready(ready[0]));
    roval_seq pd_only (.clk(clk), .rst_n(rst_n[1]), .pd(pd[1]), .wake_cycles(wake_cycles[1]),
                       .boost(boost[1]), .ready(ready[1]));
    roval_seq no_clock (.clk(clk_stopped), .rst_n(rst_n[2]), .pd(pd[2]), .wake_cycles(wake_cycles[2]),
                        .boost(boost[2]), .ready(ready[2]));
    roval_seq short_pulse (.clk(clk), .rst_n(rst_n[3]), .pd(pd[3]), .wake_cycles(wake_cycles[3]),
                           .boost(boost[3]), .ready(ready[3]));

    string names[KINDS] = '{"rst_n alone", "pd alone", "both, clock stopped", "2 ns rst_n pulse"};

    // SAMPLING
    bit [KINDS-1:0] armed = '0;
    int samples = 0;
    int unknowns = 0;

    task automatic sample(input int kind);
        samples += 2;
        if ($isunknown(boost[kind])) begin
            unknowns++;
            $display("UNKNOWN t=%0.3f ns  %s  boost=%b", $realtime, names[kind], boost[kind]);
        end
        if ($isunknown(ready[kind])) begin
            unknowns++;
            $display("UNKNOWN t=%0.3f ns  %s  ready=%b", $realtime, names[kind], ready[kind]);
        end
    endtask

    task automatic arm(input int kind);
        armed[kind] = 1'b1;
        #0.001;
        sample(kind);
    endtask

    always @(posedge clk) begin
        #1.0;
        for (int kind = 0; kind < KINDS; kind++)
            if (armed[kind])
                sample(kind);
    end

    // RST_N ALONE
    initial begin
        repeat (3) @(posedge clk);
        #7.0;
        pd[0] = 1'b0;
        rst_n[0] = 1'b0;
        arm(0);
        wake_cycles[0] = 6'd0;
        repeat (4) @(posedge clk);
        #13.0;
        rst_n[0] = 1'b1;
    end

    // PD ALONE
    // rst_n stays unknown while PD is high, because PD must reset the state by itself.
    initial begin
        repeat (2) @(posedge clk);
        #31.0;
        pd[1] = 1'b1;
        arm(1);
        wake_cycles[1] = 6'd63;
        repeat (3) @(posedge clk);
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
        arm(2);
        wake_cycles[2] = 6'd21;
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
        repeat (5) @(posedge clk);
        #20.0;
        rst_n[3] = 1'b0;
        arm(3);
        #2.0;
        rst_n[3] = 1'b1;
    end

    // FINISH
    initial begin
        repeat (RUN_EDGES + 10) @(posedge clk);
        for (int kind = 0; kind < KINDS; kind++)
            if (!armed[kind]) begin
                unknowns++;
                $display("UNKNOWN %s was never reset", names[kind]);
            end
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
