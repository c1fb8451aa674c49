// Phase sequencer of the baolatch macro, locked to CLK50 by a Johnson counter on CLK400.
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

    // COUNTER AND CLK50 SAMPLER
    logic [3:0] count;   // S0 = 0000, S1 = 0001 ... S4 = 1111 ... S7 = 1000
    logic       sample;  // CLK50 at the CLK400 falling edge

    wire in_s0 = ~count[3] & ~count[0];
    wire in_s7 = count[3] & ~count[2];

    // The counter waits in S7 while CLK50 is high and in S0 until CLK50 is seen high,
    // so phase 0 always follows a low sample and ends on a high one. Bit 2 takes
    // count[1] & (count[0] | count[2]) in place of count[1], which is the same on the eight
    // Johnson states and leads each of the eight others back to them within five steps, so an
    // upset counter bit is not locked in until the next reset.
    wire hold = (in_s7 & sample) | (in_s0 & ~sample);

    always_ff @(negedge CLK400)
        sample <= CLK50;

    always_ff @(posedge CLK400 or negedge RST_N)
        if (!RST_N)
            count <= 4'b1000;
        else if (!hold)
            count <= {count[2], count[1] & (count[0] | count[2]), count[0], ~count[3]};

    // ACCESS STATE BEHIND THE CLOCK GATE
    logic gclk;
    logic aligned;  // the last phase 0 saw the CLK50 rising edge
    logic active;   // this access was started
    logic write;    // this access writes

    sg13g2_lgcp_1 clock_gate (.GATE(in_s7 | in_s0), .CLK(CLK400), .GCLK(gclk));

    // The gate fires at the end of S7 (CE and WE are captured) and at the end of S0
    // (the phase 0 sample confirms the access or clears it).
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) begin
            aligned <= 1'b0;
            active  <= 1'b0;
            write   <= 1'b0;
        end else if (count[3]) begin
            aligned <= aligned & ~sample;
            active  <= CE & aligned & ~sample;
            write   <= WE;
        end else begin
            aligned <= sample;
            active  <= active & aligned & sample;
        end

    // OUTPUT DECODE
    // Phase 0 is gated by CE, WE and CLK50 directly, because the registers settle only after
    // the gated clock and a stopped or late CLK50 must not raise the wordline.
    wire start     = in_s0 & CE & aligned & CLK50;
    wire phase_0_2 = ~count[3] & ~count[2];
    wire phase_1_2 = count[0] & ~count[2];
    wire phase_1_3 = count[0] & ~count[3];

    // The phase 0 to 2 terms bridge the hand-over from start to the registered terms at the
    // phase 1 edge, so that no output dips there. CE and WE in them mask the registers'
    // late change at the phase 0 edge, and CLK50 in them masks a missing edge.
    wire held       = active & CE & CLK50 & phase_0_2;
    wire held_write = held & WE & write;

    assign PRE_B = start | held | (active & phase_1_2) | (active & write & phase_1_3);
    assign WLEN  = start | held_write | (active & write & phase_1_2);
    assign SAE   = active & ~write & phase_1_2;
    assign WEN   = (start & WE) | held_write | (active & write & phase_1_3);

endmodule
