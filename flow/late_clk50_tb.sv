// CLK50 window case of the routed sequencer, run with the flow's delays.
`timescale 1ns / 1ps

module late_clk50_tb;

    logic CLK400 = 1'b1;
    logic CLK50 = 1'b0;
    logic RST_N = 1'b0;
    logic CE = 1'b0;
    logic WE = 1'b0;
    wire  PRE_B, WLEN, SAE, WEN;

    sequencer dut (.*);

    always #1.25 CLK400 = ~CLK400;

    // DELAYS AND LAG
    string sdf_file;
    real lag = 0.0;  // ns from the CLK400 rise to the CLK50 rise
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "late_clk50_tb needs +sdf=FILE");
        if (!$value$plusargs("lag=%f", lag))
            $fatal(1, "late_clk50_tb needs +lag=NS");
        $sdf_annotate(sdf_file, dut);
    end

    // EXPECTED ACCESS
    `include "phase_table.svh"
    access_t expected = NONE;
    realtime cycle_start = -100.0;
    string case_name = "reset";

    int errors = 0;
    int checks = 0;
    int deselect_edges = 0;
    bit counting = 1'b0;
    bit deselected = 1'b0;
    logic [3:0] last_want = 4'b0000;
    int expected_changes [4] = '{0, 0, 0, 0};
    int seen_changes [4] = '{0, 0, 0, 0};

    // CHECK EVERY PHASE
    // Outputs are read 2.0 ns after each CLK400 rise, because the slow delays take most of a
    // phase. Phases count from the CLK400 rise that the CLK50 edge lags. The expected levels
    // also give the number of output edges the run should have.
    always @(posedge CLK400) begin
        int phase;
        logic [3:0] want;
        #2.0;
        phase = $rtoi(($realtime - 2.0 - cycle_start) / 2.5 + 0.5);
        want = (phase >= 0 && phase < 8) ? table_row(expected, phase) : 4'b0000;
        if (counting) begin
            checks++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (want[bit_index] !== last_want[bit_index]) expected_changes[bit_index]++;
            if ({PRE_B, WLEN, SAE, WEN} !== want) begin
                errors++;
                $display("ERROR at %0.3f ns in %s: phase %0d of %s, {PRE_B,WLEN,SAE,WEN} = %b, expected %b",
                         $realtime, case_name, phase, expected.name(), {PRE_B, WLEN, SAE, WEN}, want);
            end
        end
        last_want = want;
    end

    // OUTPUT EDGES
    task automatic edge_seen(input int bit_index, input string name, input logic level);
        if (!counting) return;
        seen_changes[bit_index]++;
        if (deselected) deselect_edges++;
        $display("%0.3f ns %s %s %b", $realtime, case_name, name, level);
    endtask

    always @(WEN) edge_seen(0, "WEN", WEN);
    always @(SAE) edge_seen(1, "SAE", SAE);
    always @(WLEN) edge_seen(2, "WLEN", WLEN);
    always @(PRE_B) edge_seen(3, "PRE_B", PRE_B);

    // STIMULUS
    // One CLK50 cycle from the change of CE and WE, 1.0 ns ahead of the CLK400 rise that the
    // CLK50 edge lags. They are held 10 ns past the CLK50 edge. A CE-low cycle counts as
    // deselected from its input change to the next one.
    task automatic cycle(input logic ce, input logic we, input access_t kind, input string name);
        CE = ce;
        WE = we;
        deselected = counting && !ce;
        case_name = name;
        #1.0;
        cycle_start = $realtime;
        expected = kind;
        #(lag) CLK50 = 1'b1;
        #10.0;
        CLK50 = 1'b0;
        CE = ~ce;
        WE = ~we;
        #(9.0 - lag);
    endtask

    initial begin
        int runts;

        #13.3 RST_N = 1'b1;
        #15.7;
        // The first edge after reset finds no aligned sample, so it opens no access.
        cycle(1, 1, NONE, "first edge");
        counting = 1'b1;

        cycle(1, 0, READ, "read");
        cycle(1, 1, WRITE, "write");
        cycle(0, 1, NONE, "deselect after write");
        cycle(1, 0, READ, "read");
        cycle(0, 1, NONE, "deselect after read");
        cycle(1, 1, WRITE, "write");
        cycle(1, 0, READ, "read");
        cycle(0, 0, NONE, "idle");
        #20.0;
        counting = 1'b0;

        // RESULTS
        // Every extra pair of edges on an output is one runt. Fewer edges than expected show
        // up as phase errors instead.
        runts = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (seen_changes[bit_index] > expected_changes[bit_index])
                runts += (seen_changes[bit_index] - expected_changes[bit_index] + 1) / 2;
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $display("runts = %0d", runts);
        $display("deselect_edges = %0d", deselect_edges);
        if (checks == 0) $fatal(1, "late_clk50_tb checked nothing");
        $finish;
    end

endmodule
