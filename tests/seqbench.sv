// Self-checking bench of the sequencer inside the macro model.
`timescale 1ns / 1ps

module seqbench;

    logic CLK400 = 1'b1;
    logic CLK50 = 1'b0;
    logic RST_N;  // unknown until it falls at 0.5 ns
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

    // CLOCKS
    // CLK50 is CLK400 divided by 8 in a flip-flop, so it rises in the CLK400 edge's time step
    // but after it, as on a chip. The stimulus lengthens or shortens one cycle through
    // cycle_periods, which returns to 8 at the next CLK50 rising edge.
    always #1.25 CLK400 = ~CLK400;

    int divider = 7;        // CLK400 rising edges since the last CLK50 rising edge
    int cycle_periods = 8;

    always @(posedge CLK400)
        if (divider + 1 >= cycle_periods) begin
            divider <= 0;
            cycle_periods <= 8;
            CLK50 <= 1'b1;
        end else begin
            divider <= divider + 1;
            CLK50 <= divider + 1 < 4;
        end

    // EXPECTED ACCESS
    `include "phase_table.svh"
    access_t expected = NONE;
    realtime edge_time = -100.0;
    int passed = 0;
    int failed = 0;
    int expected_errors = 0;
    int expected_warnings = 0;

    task automatic fail(input string message);
        failed++;
        $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask

    // The model must have reported exactly the messages that the bench provoked so far.
    task automatic expect_messages(input string name, input int errors, input int warnings);
        expected_errors += errors;
        expected_warnings += warnings;
        if (dut.error_count !== expected_errors || dut.warning_count !== expected_warnings)
            fail($sformatf("%s: the model reported %0d errors and %0d warnings, expected %0d and %0d",
                           name, dut.error_count, dut.warning_count, expected_errors, expected_warnings));
        else
            passed++;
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
    // Inputs change 1.0 ns before the divider's next rising edge and hold to the end of phase 3,
    // and the address and data take other values once CLK50 has fallen.
    task automatic await_setup();
        do @(negedge CLK400); while (divider + 1 < cycle_periods);
        #0.25;
    endtask

    task automatic cycle(input logic ce, input logic we, input logic [3:0] address, input logic [15:0] data,
                         input access_t kind);
        await_setup();
        CE = ce;
        WE = we;
        A = address;
        D = data;
        @(posedge CLK50);
        edge_time = $realtime;
        expected = kind;
        @(negedge CLK50);
        A = ~address;
        D = ~data;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        cycle(1, 1, address, data, WRITE);
    endtask

    // A read's Q is checked when CLK50 falls.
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
        #0.5 RST_N = 1'b0;
        #12.8 RST_N = 1'b1;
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
        expect_messages("clean accesses", 0, 0);

        // CLK50 LATE BY THREE CLK400 PERIODS
        // The count has stopped and waits, so the late edge runs its access.
        cycle_periods = 11;
        write(4'd7, 16'h2468);
        read(4'd7, 16'h2468);
        expect_messages("late CLK50", 0, 1);

        // CLK50 EARLY BY THREE CLK400 PERIODS
        // The count has passed phase 4, so the early edge runs its access too, but with the
        // precharge cut short the model can't know what it reads.
        cycle_periods = 5;
        read(4'd7, 16'hxxxx);
        write(4'd7, 16'h1357);
        read(4'd7, 16'h1357);
        expect_messages("early CLK50", 1, 0);

        // STOPPED CLK50
        // Inputs move while CLK50 is stopped low for two cycles, and the first edge after the stop
        // runs its access.
        cycle_periods = 24;
        #20.0;
        CE = 1'b1;
        WE = 1'b1;
        A = 4'd7;
        D = 16'hffff;
        #10.0 WE = 1'b0;
        read(4'd7, 16'h1357);
        expect_messages("stopped CLK50", 0, 1);

        // RESET IN THE MIDDLE OF A WRITE
        // Every output falls with RST_N. The interrupted word is unknown, and it is written again
        // before it is read.
        fork
            write(4'd5, 16'h1234);
            begin
                @(posedge CLK50);
                #6.0 RST_N = 1'b0;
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
        expect_messages("reset during a write", 0, 1);

        // UPSETS DURING A READ
        // Struck after SAE has risen, a bit changes only for the next read; struck before, for this read too.
        // Below its critical charge a node keeps its bit, and an all-off case leaves it unknown.
        write(4'd9, 16'h0001);
        fork
            read(4'd9, 16'h0001);
            begin
                @(posedge CLK50);
                #5.0 strike(4'd9, 4'd0, 4'b0001, 30.0);
            end
        join
        read(4'd9, 16'h0000);
        fork
            read(4'd9, 16'h0001);
            begin
                @(posedge CLK50);
                #0.5 strike(4'd9, 4'd0, 4'b0001, 30.0);
            end
        join
        fork
            read(4'd9, 16'h0001);
            begin
                @(posedge CLK50);
                #5.0 strike(4'd9, 4'd0, 4'b0001, 10.0);
            end
        join
        fork
            read(4'd9, 16'h0001);
            begin
                @(posedge CLK50);
                #5.0 strike(4'd9, 4'd1, 4'b0011, 30.0);
            end
        join
        read(4'd9, 16'b0000_0000_0000_00x1);

        // BACK-TO-BACK WRITE AND READ AFTER THE UPSETS
        write(4'd9, 16'hcafe);
        read(4'd9, 16'hcafe);
        expect_messages("upsets", 0, 0);

        idle();
        $display("seqbench_checks = %0d", passed);
        $display("expected_errors = %0d", expected_errors);
        $display("expected_warnings = %0d", expected_warnings);
        $display("failures = %0d", failed);
        if (passed == 0) $fatal(1, "seqbench made no checks");
        $finish;
    end

endmodule
