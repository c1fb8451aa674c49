// Late CLK50 case of the routed sequencer, run with the flow's delays.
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

    // DELAYS
    string sdf_file;
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "late_clk50_tb needs +sdf=FILE");
        $sdf_annotate(sdf_file, dut);
    end

    // EXPECTED ACCESS
    `include "phase_table.svh"
    access_t expected = NONE;
    realtime edge_time = -100.0;
    string case_name = "reset";

    int errors = 0;
    int checks = 0;
    bit counting = 1'b0;
    logic [3:0] last_want = 4'b0000;
    int expected_changes [4] = '{0, 0, 0, 0};
    int seen_changes [4] = '{0, 0, 0, 0};


    // CHECK EVERY PHASE
    // Outputs are read 2.0 ns after each CLK400 rise, because the slow delays take most of a
    // phase. The expected levels also give the number of output edges the run should have.
    always @(posedge CLK400) begin
        int phase;
        logic [3:0] want;
        #2.0;
        phase = $rtoi(($realtime - edge_time) / 2.5);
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
    always @(WEN) if (counting) begin seen_changes[0]++; $display("%0.3f ns %s WEN %b", $realtime, case_name, WEN); end
    always @(SAE) if (counting) begin seen_changes[1]++; $display("%0.3f ns %s SAE %b", $realtime, case_name, SAE); end
    always @(WLEN) if (counting) begin seen_changes[2]++; $display("%0.3f ns %s WLEN %b", $realtime, case_name, WLEN); end
    always @(PRE_B) if (counting) begin seen_changes[3]++; $display("%0.3f ns %s PRE_B %b", $realtime, case_name, PRE_B); end

    // STIMULUS
    task automatic cycle(input logic ce, input logic we, input access_t kind);
        #9.0;
        CE = ce;
        WE = we;
        #1.0;
        CLK50 = 1'b1;
        edge_time = $realtime;
        expected = kind;
        #10.0;
        CLK50 = 1'b0;
        CE = ~ce;
        WE = ~we;
    endtask

    initial begin
        int runts;

        #13.3 RST_N = 1'b1;
        #6.7;
        cycle(1, 1, NONE);
        counting = 1'b1;

        case_name = "aligned";
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);
        cycle(0, 0, NONE);
        cycle(1, 0, READ);

        // The count waits one period in 00, and the late edge finds active still set from
        // the read before it.
        case_name = "late after read";
        #2.5;
        cycle(1, 0, NONE);
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);

        case_name = "late after write";
        #2.5;
        cycle(1, 1, NONE);
        cycle(1, 1, WRITE);
        cycle(1, 0, READ);

        case_name = "idle";
        cycle(0, 0, NONE);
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
        if (checks == 0) $fatal(1, "late_clk50_tb checked nothing");
        $finish;
    end

endmodule
