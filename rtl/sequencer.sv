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
    logic sample;   // CLK400 was high just after this CLK50 edge
    logic aligned;  // the same for the last CLK50 edge, taken over when CLK50 falls
    logic active;   // this access was started with CE high, after an aligned edge
    logic write;    // this access writes
    logic done;     // the count has passed phase 3 while CLK50 stayed high

    // CLK50 must lag CLK400 by less than half a period. The delay cell puts the sample of CLK400
    // just after the CLK50 edge, so an edge on the CLK400 edge reads high and one that leads
    // it reads low. The sample is taken over only when CLK50 falls, so it decides the next
    // access and never moves the phase 0 that its own edge has opened.
    wire clk50_sample;
    sg13g2_dlygate4sd2_1 sample_delay (.A(CLK50), .X(clk50_sample));

    always_ff @(posedge clk50_sample or negedge RST_N)
        if (!RST_N)
            sample <= 1'b0;
        else
            sample <= CLK400;

    always_ff @(negedge CLK50 or negedge RST_N)
        if (!RST_N)
            aligned <= 1'b0;
        else
            aligned <= sample;

    always_ff @(posedge CLK50 or negedge RST_N)
        if (!RST_N) begin
            active <= 1'b0;
            write  <= 1'b0;
        end else begin
            active <= aligned & CE;
            write  <= WE;
        end

    // PHASE COUNT
    logic [1:0] count;  // 00 01 11 10 in phases 0 to 3; it waits in 00 from phase 4 on
    wire waiting = ~(count[0] | count[1]);

    // The count runs from the first CLK400 rise after the edge of an access, and stops once it
    // is back in 00. Its clock is CLK400 gated by run, which changes only at a CLK400 fall, so
    // the gate passes whole rising edges. Start takes aligned rather than active, because the
    // flop's delay at ss left run too late for the count's reset recovery at a 0.8 ns lag.
    logic run;
    wire start = aligned & CE & CLK50 & ~done;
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
    sg13g2_and2_1 count_gate (.A(CLK400), .B(run), .X(count_clock));

    always_ff @(posedge run_clock or negedge RST_N)
        if (!RST_N)
            run <= 1'b0;
        else
            run <= ~run;

    // The count is held at 00 while run is low, so an upset count comes back before the next access.
    wire count_reset_n = RST_N & run;

    always_ff @(posedge count_clock or negedge count_reset_n)
        if (!count_reset_n)
            count <= 2'b00;
        else
            count <= {count[0], ~count[1]};

    // The count passes 10 once an access, so this flop is clocked at the CLK400 fall in phase 3.
    // It is cleared while CLK50 is low, which ends phase 4 too.
    wire count_1_n = ~count[1];
    wire done_clock;
    sg13g2_nor3_1 done_gate (.A(CLK400), .B(count[0]), .C(count_1_n), .Y(done_clock));
    wire done_reset_n = RST_N & CLK50;

    always_ff @(posedge done_clock or negedge done_reset_n)
        if (!done_reset_n)
            done <= 1'b0;
        else
            done <= 1'b1;

    // OUTPUT DECODE
    // Phase 0 opens on CLK50 itself. CE stands in both terms, so a CE-low cycle moves nothing
    // whatever the last access left in active. The hold term keeps phase 0 into phase 1, so no
    // output dips at the phase 1 edge.
    wire opening = CE & ~done & ((aligned & waiting) | (active & count_1_n));
    wire opening_write = opening & WE;
    wire opened = CLK50 & opening;
    wire run_read = active & ~write;
    wire run_write = active & write;
    wire write_n = ~write;

    // The output gates are placed by hand to keep each edge after phase 0 within two gates of a
    // count flop.
    wire precharge_open_n, precharge_run_n, wordline_hold_n, write_open_n, write_run_n, sense_n;
    sg13g2_a22oi_1 precharge_open (.A1(CLK50), .A2(opening), .B1(run_write), .B2(count[1]), .Y(precharge_open_n));
    sg13g2_nand2_1 precharge_run (.A(active), .B(count[0]), .Y(precharge_run_n));
    sg13g2_nand2_2 precharge_driver (.A(precharge_open_n), .B(precharge_run_n), .Y(PRE_B));

    sg13g2_a21oi_1 wordline_hold (.A1(run_write), .A2(count[0]), .B1(opened), .Y(wordline_hold_n));
    sg13g2_a21oi_1 wordline_driver (.A1(count[0]), .A2(write_n), .B1(wordline_hold_n), .Y(WLEN));

    sg13g2_nand2_1 write_open (.A(CLK50), .B(opening_write), .Y(write_open_n));
    sg13g2_a22oi_1 write_run (.A1(run_write), .A2(count[0]), .B1(run_write), .B2(count[1]), .Y(write_run_n));
    sg13g2_nand2_1 write_driver (.A(write_open_n), .B(write_run_n), .Y(WEN));

    sg13g2_nand2_1 sense_gate (.A(run_read), .B(count[0]), .Y(sense_n));
    sg13g2_inv_2 sense_driver (.A(sense_n), .Y(SAE));

endmodule
