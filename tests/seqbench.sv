// Self-checking bench of the sequencer inside the macro model.
`timescale 1ns / 1ps

module seqbench;

    logic CLK400 = 1'b1;
    logic CLK50 = 1'b0;
    logic RST_N = 1'b0;
    logic CE = 1'b0;
    logic WE = 1'b0;
    logic [3:0] A = 4'd0;
    logic [15:0] D = 16'd0;
    wire [15:0] Q;
    logic UPSET = 1'b0;
    logic [3:0] UPSET_WORD = 4'd0;
    logic [3:0] UPSET_BIT = 4'd0;
    logic [3:0] UPSET_NODES = 4'b0001;
    real UPSET_FC = 0.0;

    baolatch_model dut (.*);

    always #1.25 CLK400 = ~CLK400;

    // EXPECTED ACCESS
    `include "phase_table.svh"
    access_t expected = NONE;
    realtime edge_time = -100.0;
    int passed = 0;
    int failed = 0;

    task automatic fail(input string message);
        failed++;
        $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask


    // PHASE TABLE
    // Outputs are read 0.5 ns after each CLK400 rising edge, once they have settled.
    always @(posedge CLK400) begin
        int phase;
        logic [3:0] want, seen;
        #0.5;
        phase = $rtoi(($realtime - edge_time) / 2.5);
        want = (phase >= 0 && phase < 8) ? table_row(expected, phase) : 4'b0000;
        seen = {dut.pre_b, dut.wlen, dut.sae, dut.wen};
        if (RST_N && seen !== want)
            fail($sformatf("phase %0d of %s, {PRE_B,WLEN,SAE,WEN} = %b, expected %b", phase, expected.name(), seen, want));
        else if (RST_N)
            passed++;
    end

    // STIMULUS
    // One CLK50 period from now. Inputs are valid from 1.0 ns before the rising edge to the end
    // of phase 3, and the address and data take other values outside that window.
    task automatic cycle(input logic ce, input logic we, input logic [3:0] address, input logic [15:0] data,
                         input access_t kind, input bit pulse = 1);
        #9.0;
        CE = ce;
        WE = we;
        A = address;
        D = data;
        #1.0;
        if (pulse) CLK50 = 1'b1;
        edge_time = $realtime;
        expected = kind;
        #10.0;
        CLK50 = 1'b0;
        A = ~address;
        D = ~data;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        cycle(1, 1, address, data, WRITE);
    endtask

    // A read's Q is checked at the end of its cycle.
    task automatic read(input logic [3:0] address, input logic [15:0] want);
        cycle(1, 0, address, 16'h0000, READ);
        if (Q !== want)
            fail($sformatf("read of word %0d gave %h, expected %h", address, Q, want));
        else
            passed++;
    endtask

    task automatic idle();
        cycle(0, 0, 4'd0, 16'h0000, NONE);
    endtask

    task automatic strike(input logic [3:0] word, input logic [3:0] bit_index, input logic [3:0] nodes,
                          input real charge);
        UPSET_WORD = word;
        UPSET_BIT = bit_index;
        UPSET_NODES = nodes;
        UPSET_FC = charge;
        UPSET = 1'b1;
        #0.1 UPSET = 1'b0;
    endtask

    initial begin
        #13.3 RST_N = 1'b1;
        #6.7;
        idle();

        // WRITE THEN READ OF ONE ADDRESS
        write(4'd3, 16'ha5a5);
        read(4'd3, 16'ha5a5);
        write(4'd12, 16'h0ff0);
        write(4'd3, 16'h5a5a);
        read(4'd3, 16'h5a5a);
        read(4'd12, 16'h0ff0);

        // CE LOW
        cycle(0, 1, 4'd3, 16'hffff, NONE);
        cycle(0, 0, 4'd12, 16'h0000, NONE);
        read(4'd3, 16'h5a5a);

        // CLK50 LATE BY THREE CLK400 PERIODS
        // The late edge starts nothing, and the next one, now aligned again, reads.
        #7.5;
        cycle(1, 1, 4'd3, 16'h0000, NONE);
        read(4'd3, 16'h5a5a);

        // CLK50 EARLY BY THREE CLK400 PERIODS
        #12.5;
        cycle(1, 1, 4'd3, 16'h0000, NONE);
        write(4'd7, 16'h1357);
        read(4'd7, 16'h1357);

        // STOPPED CLK50
        cycle(1, 1, 4'd7, 16'hffff, NONE, 0);
        cycle(1, 0, 4'd7, 16'h0000, NONE, 0);
        cycle(1, 1, 4'd7, 16'hffff, NONE);
        read(4'd7, 16'h1357);

        // RESET IN THE MIDDLE OF A WRITE
        // Every output falls with RST_N; the interrupted word is written again before it is read.
        fork
            write(4'd5, 16'h1234);
            begin
                #16.0 RST_N = 1'b0;
                #0.5;
                if ({dut.pre_b, dut.wlen, dut.sae, dut.wen} !== 4'b0000)
                    fail($sformatf("{PRE_B,WLEN,SAE,WEN} = %b under reset", {dut.pre_b, dut.wlen, dut.sae, dut.wen}));
                else
                    passed++;
                expected = NONE;
                #3.0 RST_N = 1'b1;
            end
        join
        expected = NONE;
        idle();
        write(4'd5, 16'h8765);
        read(4'd5, 16'h8765);
        read(4'd3, 16'h5a5a);

        // UPSETS DURING A READ
        // Struck after SAE has risen, a bit changes only for the next read; struck before, for this read too.
        // Below its critical charge a node keeps its bit, and an all-off case leaves it unknown.
        write(4'd9, 16'h0001);
        fork
            read(4'd9, 16'h0001);
            #(10.0 + 5.0) strike(4'd9, 4'd0, 4'b0001, 30.0);
        join
        read(4'd9, 16'h0000);
        fork
            read(4'd9, 16'h0001);
            #(10.0 + 0.5) strike(4'd9, 4'd0, 4'b0001, 30.0);
        join
        fork
            read(4'd9, 16'h0001);
            #(10.0 + 5.0) strike(4'd9, 4'd0, 4'b0001, 10.0);
        join
        fork
            read(4'd9, 16'h0001);
            #(10.0 + 5.0) strike(4'd9, 4'd1, 4'b0011, 30.0);
        join
        read(4'd9, 16'b0000_0000_0000_00x1);

        // BACK-TO-BACK WRITE AND READ AFTER THE UPSETS
        write(4'd9, 16'hcafe);
        read(4'd9, 16'hcafe);

        #20.0;
        $display("%0d checks passed", passed);
        $display("failures = %0d", failed);
        if (passed == 0) $fatal(1, "seqbench made no checks");
        $finish;
    end

endmodule
