// Phase sequencer of the baolatch macro, a two-bit Gray count on CLK400 checked against CLK50.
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

    // PHASE COUNT
    logic [1:0] count;  // 00 01 11 10 in phases 0 to 3, and again in phases 4 to 7
    logic late_sample;  // CLK50 in the middle of phase 3 or 7
    logic edge_sample;  // CLK50 in the middle of phase 0 or 4
    logic aligned;      // the last CLK50 edge fell where the count expected it

    // The count waits in 00 while both samples are low, which is how it waits for a late or
    // stopped CLK50. The first high sample then starts phase 1 of a realigned cycle.
    always_ff @(posedge CLK400 or negedge RST_N)
        if (!RST_N)
            count <= 2'b00;
        else
            count <= {count[0], ~count[1] & (count[0] | edge_sample | late_sample)};

    // SAMPLERS
    // Each sampler takes CLK50 at the CLK400 falling edge of two of the eight phases. The NOR can
    // pass only falling edges, because the count changes while CLK400 is high.
    wire count_1_n = ~count[1];
    wire late_clock, edge_clock;
    sg13g2_nor3_1 late_gate (.A(CLK400), .B(count[0]), .C(count_1_n), .Y(late_clock));
    sg13g2_nor3_1 edge_gate (.A(CLK400), .B(count[0]), .C(count[1]), .Y(edge_clock));

    always_ff @(posedge late_clock or negedge RST_N)
        if (!RST_N)
            late_sample <= 1'b0;
        else
            late_sample <= CLK50;

    // In the middle of phases 0 and 4, CLK50 must differ from the late sample taken one phase
    // earlier, or the edge came early or late. A rise seen while the count waits sets aligned
    // again, but its own access is skipped, because active was taken at that rise.
    always_ff @(posedge edge_clock or negedge RST_N)
        if (!RST_N) begin
            edge_sample <= 1'b0;
            aligned     <= 1'b0;
        end else begin
            edge_sample <= CLK50;
            aligned     <= CLK50 ? ~(late_sample | edge_sample) : late_sample & aligned;
        end

    // ACCESS CAPTURE
    logic active;  // this access was started at an aligned edge with CE high
    logic write;   // this access writes

    always_ff @(posedge CLK50 or negedge RST_N)
        if (!RST_N) begin
            active <= 1'b0;
            write  <= 1'b0;
        end else begin
            active <= aligned & CE;
            write  <= WE;
        end

    // OUTPUT DECODE
    // Phase 0 is gated by CLK50, CE and WE directly, because active and write settle only after
    // the edge. Opening lasts into phase 1, so no output dips at the phase 1 edge. Its hold term
    // takes aligned too: when CLK50 comes late, the count waits in 00 and active still holds the
    // last access until the late edge clears it, which gave runts on PRE_B, WEN and WLEN.
    wire opening = ~late_sample & ((CE & aligned & ~edge_sample) | (active & aligned & count_1_n));
    wire opening_write = opening & WE;
    wire opened = CLK50 & opening;
    wire run = active & aligned & edge_sample;
    wire run_read = run & ~write;
    wire run_write = run & write;
    wire write_n = ~write;

    // The output gates are placed by hand to keep each edge after phase 0 within two gates of a
    // count flop, and within 0.7 ns of CLK400 at ss.
    wire precharge_open_n, precharge_run_n, wordline_hold_n, write_open_n, write_run_n, sense_n;
    sg13g2_a22oi_1 precharge_open (.A1(CLK50), .A2(opening), .B1(run_write), .B2(count[1]), .Y(precharge_open_n));
    sg13g2_nand2_1 precharge_run (.A(run), .B(count[0]), .Y(precharge_run_n));
    sg13g2_nand2_2 precharge_driver (.A(precharge_open_n), .B(precharge_run_n), .Y(PRE_B));

    sg13g2_a21oi_1 wordline_hold (.A1(run_write), .A2(count[0]), .B1(opened), .Y(wordline_hold_n));
    sg13g2_a21oi_1 wordline_driver (.A1(count[0]), .A2(write_n), .B1(wordline_hold_n), .Y(WLEN));

    sg13g2_nand2_1 write_open (.A(CLK50), .B(opening_write), .Y(write_open_n));
    sg13g2_a22oi_1 write_run (.A1(run_write), .A2(count[0]), .B1(run_write), .B2(count[1]), .Y(write_run_n));
    sg13g2_nand2_1 write_driver (.A(write_open_n), .B(write_run_n), .Y(WEN));

    sg13g2_nand2_1 sense_gate (.A(run_read), .B(count[0]), .Y(sense_n));
    sg13g2_inv_2 sense_driver (.A(sense_n), .Y(SAE));

endmodule
