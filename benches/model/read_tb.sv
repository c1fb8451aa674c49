// Read access of the macro model on row 15, after writes of the other value.
`timescale 1ns / 1ps

module read_tb;

    logic CLK400 = 1'b0;
    logic CLK50 = 1'b0;
    logic RST_N;  // falls at 1 ns, so the sequencer sees a reset edge
    logic CE = 1'b0;
    logic WE = 1'b0;
    logic [3:0] A = 4'd15;
    logic [15:0] D = '0;
    logic UPSET = 1'b0;
    logic [3:0] UPSET_WORD = '0, UPSET_BIT = '0, UPSET_NODES = 4'b0001;
    real UPSET_FC = 0.0;
    wire [15:0] Q;

    baolatch_model dut (.*);

    // CLOCKS
    // CLK400 starts at 20 ns. CLK50 is CLK400 divided by 8 in a flip-flop, so each CLK50 edge
    // comes in the time step of a CLK400 rising edge, just after it.
    initial begin
        #20;
        forever begin
            CLK400 = 1'b1;
            #1.25 CLK400 = 1'b0;
            #1.25;
        end
    end

    int divider = 7;

    always @(posedge CLK400) begin
        divider <= (divider + 1) % 8;
        CLK50 <= (divider + 1) % 8 < 4;
    end

    // ACCESSES
    localparam realtime FIRST = 60.0;
    localparam realtime SETUP = 8.0;
    localparam realtime SAMPLE = 15.0;
    bit writes [6] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
    logic [15:0] words [6] = '{'1, '1, '0, '0, '1, '1};
    int read_errors = 0;
    realtime read_ns [2];

    initial begin
        #1 RST_N = 1'b0;
        #24 RST_N = 1'b1;
        #(FIRST - 25.0 - SETUP);
        foreach (writes[index]) begin
            CE = 1'b1;
            WE = writes[index];
            if (writes[index])
                D = words[index];
            #(20.0);
        end
        CE = 1'b0;
    end

    // MEASURE
    // Reads 3 and 5 follow writes of the other value, so Q[15] must move at both.
    initial begin
        for (int index = 0; index < 6; index++) begin
            realtime edge_time;
            #(FIRST + 20.0 * index - $realtime);
            edge_time = $realtime;
            if (!writes[index]) begin
                if (index == 3 || index == 5) begin
                    fork
                        wait (Q[15] === words[index][15]);
                        #(SAMPLE);
                    join_any
                    disable fork;
                    read_ns[words[index][15]] = $realtime - edge_time;
                end
                #(edge_time + SAMPLE - $realtime);
                if (Q !== words[index]) begin
                    read_errors++;
                    $display("read %0d at %0t gave %h, expected %h", index, edge_time, Q, words[index]);
                end
            end
        end
        $display("model_read0_ns = %0.4f", read_ns[0]);
        $display("model_read1_ns = %0.4f", read_ns[1]);
        $display("read_errors = %0d", read_errors);
        $finish;
    end

endmodule
