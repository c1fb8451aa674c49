`timescale 1ns / 1ps

module sequencer_tb;

    logic CLK400 = 1'b1;
    logic CLK50 = 1'b0;
    logic RST_N;
    logic CE = 1'b0;
    logic WE = 1'b0;
    wire  PRE_B, WLEN, SAE, WEN;

    sequencer dut (.*);

    always #1.25 CLK400 = ~CLK400;

    // EXPECTED ACCESS
    `include "phase_table.svh"
    access_t expected = NONE;
    realtime edge_time = -100.0;

    int passed = 0;
    int failed = 0;
    bit checking = 1'b1;
    // {count, run, sample} forced in phase 5 of a read, where 4'b0001 is in sequence. The count
    // and done are held in reset there while run and CLK50 are low, so only run can free the count.
    logic [3:0] upset_states [9] = '{4'b0000, 4'b0010, 4'b0011, 4'b0110, 4'b0111, 4'b1110, 4'b1111,
                                     4'b1010, 4'b1011};


    // CHECK EVERY PHASE
    // Outputs are read 0.5 ns after each CLK400 rising edge, once they have settled.
    always @(posedge CLK400) begin
        int phase;
        logic [3:0] want;
        #0.5;
        phase = $rtoi(($realtime - edge_time) / 2.5);
        want = (phase >= 0 && phase < 8) ? table_row(expected, phase) : 4'b0000;
        if (RST_N && checking && {PRE_B, WLEN, SAE, WEN} !== want) begin
            failed++;
            $display("FAIL at %0.2f ns: phase %0d of %s, {PRE_B,WLEN,SAE,WEN} = %b, expected %b",
                     $realtime, phase, expected.name(), {PRE_B, WLEN, SAE, WEN}, want);
        end else if (RST_N && checking) begin
            passed++;
        end
    end

    // STIMULUS
    // One CLK50 period starting at the current time. CE and WE are valid from 1.0 ns before
    // the rising edge to the end of phase 3 and carry the opposite values in between. The
    // stimulus runs 0.1 ns behind CLK400, so that CLK50 lags it as a divided clock does.
    task automatic cycle(input logic ce, input logic we, input access_t kind, input bit pulse = 1,
                         input realtime lead = 10.0);
        #(lead - 1.0);
        CE = ce;
        WE = we;
        #1.0;
        if (pulse) CLK50 = 1'b1;
        edge_time = $realtime;
        expected = kind;
        #10.0;
        CLK50 = 1'b0;
        CE = ~ce;
        WE = ~we;
    endtask

    // A CLK50 rise 10 ns from now, with CE and WE set 1.0 ns before it, left high for the caller.
    task automatic rise(input logic ce, input logic we, input access_t kind);
        #9.0;
        CE = ce;
        WE = we;
        #1.0;
        CLK50 = 1'b1;
        edge_time = $realtime;
        expected = kind;
    endtask

    initial begin
        RST_N = 1'b0;
        #13.3 RST_N = 1'b1;
        #6.8;

        // ALIGNMENT AND ACCESSES
        cycle(1, 1, NONE);
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);
        cycle(0, 1, NONE);
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);
        cycle(1, 0, READ);

        // STOPPED CLK50
        // The count waits for CLK50, so the first edge after the stop runs its access.
        cycle(1, 1, NONE, 0);
        cycle(1, 0, NONE, 0);
        cycle(1, 1, NONE, 0);
        cycle(1, 1, WRITE);
        cycle(1, 1, WRITE);

        // CLK50 LATE BY THREE CLK400 PERIODS
        #7.5;
        cycle(1, 0, READ);
        cycle(1, 0, READ);

        // CLK50 EARLY BY THREE CLK400 PERIODS
        // Phase 4 of the last read has passed, so the early edge runs its access.
        cycle(1, 1, WRITE, 1, 2.5);
        cycle(1, 1, WRITE);

        // CLK50 HALF A CLK400 PERIOD LATE
        // CLK400 is low just after this edge. Its access runs with a short phase 0 and is not
        // checked, and the next edge, back on time, starts nothing.
        #1.25;
        checking = 1'b0;
        cycle(1, 0, NONE);
        checking = 1'b1;
        #1.25;
        cycle(1, 0, NONE);
        cycle(1, 0, READ);

        // CLK50 STOPPED HIGH AFTER A WRITE
        rise(1, 1, WRITE);
        #50.0;
        CLK50 = 1'b0;
        #10.0;
        cycle(1, 0, READ);
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);

        // CE RISING WHILE CLK50 IS STILL HIGH AFTER A CE-LOW EDGE
        // CLK50 stays high for 15 ns, and CE and WE rise 10.2 ns after its edge, past their hold and
        // 0.3 ns before an output check. The edge found CE low, so nothing starts; the next edge
        // runs its access.
        rise(0, 0, NONE);
        #10.2;
        CE = 1'b1;
        WE = 1'b1;
        #4.8;
        CLK50 = 1'b0;
        #5.0;
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);

        // RESET RELEASED WHILE CLK50 IS HIGH
        #5.0;
        RST_N = 1'b0;
        #5.0;
        CLK50 = 1'b1;
        edge_time = $realtime;
        expected = NONE;
        #3.1 RST_N = 1'b1;
        #6.9;
        CLK50 = 1'b0;
        cycle(1, 1, NONE);
        cycle(1, 0, READ);
        cycle(1, 1, WRITE);

        // RESET RELEASED AT EVERY OFFSET
        // RST_N rises 0.1 ns to 19.6 ns into a cycle with CE low, which is followed by one idle cycle.
        for (int step = 0; step < 40; step++) begin
            RST_N = 1'b0;
            fork
                cycle(0, 0, NONE);
                #(0.1 + 0.5 * step) RST_N = 1'b1;
            join
            cycle(0, 0, NONE);
            cycle(1, 0, READ);
            cycle(1, 1, WRITE);
            cycle(1, 0, READ);
        end

`ifndef GATES
        // COUNTER UPSET
        // Each value of the count, run and sample that an upset can leave in phase 5 of a read is
        // forced there. Outputs are not checked for the two idle cycles that follow.
        foreach (upset_states[index]) begin
            cycle(1, 0, READ);
            checking = 1'b0;
            fork
                cycle(0, 0, NONE);
                begin
                    #2.75;
                    force dut.count = upset_states[index][3:2];
                    force dut.run = upset_states[index][1];
                    force dut.sample = upset_states[index][0];
                    #0.5;
                    release dut.count;
                    release dut.run;
                    release dut.sample;
                end
            join
            cycle(0, 0, NONE);
            checking = 1'b1;
            cycle(1, 0, READ);
            cycle(1, 1, WRITE);
        end
`endif

        #20.0;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || passed == 0) $fatal(1, "sequencer_tb failed");
        $finish;
    end

endmodule
