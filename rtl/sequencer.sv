// Phase sequencer of the baolatch macro, a two-bit Gray count on a gated CLK400 that runs once an access.
module sequencer (
    input  logic CLK400,
    input  logic CLK50,
    input  logic RST_N,
    input  logic CE,
    input  logic WE,
    output logic PRE_B,
    output logic WLEN,
    output logic SAE,
    output logic WEN
);

    // ACCESS CAPTURE
    logic sample;   // CLK400 was high just after the last CLK50 edge
    logic done;     // the count has passed phase 1 while CLK50 stayed high

    // CLK50 must lag CLK400 by less than half a period. The delay cell puts the sample of CLK400
    // just after the CLK50 edge, so an edge on the CLK400 edge reads high and one that leads
    // it reads low. The sample decides the next access and never moves the phase 0 that its own
    // edge has opened.
    wire clk50_sample;
    sg13g2_dlygate4sd2_1 sample_delay (.A(CLK50), .X(clk50_sample));

    always_ff @(posedge clk50_sample or negedge RST_N)
        if (!RST_N)
            sample <= 1'b0;
        else
            sample <= CLK400;

    // go and write are latches, open while CLK50 is low and closed by its rise. They hold CE (with
    // the last sample) and WE from before the edge to the end of CLK50 high, so phase 0 opens on
    // CLK50 alone, with no flip-flop delay, and an input that moves after the edge moves nothing.
    wire go, write;
    wire go_next = CE & sample;
    sg13g2_dllrq_1 go_latch (.D(go_next), .GATE_N(CLK50), .RESET_B(RST_N), .Q(go));
    sg13g2_dllrq_1 write_latch (.D(WE), .GATE_N(CLK50), .RESET_B(RST_N), .Q(write));

    // PHASE COUNT
    wire [1:0] count;   // 00 01 11 10 in phases 0 to 3; it waits in 00 from phase 4 on
    wire waiting = ~(count[0] | count[1]);

    // Phase 0 is open from the CLK50 rise of an access until done rises, in phase 1, where the
    // count's terms already hold every output. done is cleared while CLK50 is low, so phase 0
    // opens once a CLK50 high time.
    wire opening = go & ~done;
    wire start = CLK50 & opening;

    // The count runs from the first CLK400 rise after the edge of an access, and stops once it
    // is back in 00. Its clock is CLK400 gated by run, which changes only at a CLK400 fall, so
    // the gate passes whole rising edges.
    logic run;
    // Run changes on start without run, or on run back in 00. The consensus term start & waiting
    // keeps the enable high while run rises in phase 0, where the first two terms swap; without
    // it a 0.13 ns gap at the slow corner gave run a second edge. The gates are placed by hand
    // so that synthesis keeps the redundant term.
    wire run_n, run_set_n, run_end_n, run_keep_n, run_change_n;
    sg13g2_inv_1 run_inverter (.A(run), .Y(run_n));
    sg13g2_nand2_1 run_set (.A(start), .B(run_n), .Y(run_set_n));
    sg13g2_nand2_1 run_end (.A(run), .B(waiting), .Y(run_end_n));
    sg13g2_nand2_1 run_keep (.A(start), .B(waiting), .Y(run_keep_n));
    sg13g2_and3_1 run_change (.A(run_set_n), .B(run_end_n), .C(run_keep_n), .X(run_change_n));
    wire run_clock, count_clock;
    sg13g2_nor2_1 run_gate (.A(CLK400), .B(run_change_n), .Y(run_clock));
    sg13g2_and2_2 count_gate (.A(CLK400), .B(run), .X(count_clock));  // _2: two flop clocks and their wire

    always_ff @(posedge run_clock or negedge RST_N)
        if (!RST_N)
            run <= 1'b0;
        else
            run <= ~run;

    // The count is held at 00 while run is low, so an upset count comes back before the next access.
    wire count_reset_n = RST_N & run;

    // The count flops are the _2 size: count[0] drives eight gate inputs, and the stronger output
    // takes 0.06 ns off its clock-to-output at the slow Liberty, at 2 uW more at tt.
    wire count_1_n = ~count[1];
    sg13g2_dfrbpq_2 count_0_flop (.CLK(count_clock), .D(count_1_n), .RESET_B(count_reset_n), .Q(count[0]));
    sg13g2_dfrbpq_2 count_1_flop (.CLK(count_clock), .D(count[0]), .RESET_B(count_reset_n), .Q(count[1]));

    // The count passes 01 once an access, so done is clocked at the CLK400 fall in phase 1.
    wire count_0_n, done_clock;
    sg13g2_inv_1 count_inverter (.A(count[0]), .Y(count_0_n));
    sg13g2_nor3_1 done_gate (.A(CLK400), .B(count_0_n), .C(count[1]), .Y(done_clock));
    wire done_reset_n = RST_N & CLK50;

    always_ff @(posedge done_clock or negedge done_reset_n)
        if (!done_reset_n)
            done <= 1'b0;
        else
            done <= 1'b1;

    // OUTPUT DECODE
    // Phase 0 reaches the outputs from CLK50 through two gates, and every edge after it from a
    // count flop through two gates. Phase 0 overlaps the count's terms from the phase 1 edge to
    // done, so no output dips there. go stands in the count's terms, so a count freed by an upset
    // in a CE-low cycle moves no output.
    wire run_write = go & write;
    wire run_read = go & ~write;
    wire write_n = ~write;

    // PRE_B: phase 0, then count[0] (phases 1 and 2), then count[1] in a write (phase 3).
    wire precharge_open_n, precharge_run_n, wordline_hold_n, write_open_n, write_run_n, sense_n;
    sg13g2_a22oi_1 precharge_open (.A1(CLK50), .A2(opening), .B1(run_write), .B2(count[1]), .Y(precharge_open_n));
    sg13g2_nand2_1 precharge_run (.A(go), .B(count[0]), .Y(precharge_run_n));
    sg13g2_nand2_2 precharge_driver (.A(precharge_open_n), .B(precharge_run_n), .Y(PRE_B));

    // WLEN: phase 0, held by count[0] in a write and ended by it in a read.
    sg13g2_a22oi_1 wordline_hold (.A1(CLK50), .A2(opening), .B1(run_write), .B2(count[0]), .Y(wordline_hold_n));
    // The drivers of the outputs are the _2 size for the 17 fF input of a column buffer.
    sg13g2_a21oi_2 wordline_driver (.A1(count[0]), .A2(write_n), .B1(wordline_hold_n), .Y(WLEN));

    // WEN: phase 0 of a write, then either count bit (phases 1 to 3).
    sg13g2_nand3_1 write_open (.A(CLK50), .B(opening), .C(write), .Y(write_open_n));
    sg13g2_a22oi_1 write_run (.A1(run_write), .A2(count[0]), .B1(run_write), .B2(count[1]), .Y(write_run_n));
    sg13g2_nand2_2 write_driver (.A(write_open_n), .B(write_run_n), .Y(WEN));

    // SAE: count[0] in a read (phases 1 and 2).
    sg13g2_nand2_1 sense_gate (.A(run_read), .B(count[0]), .Y(sense_n));
    sg13g2_inv_2 sense_driver (.A(sense_n), .Y(SAE));

endmodule
