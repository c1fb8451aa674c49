// Sequencer in one input and one output vector, the port shape that d_cosim needs.
`timescale 1ns/10ps
module sequencer_cosim (
    input  logic [4:0] inputs,   // CLK400 CLK50 RST_N CE WE, bit 4 first
    output logic [3:0] outputs   // PRE_B WLEN SAE WEN, bit 3 first
);

    // The digital clocks of the march rise together, and the kit cells have no delay here, so the
    // sequencer's sample of CLK400 would race. CLK50 lags by 50 ps, as a divided clock does.
    logic clk50;
    always @(inputs[3]) clk50 <= #0.05 inputs[3];

    sequencer core (
        .CLK400(inputs[4]), .CLK50(clk50), .RST_N(inputs[2]), .CE(inputs[1]), .WE(inputs[0]),
        .PRE_B(outputs[3]), .WLEN(outputs[2]), .SAE(outputs[1]), .WEN(outputs[0])
    );

endmodule
