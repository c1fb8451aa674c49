// Chip-level test of the macro model, clocked and reset as on a chip, with every input check.
`timescale 1ns / 1ps

module chiptest;

    logic CLK400 = 1'b1;
    logic CLK50 = 1'b0;
    logic RST_N = 1'b0;  // low from time 0, so it never has a falling edge there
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
    // CLK400 runs free. CLK50 is CLK400 divided by 8 in a flip-flop and then buffered. The
    // stimulus changes cycle_periods or high_periods for one cycle, and the buffer delay to move
    // one edge against CLK400.
    always #1.25 CLK400 = ~CLK400;

    int divider = 7;        // CLK400 rising edges since the divider's last rising edge
    int cycle_periods = 8;  // returns to 8 at the divider's next rising edge
    int high_periods = 4;
    logic divided = 1'b0;
    realtime buffer_ns = 0.0;

    always @(posedge CLK400)
        if (divider + 1 >= cycle_periods) begin
            divider <= 0;
            cycle_periods <= 8;
            divided <= 1'b1;
        end else begin
            divider <= divider + 1;
            divided <= divider + 1 < high_periods;
        end

    always @(divided)
        CLK50 <= #(buffer_ns) divided;

    // EXPECTED STATE
    // The words and Q that the model must hold, X exactly where it can't know them.
    logic [15:0] words [16];
    logic [15:0] q_want = 'x;
    int checks = 0;
    int failures = 0;
    int expected_errors = 0;
    int expected_warnings = 0;

    initial
        foreach (words[word])
            words[word] = 'x;

    function automatic logic [15:0] merge(input logic [15:0] first, input logic [15:0] second);
        logic [15:0] result;
        for (int index = 0; index < 16; index++)
            result[index] = (first[index] === second[index]) ? first[index] : 1'bx;
        return result;
    endfunction

    function automatic bit contains(input string text, input string part);
        for (int index = 0; index + part.len() <= text.len(); index++)
            if (text.substr(index, index + part.len() - 1) == part)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good)
            fail(message);
    endtask

    // The model merges a doubtful access's words just after the end of phase 3 or the CLK50 fall.
    task automatic check_memory(input string name);
        #0.01;
        for (int word = 0; word < 16; word++)
            check(dut.memory[word] === words[word],
                  $sformatf("%s: word %0d holds %b, expected %b", name, word, dut.memory[word], words[word]));
    endtask

    // The model must have reported exactly the messages provoked so far, and the last one must
    // name the port and the time in ns.
    task automatic expect_messages(input string name, input int errors, input int warnings, input string port = "");
        expected_errors += errors;
        expected_warnings += warnings;
        check(dut.error_count == expected_errors && dut.warning_count == expected_warnings,
              $sformatf("%s: the model reported %0d errors and %0d warnings, expected %0d and %0d (last: %s)",
                        name, dut.error_count, dut.warning_count, expected_errors, expected_warnings, dut.last_message));
        if (port != "")
            check(contains(dut.last_message, port) && contains(dut.last_message, " ns"),
                  $sformatf("%s: the last message names no %s or no time in ns: %s", name, port, dut.last_message));
    endtask

    // QUIET CYCLES
    // While quiet is set, no sequencer output may rise.
    bit quiet = 1'b0;

    always @(posedge CLK400) begin
        #0.5;
        if (quiet)
            check({dut.pre_b, dut.wlen, dut.sae, dut.wen} === 4'b0000,
                  $sformatf("{PRE_B,WLEN,SAE,WEN} = %b in a CE-low cycle", {dut.pre_b, dut.wlen, dut.sae, dut.wen}));
    end

    // STIMULUS
    // Inputs change 1.0 ns before the divider's next rising edge and hold to the end of phase 3
    // or the CLK50 fall, whichever is later. The address and data then take other values.
    realtime edge_time;

    task automatic await_setup();
        do @(negedge CLK400); while (divider + 1 < cycle_periods);
        #0.25;
    endtask

    task automatic access(input logic ce, input logic we, input logic [3:0] address, input logic [15:0] data);
        await_setup();
        CE = ce;
        WE = we;
        A = address;
        D = data;
        @(posedge CLK50);
        edge_time = $realtime;
        @(negedge CLK50);
        if ($realtime < edge_time + 10.0)
            #(edge_time + 10.0 - $realtime);
        A = ~address;
        D = ~data;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        access(1'b1, 1'b1, address, data);
        words[address] = data;
    endtask

    // Q is checked once CLK50 has fallen.
    task automatic read(input logic [3:0] address);
        access(1'b1, 1'b0, address, 16'h0000);
        q_want = words[address];
        check(Q === q_want, $sformatf("read of word %0d gave %b, expected %b", address, Q, q_want));
    endtask

    task automatic idle(input logic we = 1'b0, input logic [3:0] address = 4'd0, input logic [15:0] data = 16'h0000);
        access(1'b0, we, address, data);
    endtask

    task automatic strike(input logic [3:0] word, input logic [3:0] bit_index, input real charge);
        UPSET_WORD = word;
        UPSET_BIT = bit_index;
        UPSET_NODES = 4'b0001;
        UPSET_FC = charge;
        #0.1 UPSET = 1'b1;
        #0.1 UPSET = 1'b0;
    endtask

    function automatic logic [15:0] checkerboard(input int word, input bit inverse);
        return (word[0] ^ inverse) ? 16'haaaa : 16'h5555;
    endfunction

    // TIMING FILE CASES
    // The file's error comes at time 0 and the reset warning just after it. The model then runs
    // with zero delays.
    task automatic file_case(input string name);
        #5.0;
        expect_messages(name, 1, 1);
        #8.3 RST_N = 1'b1;
        idle();
        write(4'd6, 16'h6a6a);
        read(4'd6);
        check_memory(name);
        expect_messages(name, 0, 0);
    endtask

    // CASES
    initial begin
        string name;
        if (!$value$plusargs("case=%s", name))
            name = "main";
        if (name == "main")
            main_case();
        else if (name == "corner_mismatch" || name == "corner_missing")
            file_case(name);
        else
            fail($sformatf("no case %s", name));
        $display("chip_checks = %0d", checks);
        $display("expected_errors = %0d", expected_errors);
        $display("expected_warnings = %0d", expected_warnings);
        $display("failures = %0d", failures);
        if (checks == 0) $fatal(1, "chiptest made no checks");
        $finish;
    end

    task automatic main_case();
        real infinity, not_a_number;
        infinity = $bitstoreal(64'h7ff0000000000000);
        not_a_number = $bitstoreal(64'h7ff8000000000000);

        // RESET HELD FROM TIME 0
        #5.0;
        expect_messages("reset held from time 0", 0, 1, "RST_N");
        check({dut.pre_b, dut.wlen, dut.sae, dut.wen} === 4'b0000, "outputs not reset under a reset held from time 0");
        #8.3 RST_N = 1'b1;

        // FIRST ACCESS AFTER RESET
        // The first edge after RST_N rises starts nothing, so this write is lost.
        access(1'b1, 1'b1, 4'd0, 16'h1111);
        check_memory("first access after reset");
        expect_messages("first access after reset", 0, 1, "CE");

        // CHECKERBOARD
        for (int word = 0; word < 16; word++)
            write(word, checkerboard(word, 1'b0));
        for (int word = 0; word < 16; word++)
            read(word);
        for (int word = 0; word < 16; word++)
            write(word, checkerboard(word, 1'b1));
        for (int word = 0; word < 16; word++)
            read(word);
        check_memory("checkerboard");

        // BACK-TO-BACK WRITES AND READS
        write(4'd3, 16'h1234);
        read(4'd3);
        write(4'd3, 16'h4321);
        write(4'd4, 16'h0f0f);
        read(4'd3);
        read(4'd4);
        check_memory("back-to-back");
        expect_messages("clean accesses", 0, 0);

        // CE-LOW CYCLES
        // After a write and after a read, with WE, A and D moving, no output rises and Q holds.
        write(4'd5, 16'h5005);
        quiet = 1'b1;
        idle(1'b1, 4'd5, 16'hffff);
        idle(1'b0, 4'd6, 16'h0000);
        quiet = 1'b0;
        read(4'd5);
        quiet = 1'b1;
        idle(1'b1, 4'd7, 16'h0000);
        idle(1'b1, 4'd5, 16'h0000);
        quiet = 1'b0;
        check(Q === q_want, "Q moved in a CE-low cycle");
        check_memory("CE-low cycles");
        expect_messages("CE-low cycles", 0, 0);

        // CE RISING LATE IN A CE-LOW CYCLE
        // CLK50 stays high for five CLK400 periods, and CE, WE, A and D move 10.2 ns after its
        // edge, past their hold, while it is still high. The edge found CE low, so no output rises.
        high_periods = 5;
        quiet = 1'b1;
        await_setup();
        CE = 1'b0;
        WE = 1'b0;
        A = 4'd5;
        D = 16'h0000;
        @(posedge CLK50);
        #10.2;
        CE = 1'b1;
        WE = 1'b1;
        D = 16'hffff;
        @(negedge CLK50);
        high_periods = 4;
        #1.0 quiet = 1'b0;
        read(4'd5);
        check_memory("CE rising late in a CE-low cycle");
        expect_messages("CE rising late in a CE-low cycle", 0, 0);

        // UNKNOWN CE, WE AND A
        // A write with unknown CE may or may not happen, and one with unknown WE may be a read
        // instead. An unknown address bit may select either word.
        access(1'bx, 1'b1, 4'd5, 16'h00ff);
        words[5] = merge(words[5], 16'h00ff);
        check_memory("unknown CE");
        expect_messages("unknown CE", 1, 0, "CE");
        access(1'b1, 1'bx, 4'd6, 16'h0ff0);
        q_want = merge(q_want, words[6]);
        words[6] = merge(words[6], 16'h0ff0);
        check(Q === q_want, $sformatf("unknown WE: Q is %b, expected %b", Q, q_want));
        check_memory("unknown WE");
        expect_messages("unknown WE", 1, 0, "WE");
        access(1'b1, 1'b1, 4'b10x0, 16'hffff);
        words[8] = merge(words[8], 16'hffff);
        words[10] = merge(words[10], 16'hffff);
        check_memory("unknown A");
        expect_messages("unknown A", 1, 0, "A is");
        read(4'd5);
        read(4'd6);
        read(4'd8);
        read(4'd10);
        foreach (words[word])
            write(word, 16'h0101 * word);
        check_memory("rewrite after unknown inputs");
        expect_messages("reads after unknown inputs", 0, 0);

        // FAR END OF THE WINDOW
        // A buffer of 0.69 ns after the divider, just inside the largest lag the datasheet accepts.
        buffer_ns = 0.69;
        for (int word = 0; word < 4; word++)
            write(word, ~(16'h1111 * word));
        for (int word = 0; word < 4; word++)
            read(word);
        buffer_ns = 0.0;
        check_memory("far end of the window");
        expect_messages("far end of the window", 0, 0);

        // CLK50 LAGGING BY 1.0 NS
        // The access runs with phase 0 cut short, and the sequencer's sample decides the next
        // access, which the macro may start or not.
        buffer_ns = 1.0;
        access(1'b1, 1'b1, 4'd2, 16'hbeef);
        buffer_ns = 0.0;
        words[2] = merge(words[2], 16'hbeef);
        expect_messages("lag of 1.0 ns", 1, 0, "CLK50");
        access(1'b1, 1'b0, 4'd2, 16'h0000);
        q_want = merge(q_want, words[2]);
        check(Q === q_want, $sformatf("read after a lag of 1.0 ns: Q is %b, expected %b", Q, q_want));
        expect_messages("access after a lag of 1.0 ns", 1, 0, "CLK50");
        read(4'd2);
        check_memory("lag of 1.0 ns");

        // CLK50 LEADING BY 0.3 NS
        buffer_ns = 2.2;
        access(1'b1, 1'b0, 4'd1, 16'h0000);
        buffer_ns = 0.0;
        q_want = 'x;
        check(Q === q_want, $sformatf("read with a lead of 0.3 ns: Q is %b, expected %b", Q, q_want));
        expect_messages("lead of 0.3 ns", 1, 0, "CLK50");
        access(1'b1, 1'b1, 4'd1, 16'h7777);
        words[1] = merge(words[1], 16'h7777);
        expect_messages("access after a lead of 0.3 ns", 1, 0, "CLK50");
        read(4'd1);
        check_memory("lead of 0.3 ns");
        foreach (words[word])
            write(word, 16'h0101 * word);

        // CLK50 LATE BY THREE CLK400 PERIODS
        cycle_periods = 11;
        write(4'd12, 16'hc0c0);
        read(4'd12);
        expect_messages("late CLK50", 0, 1, "CLK50");

        // STOPPED CLK50
        // Inputs move while CLK50 is stopped for two cycles; the edge after the stop runs.
        cycle_periods = 24;
        #20.0;
        CE = 1'b1;
        WE = 1'b1;
        A = 4'd12;
        D = 16'hffff;
        #10.0 WE = 1'b0;
        read(4'd12);
        check_memory("stopped CLK50");
        expect_messages("stopped CLK50", 0, 1, "CLK50");

        // CLK50 EARLY BY THREE CLK400 PERIODS
        // The precharge is cut short, so the read gives X and the write may or may not take.
        cycle_periods = 5;
        access(1'b1, 1'b0, 4'd3, 16'h0000);
        check(Q === 16'hxxxx, $sformatf("early read: Q is %b, expected all X", Q));
        expect_messages("early read", 1, 0, "CLK50");
        read(4'd3);
        cycle_periods = 5;
        access(1'b1, 1'b1, 4'd13, 16'h3c3c);
        words[13] = merge(words[13], 16'h3c3c);
        expect_messages("early write", 1, 0, "CLK50");
        check_memory("early CLK50");

        // CLK50 HIGH FOR TWO CLK400 PERIODS
        // The phases run from CLK400, so the write takes.
        high_periods = 2;
        write(4'd14, 16'h5a5a);
        high_periods = 4;
        read(4'd14);
        check_memory("CLK50 high for two periods");
        expect_messages("CLK50 high for two periods", 0, 1, "CLK50");

        // UPSETS WITH NO CHARGE
        strike(4'd0, 4'd3, infinity);
        words[0][3] = 1'bx;
        expect_messages("infinite charge", 1, 0, "UPSET_FC");
        strike(4'd0, 4'd4, not_a_number);
        words[0][4] = 1'bx;
        expect_messages("charge not a number", 1, 0, "UPSET_FC");
        read(4'd0);
        check_memory("upsets with no charge");

        // RESET WITH AN EDGE
        // RST_N falls in a CE-low cycle. The first edge after it rises starts nothing.
        idle();
        RST_N = 1'b0;
        #1.0;
        check({dut.pre_b, dut.wlen, dut.sae, dut.wen} === 4'b0000, "outputs not reset");
        #5.0 RST_N = 1'b1;
        access(1'b1, 1'b1, 4'd9, 16'h9999);
        check_memory("first access after a reset with an edge");
        expect_messages("first access after a reset with an edge", 0, 1, "CE");
        write(4'd9, 16'h9999);
        read(4'd9);
        idle();
        check_memory("end");
        expect_messages("end", 0, 0);
    endtask

endmodule
