// Reset test of the sequencer: every output must be known from reset onwards.
`timescale 1ns / 1ps

module resettest;

    logic CLK400 = 1'b0;
    logic CLK50 = 1'b0;
    logic RST_N;  // unknown until power-up drives it low
    logic CE = 1'b0;
    logic WE = 1'b0;
    wire  PRE_B, WLEN, SAE, WEN;

    sequencer dut (.*);

    bit running = 1'b0;
    always #1.25 if (running) CLK400 = ~CLK400;

    // UNKNOWN OUTPUTS
    logic [3:0] unknown = 4'b0000;  // {PRE_B, WLEN, SAE, WEN} seen at X or Z
    int checks = 0;

    task automatic check();
        logic [3:0] outputs = {PRE_B, WLEN, SAE, WEN};
        checks++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("unknown output %0d (3 PRE_B, 2 WLEN, 1 SAE, 0 WEN) at %0.2f ns", bit_index, $realtime);
            end
    endtask

    always @(posedge CLK400) if (RST_N !== 1'bx) #0.5 check();

    task automatic access_cycle(input logic ce, input logic we);
        #9.0;
        CE = ce;
        WE = we;
        #1.0;
        CLK50 = 1'b1;
        #10.0;
        CLK50 = 1'b0;
    endtask

    initial begin
        // POWER-UP UNDER RESET, CLOCKS STOPPED
        RST_N = 1'b0;
        #1.0 check();
        running = 1'b1;

        // RELEASE AT EACH OF 40 OFFSETS, THEN ACCESSES
        for (int step = 0; step < 40; step++) begin
            RST_N = 1'b0;
            #0.3 check();
            fork
                access_cycle(0, 0);
                #(0.1 + 0.5 * step) RST_N = 1'b1;
            join
            access_cycle(0, 0);
            access_cycle(1, 0);
            access_cycle(1, 1);
        end

        // RESET IN THE MIDDLE OF A WRITE, CLOCKS RUNNING
        fork
            access_cycle(1, 1);
            begin
                #14.0 RST_N = 1'b0;
                #0.3 check();
                #3.0 RST_N = 1'b1;
            end
        join
        access_cycle(0, 0);
        access_cycle(1, 0);

        $display("%0d checks", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (checks == 0) $fatal(1, "resettest made no checks");
        $finish;
    end

endmodule
