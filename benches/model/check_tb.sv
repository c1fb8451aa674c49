// Upsets and input checks of the macro model, one case a run chosen by +case=NAME.
`timescale 1ns / 1ps

module check_tb;

    logic CLK400 = 1'b0;
    logic CLK50 = 1'b0;
    logic RST_N;  // falls at 1 ns, so the sequencer sees a reset edge
    logic CE = 1'b0;
    logic WE = 1'b0;
    logic [3:0] A = 4'd0;
    logic [15:0] D = '0;
    logic UPSET = 1'b0;
    logic [3:0] UPSET_WORD = '0, UPSET_BIT = '0, UPSET_NODES = 4'b0001;
    real UPSET_FC = 0.0;
    wire [15:0] Q;

    baolatch_model dut (.*);

    string name = "good";
    realtime buffer_ns = 0.0;
    int check_failures = 0;

    // CLOCKS
    // CLK400 starts at 20 ns. CLK50 is CLK400 divided by 8 in a flip-flop and then buffered, with
    // no delay except in the misaligned case.
    initial begin
        void'($value$plusargs("case=%s", name));
        if (name == "misaligned")
            buffer_ns = 1.0;
        #20;
        forever begin
            CLK400 = 1'b1;
            #1.25 CLK400 = 1'b0;
            #1.25;
        end
    end

    int divider = 7;
    logic divided = 1'b0;

    always @(posedge CLK400) begin
        divider <= (divider + 1) % 8;
        divided <= (divider + 1) % 8 < 4;
    end

    always @(divided)
        CLK50 <= #(buffer_ns) divided;

    // ACCESSES
    localparam realtime SETUP = 8.0;
    realtime next_edge = 60.0;

    task automatic wait_until(input realtime time_ns);
        if (time_ns < $realtime)
            $fatal(1, "check_tb: %0t is already past", time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic idle();
        wait_until(next_edge - SETUP);
        CE = 1'b0;
        next_edge += 20.0;
    endtask

    task automatic access(input bit write, input logic [3:0] address, input logic [15:0] data);
        wait_until(next_edge - SETUP);
        CE = 1'b1;
        WE = write;
        A = address;
        if (write)
            D = data;
        next_edge += 20.0;
    endtask

    task automatic expect_word(input logic [3:0] address, input logic [15:0] data);
        realtime edge_time;
        access(1'b0, address, 'x);
        edge_time = next_edge - 20.0;
        wait_until(edge_time + 11.0);
        if (Q !== data) begin
            check_failures++;
            $display("word %0d read %b at %0t, expected %b", address, Q, edge_time, data);
        end
    endtask

    task automatic strike(input logic [3:0] word, input logic [3:0] bit_index, input logic [3:0] nodes, input real charge);
        UPSET_WORD = word;
        UPSET_BIT = bit_index;
        UPSET_NODES = nodes;
        UPSET_FC = charge;
        #0.1 UPSET = 1'b1;
        #0.1 UPSET = 1'b0;
    endtask

    // CASES
    initial begin
        #1 RST_N = 1'b0;
        #24 RST_N = 1'b1;
        access(1'b1, 4'd3, 16'hA5A5);
        idle();
        // Icarus can't switch on a string, so the cases are an if chain.
        if (name == "good") begin
            expect_word(4'd3, 16'hA5A5);
            idle();
            strike(4'd3, 4'd0, 4'b0001, 21.0);   // over 20.5 fC: flips
            strike(4'd3, 4'd2, 4'b0001, 20.0);   // under 20.5 fC: holds
            strike(4'd3, 4'd1, 4'b0011, 16.5);   // every device off: unknown
            strike(4'd3, 4'd5, 4'b0110, 100.0);  // never upset
            strike(4'd3, 4'd7, 4'b1100, 15.0);   // over 14 fC: flips
            expect_word(4'd3, 16'b1010_0101_0010_01x0);
            access(1'b1, 4'd3, 16'h0F0F);
            expect_word(4'd3, 16'h0F0F);
            expect_word(4'd7, 'x);
        end
        else if (name == "x_address") begin
            wait_until(next_edge - SETUP);
            CE = 1'b1;
            WE = 1'b0;
            A = 4'bx;
        end
        else if (name == "x_ce") begin
            wait_until(next_edge - SETUP);
            CE = 1'bx;
        end
        else if (name == "x_we") begin
            wait_until(next_edge - SETUP);
            CE = 1'b1;
            WE = 1'bx;
        end
        else if (name == "late_data") begin
            access(1'b1, 4'd2, 16'h1234);
            wait_until(next_edge - 20.0 - 0.5);
            D = 16'h4321;
        end
        else if (name == "late_address") begin
            access(1'b0, 4'd2, 'x);
            wait_until(next_edge - 20.0 - 0.5);
            A = 4'd3;
        end
        else if (name == "address_in_window") begin
            access(1'b0, 4'd3, 'x);
            wait_until(next_edge - 20.0 + 5.0);
            A = 4'd4;
        end
        else if (name == "data_in_window") begin
            access(1'b1, 4'd3, 16'h1234);
            wait_until(next_edge - 20.0 + 5.0);
            D = 16'h4321;
        end
        else if (name == "misaligned") begin
            expect_word(4'd3, 16'hA5A5);
        end
        else if (name == "negative_charge") begin
            strike(4'd3, 4'd0, 4'b0001, -1.0);
        end
        else if (name == "nan_charge") begin
            strike(4'd3, 4'd0, 4'b0001, $bitstoreal(64'h7ff8000000000000));
        end
        else if (name == "infinite_charge") begin
            strike(4'd3, 4'd0, 4'b0001, $bitstoreal(64'h7ff0000000000000));
        end
        else if (name == "no_nodes") begin
            strike(4'd3, 4'd0, 4'b0000, 30.0);
        end
        else if (name == "three_nodes") begin
            strike(4'd3, 4'd0, 4'b0111, 30.0);
        end
        else if (name == "missing_case") begin
            strike(4'd3, 4'd0, 4'b0010, 30.0);
        end
        else if (name == "failed_case") begin
            strike(4'd3, 4'd1, 4'b1000, 30.0);
        end
        else if (name == "table") begin
            strike(4'd3, 4'd0, 4'b0001, 30.0);
        end
        else if (name == "upset_from_x") begin
            UPSET = 1'bx;
            #1 UPSET = 1'b1;
        end
        else begin
            check_failures++;
            $display("no case %s", name);
        end
        wait_until(next_edge + 20.0);
        $display("check_failures = %0d", check_failures);
        $finish;
    end

endmodule
