// Timed real-number model of the baolatch macro with a soft-error upset port.
`timescale 1ns / 1ps

module baolatch_model (
    input  logic        CLK400,
    input  logic        CLK50,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        UPSET,
    input  logic [3:0]  UPSET_WORD,
    input  logic [3:0]  UPSET_BIT,
    input  logic [3:0]  UPSET_NODES,  // bit 0 is I1, bit 3 is I4
    input  real         UPSET_FC      // charge on each struck node, fC
);

    // INTERFACE TIMING
    localparam realtime SETUP_NS = 1.0;
    localparam realtime HOLD_NS = 10.0;      // end of phase 3
    localparam realtime WINDOW_NS = 0.7;     // largest lag of CLK50 behind its CLK400 rising edge
    localparam realtime SETTLE_NS = 0.001;   // clock checks wait until the edge's time step is over
    localparam int CYCLE_PERIODS = 8;        // CLK400 periods in a CLK50 cycle
    localparam int HIGH_PERIODS = 4;         // CLK400 periods with CLK50 high
    localparam int SPLIT_POINTS = 10;
    localparam int SENSE_POINTS = 5;

    // MESSAGES
    int error_count = 0;      // read by testbenches
    int warning_count = 0;
    string last_message = "";

    function automatic string ns(input realtime moment);
        return $sformatf("%0.3f ns", moment);
    endfunction

    task automatic report_error(input string message);
        error_count++;
        last_message = message;
        $error("baolatch_model: %s", message);
    endtask

    task automatic report_warning(input string message);
        warning_count++;
        last_message = message;
        $warning("baolatch_model: %s", message);
    endtask

    // SEQUENCER
    // The sequencer's reset is the model's own copy of RST_N, so that a reset held low from
    // time 0, which gives the flops no falling edge in simulation, can still be applied.
    logic reset_n = 1'b1;
    wire pre_b, wlen, sae, wen;

    sequencer control (
        .CLK400(CLK400), .CLK50(CLK50), .RST_N(reset_n), .CE(CE), .WE(WE),
        .PRE_B(pre_b), .WLEN(wlen), .SAE(sae), .WEN(wen)
    );

    // The sequencer's flip-flops that only a reset edge sets. Its latches reset on the level, and
    // done is reset again by each CLK50 fall, so its outputs can be known while these are not.
    wire [3:0] sequencer_flops = {control.sample, control.run, control.count};

    // STORAGE
    logic [15:0] memory [16];

    initial begin
        foreach (memory[word])
            memory[word] = 'x;
        Q = 'x;
    end

    // TIMING PARAMETERS
    // All times in ns. Each is measured at the simulated corner by the model bench and read from +timing.
    real wlen_ns;                       // CLK50 edge to WLEN at the decoder
    real wl_ns;                         // WLEN to the critical wordline
    real sae_ns;                        // phase 1 CLK400 edge to SAE at the columns
    real split_ns [SPLIT_POINTS];       // time after the wordline rise
    real split1_mv [SPLIT_POINTS];      // bitline split reading 1 at split_ns
    real split0_mv [SPLIT_POINTS];
    real sense_mv [SENSE_POINTS];       // split given to the sense amplifier
    real sense1_ns [SENSE_POINTS];      // SAE to the StrongARM decision, reading 1
    real sense0_ns [SENSE_POINTS];
    real out1_ns, out0_ns;              // decision to Q at 50%
    real write1_ns, write0_ns;          // wordline rise to all four nodes flipped
    bit timed = 1'b0;

    // Both tables are clamped at their ends, and the split is zero at the wordline rise.
    function automatic real split_at(input real time_ns, input logic value);
        real low_time, low, high;
        if (time_ns <= 0.0)
            return 0.0;
        low_time = 0.0;
        low = 0.0;
        for (int index = 0; index < SPLIT_POINTS; index++) begin
            high = value ? split1_mv[index] : split0_mv[index];
            if (time_ns <= split_ns[index])
                return low + (high - low) * (time_ns - low_time) / (split_ns[index] - low_time);
            low_time = split_ns[index];
            low = high;
        end
        return low;
    endfunction

    function automatic real sense_at(input real split, input logic value);
        real low, high;
        low = value ? sense1_ns[0] : sense0_ns[0];
        if (split <= sense_mv[0])
            return low;
        for (int index = 1; index < SENSE_POINTS; index++) begin
            high = value ? sense1_ns[index] : sense0_ns[index];
            if (split <= sense_mv[index])
                return low + (high - low) * (split - sense_mv[index - 1]) / (sense_mv[index] - sense_mv[index - 1]);
            low = high;
        end
        return low;
    endfunction

    // Parameter slots: seven scalars, then the split table, then the sense table.
    localparam int PARAMETERS = 7 + 3 * SPLIT_POINTS + 3 * SENSE_POINTS;

    function automatic string parameter_name(input int slot);
        string scalars [7] = '{"wlen_ns", "wl_ns", "sae_ns", "out1_ns", "out0_ns", "write1_ns", "write0_ns"};
        string split_names [3] = '{"split_ns", "split1_mv", "split0_mv"};
        string sense_names [3] = '{"sense_mv", "sense1_ns", "sense0_ns"};
        if (slot < 7)
            return scalars[slot];
        slot -= 7;
        if (slot < 3 * SPLIT_POINTS)
            return $sformatf("%s_%0d", split_names[slot / SPLIT_POINTS], slot % SPLIT_POINTS);
        slot -= 3 * SPLIT_POINTS;
        return $sformatf("%s_%0d", sense_names[slot / SENSE_POINTS], slot % SENSE_POINTS);
    endfunction

    task set_parameter(input int slot, input real value);
        int index;
        case (slot)
            0: wlen_ns = value;
            1: wl_ns = value;
            2: sae_ns = value;
            3: out1_ns = value;
            4: out0_ns = value;
            5: write1_ns = value;
            6: write0_ns = value;
            default: begin
                index = slot - 7;
                if (index < SPLIT_POINTS) split_ns[index] = value;
                else if (index < 2 * SPLIT_POINTS) split1_mv[index - SPLIT_POINTS] = value;
                else if (index < 3 * SPLIT_POINTS) split0_mv[index - 2 * SPLIT_POINTS] = value;
                else begin
                    index -= 3 * SPLIT_POINTS;
                    if (index < SENSE_POINTS) sense_mv[index] = value;
                    else if (index < 2 * SENSE_POINTS) sense1_ns[index - SENSE_POINTS] = value;
                    else sense0_ns[index - 2 * SENSE_POINTS] = value;
                end
            end
        endcase
    endtask


    // The file must name its corner and give every parameter exactly once, so a short, garbled or
    // foreign file is never run. After any error every delay is zero.
    string corner = "tt";
    bit corner_given = 1'b0;   // +corner was on the command line

    task read_timing(input string path);
        int handle, fields, line_number, slot, errors;
        string line, name, file_corner;
        real value;
        bit seen [PARAMETERS];

        handle = $fopen(path, "r");
        if (handle == 0) begin
            report_error($sformatf("+timing file %s can't be read", path));
            return;
        end
        errors = 0;
        line_number = 0;
        file_corner = "";
        while ($fgets(line, handle) != 0) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            name = "";
            void'($sscanf(line, "%s", name));
            if (name == "corner") begin
                if (file_corner != "" || $sscanf(line, "%s %s", name, file_corner) != 2) begin
                    report_error($sformatf("%s line %0d is not one 'corner NAME': %s", path, line_number, line));
                    errors++;
                end
                continue;
            end
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2 || value != value) begin
                report_error($sformatf("%s line %0d is not 'name value': %s", path, line_number, line));
                errors++;
                continue;
            end
            slot = -1;
            for (int candidate = 0; candidate < PARAMETERS; candidate++)
                if (name == parameter_name(candidate))
                    slot = candidate;
            if (slot < 0) begin
                report_error($sformatf("%s line %0d names no timing parameter: %s", path, line_number, name));
                errors++;
            end else if (seen[slot]) begin
                report_error($sformatf("%s gives %s twice", path, name));
                errors++;
            end else begin
                seen[slot] = 1'b1;
                set_parameter(slot, value);
            end
        end
        $fclose(handle);

        // CORNER
        if (file_corner == "") begin
            report_error($sformatf("+timing file %s names no corner (a line 'corner NAME')", path));
            errors++;
        end else if (!is_corner(file_corner)) begin
            report_error($sformatf("+timing file %s names corner %s, which is not one of tt, ss, ff, sf, fs", path, file_corner));
            errors++;
        end else if (corner_given && file_corner != corner) begin
            report_error($sformatf("+timing file %s was measured at corner %s, but +corner=%s", path, file_corner, corner));
            errors++;
        end else
            corner = file_corner;

        for (int candidate = 0; candidate < PARAMETERS; candidate++)
            if (!seen[candidate]) begin
                report_error($sformatf("%s has no %s", path, parameter_name(candidate)));
                errors++;
            end
        for (int index = 1; index < SPLIT_POINTS; index++)
            if (split_ns[index] <= split_ns[index - 1]) begin
                report_error($sformatf("%s split_ns_%0d does not rise", path, index));
                errors++;
            end
        for (int index = 1; index < SENSE_POINTS; index++)
            if (sense_mv[index] <= sense_mv[index - 1]) begin
                report_error($sformatf("%s sense_mv_%0d does not rise", path, index));
                errors++;
            end
        timed = (errors == 0);
        if (!timed)
            $display("baolatch_model: the +timing file has errors, so every delay is zero");
    endtask

    // CRITICAL CHARGE TABLE
    // One entry a case: index {stored, node mask}. The table is read at the first upset, so a
    // simulation that injects none needs no table.
    typedef enum {MISSING, NONE, FLIP, UNKNOWN, UNSEARCHED} outcome_t;
    string qcrit_path = "qcrit/qcrit.csv";
    bit qcrit_read = 1'b0;
    bit qcrit_good = 1'b0;
    real qcrit_fc [32];
    outcome_t qcrit_above [32];

    function automatic string node_name(input logic [3:0] nodes);
        string name;
        name = "";
        for (int node = 0; node < 4; node++)
            if (nodes[node]) begin
                if (name == "")
                    name = $sformatf("I%0d", node + 1);
                else
                    name = $sformatf("%s+I%0d", name, node + 1);
            end
        return name;
    endfunction

    function automatic int node_mask(input string name);
        for (int mask = 1; mask < 16; mask++)
            if ($countones(mask) <= 2 && node_name(mask) == name)
                return mask;
        return -1;
    endfunction

    function automatic bit is_corner(input string name);
        return name == "tt" || name == "ss" || name == "ff" || name == "sf" || name == "fs";
    endfunction

    function automatic bit is_number(input string text);
        bit digits = 1'b0;
        if (text.len() == 0)
            return 1'b0;
        for (int index = 0; index < text.len(); index++) begin
            byte character = text[index];
            if (character >= "0" && character <= "9")
                digits = 1'b1;
            else if (character != "." && character != "e" && character != "E" && character != "+" && character != "-")
                return 1'b0;
        end
        return digits;
    endfunction

    function automatic bit has_failure(input string note);
        for (int index = 0; index + 4 <= note.len(); index++)
            if (note.substr(index, index + 3) == "fail")
                return 1'b1;
        return 1'b0;
    endfunction

    task read_qcrit();
        int handle, line_number, rows, mask, stored, count;
        string line, header, fields [$], field;
        real charge;

        qcrit_read = 1'b1;
        foreach (qcrit_above[index])
            qcrit_above[index] = MISSING;
        handle = $fopen(qcrit_path, "r");
        if (handle == 0) begin
            report_error($sformatf("+qcrit table %s can't be read (first upset at %s)", qcrit_path, ns($realtime)));
            return;
        end
        qcrit_good = 1'b1;
        header = "";
        line_number = 0;
        rows = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            if (header == "") begin
                header = line;
                if (header != "corner,temp,nodes,stored,qcrit_fc,above,steps,note") begin
                    report_error($sformatf("%s line %0d is not the expected header: %s", qcrit_path, line_number, line));
                    qcrit_good = 1'b0;
                    break;
                end
                continue;
            end

            // SPLIT ON COMMAS
            fields.delete();
            field = "";
            for (int index = 0; index < line.len(); index++)
                if (line[index] == ",") begin
                    fields.push_back(field);
                    field = "";
                end else
                    field = {field, line.substr(index, index)};
            fields.push_back(field);
            count = fields.size();
            if (count != 8) begin
                report_error($sformatf("%s line %0d has %0d fields, not 8", qcrit_path, line_number, count));
                qcrit_good = 1'b0;
                continue;
            end
            if (!is_corner(fields[0])) begin
                report_error($sformatf("%s line %0d names no corner: %s", qcrit_path, line_number, fields[0]));
                qcrit_good = 1'b0;
                continue;
            end
            if (fields[0] != corner)
                continue;

            mask = node_mask(fields[2]);
            stored = (fields[3] == "0") ? 0 : (fields[3] == "1") ? 1 : -1;
            if (mask < 0 || stored < 0) begin
                report_error($sformatf("%s line %0d has nodes %s and stored %s", qcrit_path, line_number, fields[2], fields[3]));
                qcrit_good = 1'b0;
                continue;
            end
            if (qcrit_above[{stored[0], mask[3:0]}] != MISSING) begin
                report_error($sformatf("%s line %0d repeats %s storing %0d at %s", qcrit_path, line_number, fields[2], stored, corner));
                qcrit_good = 1'b0;
                continue;
            end

            // An empty charge means no upset up to the search's top charge, and must say none. A search
            // whose strikes failed says so in its note, and its case can't be used.
            if (fields[4] == "" && fields[5] == "none") begin
                qcrit_above[{stored[0], mask[3:0]}] = has_failure(fields[7]) ? UNSEARCHED : NONE;
                qcrit_fc[{stored[0], mask[3:0]}] = 0.0;
            end else if (is_number(fields[4]) && (fields[5] == "flip" || fields[5] == "x")) begin
                charge = fields[4].atoreal();
                if (charge <= 0.0) begin
                    report_error($sformatf("%s line %0d has a critical charge of %s fC", qcrit_path, line_number, fields[4]));
                    qcrit_good = 1'b0;
                    continue;
                end
                qcrit_fc[{stored[0], mask[3:0]}] = charge;
                qcrit_above[{stored[0], mask[3:0]}] = (fields[5] == "flip") ? FLIP : UNKNOWN;
            end else begin
                report_error($sformatf("%s line %0d pairs charge '%s' with above '%s'", qcrit_path, line_number, fields[4], fields[5]));
                qcrit_good = 1'b0;
                continue;
            end
            rows++;
        end
        $fclose(handle);
        if (header == "") begin
            report_error($sformatf("%s has no header line", qcrit_path));
            qcrit_good = 1'b0;
        end else if (rows == 0) begin
            report_error($sformatf("%s has no row for corner %s", qcrit_path, corner));
            qcrit_good = 1'b0;
        end
    endtask

    // PLUSARGS
    // Without +corner the timing file's corner is taken.
    initial begin
        string timing_path;
        corner_given = $value$plusargs("corner=%s", corner);
        if (corner_given && !is_corner(corner))
            report_error($sformatf("+corner=%s is not one of tt, ss, ff, sf, fs", corner));
        void'($value$plusargs("qcrit=%s", qcrit_path));
        if ($value$plusargs("timing=%s", timing_path))
            read_timing(timing_path);
        else
            $display("baolatch_model: no +timing file, so every delay is zero");
    end

    // HELPERS
    // Reduction XOR is X when any bit is X or Z. Icarus 13's $isunknown gave 1 on a concatenation
    // of known sequencer outputs, so it is not used.
    function automatic bit known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    // Bits on which two outcomes differ become X.
    function automatic logic [15:0] merge(input logic [15:0] first, input logic [15:0] second);
        logic [15:0] result;
        for (int index = 0; index < 16; index++)
            result[index] = (first[index] === second[index]) ? first[index] : 1'bx;
        return result;
    endfunction

    // An unknown address bit selects both words.
    function automatic bit selects(input logic [3:0] address, input int word);
        for (int index = 0; index < 4; index++)
            if ((address[index] === 1'b0 && word[index]) || (address[index] === 1'b1 && !word[index]))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic [15:0] word_at(input logic [3:0] address);
        logic [15:0] result;
        bit first = 1'b1;
        for (int word = 0; word < 16; word++)
            if (selects(address, word)) begin
                result = first ? memory[word] : merge(result, memory[word]);
                first = 1'b0;
            end
        return result;
    endfunction

    // ACCESS RECORD
    // Each CLK50 edge opens a record of what its access could do. An access that may or may not
    // run, or run as a read or a write, is EITHER; one that runs with a result no measurement
    // covers is SPOILED. Closing the record merges the outcomes that the model can't choose
    // between, so the words and Q keep a bit only where every outcome agrees.
    typedef enum {CLEAR, EITHER, SPOILED} doubt_t;
    bit record_open = 1'b0;
    int record_number = 0;
    realtime record_edge;
    logic record_ce, record_we;
    logic [3:0] record_a;
    logic [15:0] record_d, record_q;
    logic [15:0] record_words [16];  // the words at the edge
    bit record_may_run;              // the sequencer or the macro may start this access
    bit record_started;              // an output rose during the record
    int record_rises;                // CLK400 rising edges up to the edge
    doubt_t record_doubt;

    task automatic doubt(input doubt_t level);
        if (record_open && level > record_doubt)
            record_doubt = level;
    endtask

    task automatic close_access();
        bit may_write, may_read, first;
        logic [15:0] read_word;
        record_open = 1'b0;
        if (record_doubt == CLEAR || !(record_may_run || record_started))
            return;
        may_write = record_ce !== 1'b0 && record_we !== 1'b0;
        may_read = record_ce !== 1'b0 && record_we !== 1'b1;
        first = 1'b1;
        for (int word = 0; word < 16; word++)
            if (selects(record_a, word)) begin
                read_word = first ? record_words[word] : merge(read_word, record_words[word]);
                first = 1'b0;
                if (may_write)
                    memory[word] = merge(merge(record_words[word], memory[word]), record_d);
            end
        if (may_read)
            Q = (record_doubt == SPOILED) ? 16'bx : merge(merge(record_q, Q), read_word);
    endtask

    // The record stays open to the end of phase 3, or while CLK50 is high after it.
    task automatic close_later(input int number);
        #(HOLD_NS);
        if (CLK50 === 1'b1)
            @(negedge CLK50);
        #(2 * SETTLE_NS);
        if (record_open && record_number == number)
            close_access();
    endtask

    // RESET
    int edges = 0;                  // CLK50 edges since RST_N rose
    bit previous_high = 1'b0;       // CLK400 was high just after the last edge, so the sequencer starts the next access
    bit previous_outside = 1'b0;    // the last edge was outside the window, so the macro may start the next access or not
    bit previous_raced = 1'b0;      // the sequencer's sample of the last edge disagreed with the clocks
    realtime previous_edge = 0.0;
    int previous_rises = 0;

    always @(RST_N) begin
        if (RST_N === 1'b1 && !known(sequencer_flops))
            report_error($sformatf("RST_N rose at %s, but the sequencer was never reset, so its count, run and sample flops are unknown", ns($realtime)));
        else if (!known(RST_N))
            report_error($sformatf("RST_N is %b at %s", RST_N, ns($realtime)));
        reset_n = RST_N;
        if (RST_N !== 1'b1) begin
            if (record_open && record_started) begin
                report_warning($sformatf("RST_N fell at %s during the access of the CLK50 edge at %s, which leaves its result unknown",
                                         ns($realtime), ns(record_edge)));
                record_doubt = SPOILED;
            end
            if (record_open)
                close_access();
            edges = 0;
            previous_high = 1'b0;
            previous_outside = 1'b0;
            previous_raced = 1'b0;
        end
    end

    // A reset held from time 0 has no falling edge, so the flops never see it. The macro resets
    // on the level, and so does the model, one step later.
    initial begin
        #(SETTLE_NS);
        if (RST_N === 1'b0 && !known(sequencer_flops)) begin
            report_warning($sformatf("RST_N has been low from 0.000 ns with no falling edge, so the sequencer's flops were never reset; the model resets them at %s, as the macro would",
                                     ns($realtime)));
            reset_n = 1'b1;
            #0 reset_n = 1'b0;
        end
    end

    // CLOCK HISTORY
    realtime clk400_rise = -1.0e9;    // last CLK400 rising edge
    realtime clk400_before = -1.0e9;  // the one before it
    int clk400_rises = 0;

    always @(posedge CLK400) if (CLK400 === 1'b1) begin
        clk400_before = clk400_rise;
        clk400_rise = $realtime;
        clk400_rises++;
    end

    // INPUT HISTORY
    realtime ce_change = -1.0e9, we_change = -1.0e9, a_change = -1.0e9, d_change = -1.0e9;
    logic ce_last = 1'bx, we_last = 1'bx, ce_before = 1'bx, we_before = 1'bx;
    logic [3:0] a_last = 'x, a_before = 'x;
    logic [15:0] d_last = 'x, d_before = 'x;

    always @(CE) begin
        ce_before = ce_last;
        ce_last = CE;
        ce_change = $realtime;
        // The sequencer latches CE at the CLK50 edge, so a change past the hold moves nothing,
        // even while CLK50 is still high.
        if (record_open && $realtime - record_edge < HOLD_NS) begin
            report_error($sformatf("CE changed to %b at %s, inside the hold window of the CLK50 edge at %s", CE, ns($realtime), ns(record_edge)));
            record_ce = merge(record_ce, CE);
            doubt(SPOILED);
        end
    end

    always @(WE) begin
        we_before = we_last;
        we_last = WE;
        we_change = $realtime;
        if (record_open && record_ce !== 1'b0 && $realtime - record_edge < HOLD_NS) begin
            report_error($sformatf("WE changed to %b at %s, inside the hold window of the CLK50 edge at %s", WE, ns($realtime), ns(record_edge)));
            record_we = merge(record_we, WE);
            doubt(SPOILED);
        end
    end

    always @(A) begin
        a_before = a_last;
        a_last = A;
        a_change = $realtime;
        if (record_open && record_ce !== 1'b0 && $realtime - record_edge < HOLD_NS) begin
            report_error($sformatf("A changed to %b at %s, inside the hold window of the CLK50 edge at %s", A, ns($realtime), ns(record_edge)));
            record_a = merge(record_a, A);
            doubt(SPOILED);
        end
    end

    always @(D) begin
        d_before = d_last;
        d_last = D;
        d_change = $realtime;
        if (record_open && record_ce !== 1'b0 && record_we !== 1'b0 && $realtime - record_edge < HOLD_NS) begin
            report_error($sformatf("D changed at %s, inside the hold window of the write at %s", ns($realtime), ns(record_edge)));
            record_d = merge(record_d, D);
            doubt(SPOILED);
        end
    end

    // CLK50 EDGE
    task automatic open_access();
        realtime edge_time = $realtime;
        record_open = 1'b1;
        record_number++;
        record_edge = edge_time;
        record_ce = CE;
        record_we = WE;
        record_a = A;
        record_d = D;
        record_q = Q;
        foreach (memory[word])
            record_words[word] = memory[word];
        record_may_run = edges > 0 && (previous_high || previous_outside);
        record_started = !known({pre_b, wlen, sae, wen});
        record_doubt = record_started ? EITHER : CLEAR;

        if (!known(CE)) begin
            report_error($sformatf("CE is %b at the CLK50 edge at %s", CE, ns(edge_time)));
            doubt(EITHER);
        end
        if (edge_time - ce_change < SETUP_NS) begin
            report_error($sformatf("CE changed %0.3f ns before the CLK50 edge at %s", edge_time - ce_change, ns(edge_time)));
            record_ce = merge(ce_before, CE);
            doubt(EITHER);
        end
        if (record_ce !== 1'b0) begin
            if (!known(WE)) begin
                report_error($sformatf("WE is %b at the CLK50 edge at %s", WE, ns(edge_time)));
                doubt(EITHER);
            end
            if (!known(A)) begin
                report_error($sformatf("A is %b at the CLK50 edge at %s", A, ns(edge_time)));
                doubt(EITHER);
            end
            if (edge_time - we_change < SETUP_NS) begin
                report_error($sformatf("WE changed %0.3f ns before the CLK50 edge at %s", edge_time - we_change, ns(edge_time)));
                record_we = merge(we_before, WE);
                doubt(SPOILED);
            end
            if (edge_time - a_change < SETUP_NS) begin
                report_error($sformatf("A changed %0.3f ns before the CLK50 edge at %s", edge_time - a_change, ns(edge_time)));
                record_a = merge(a_before, A);
                doubt(SPOILED);
            end
            if (record_we !== 1'b0 && edge_time - d_change < SETUP_NS) begin
                report_error($sformatf("D changed %0.3f ns before the CLK50 edge at %s", edge_time - d_change, ns(edge_time)));
                record_d = merge(d_before, D);
                doubt(SPOILED);
            end
        end
        if (record_ce === 1'b1 && edges == 0)
            report_warning($sformatf("CE is high at the CLK50 edge at %s, the first since RST_N rose, which starts no access", ns(edge_time)));
    endtask

    // The lag is measured once every process of the edge's time step has run, because CLK400
    // may rise in the same step after CLK50.
    task automatic check_edge();
        realtime edge_time, rise, lag, period;
        int periods;
        bit high, outside, asked, checkable, raced;

        edge_time = record_edge;
        rise = (clk400_rise <= edge_time) ? clk400_rise : clk400_before;
        period = clk400_rise - clk400_before;
        lag = edge_time - rise;
        high = (CLK400 === 1'b1);
        outside = lag > WINDOW_NS + 1.0e-6;
        asked = record_ce !== 1'b0;
        periods = clk400_rises - previous_rises;
        checkable = record_doubt == CLEAR;
        raced = 1'b0;
        if (previous_raced && (record_may_run || record_started))
            doubt(EITHER);

        // WINDOW
        if (asked && outside) begin
            if (lag < period / 2.0 || period <= 0.0)
                report_error($sformatf("CLK50 rose at %s, %0.3f ns after the CLK400 rising edge at %s, outside the lag of 0 to %0.3f ns",
                                       ns(edge_time), lag, ns(rise), WINDOW_NS));
            else
                report_error($sformatf("CLK50 rose at %s, %0.3f ns ahead of the CLK400 rising edge at %s, outside the lag of 0 to %0.3f ns",
                                       ns(edge_time), period - lag, ns(rise + period), WINDOW_NS));
            if (record_may_run)
                doubt(SPOILED);
        end
        if (asked && record_may_run && previous_outside) begin
            report_error($sformatf("the access at %s follows the CLK50 edge at %s, which was outside the window, so the macro may start it or not",
                                   ns(edge_time), ns(previous_edge)));
            doubt(EITHER);
        end

        // CYCLE
        if (asked && record_may_run && periods > CYCLE_PERIODS)
            report_warning($sformatf("CLK50 rose at %s, %0d CLK400 periods after the edge at %s, not %0d (a late or stopped CLK50); the access runs as usual",
                                     ns(edge_time), periods, ns(previous_edge), CYCLE_PERIODS));
        if (asked && record_may_run && periods < CYCLE_PERIODS) begin
            report_error($sformatf("CLK50 rose at %s, %0d CLK400 periods after the edge at %s, not %0d, which cuts the precharge short",
                                   ns(edge_time), periods, ns(previous_edge), CYCLE_PERIODS));
            doubt(SPOILED);
        end

        // The sequencer must agree, or its own sample of CLK400 raced.
        if (checkable && record_ce === 1'b1 && known(WE) && !outside && !previous_outside && (edges == 0 || periods >= CYCLE_PERIODS)
                && (pre_b === 1'b1) != (edges > 0 && previous_high)) begin
            report_error($sformatf("the sequencer %s the access at %s, although CLK400 was %s just after the CLK50 edge at %s; CLK50 and CLK400 rising in the same time step from two processes race in the sequencer's sample",
                                   pre_b === 1'b1 ? "started" : "did not start", ns(edge_time), previous_high ? "high" : "low", ns(previous_edge)));
            doubt(EITHER);
            raced = 1'b1;
        end

        edges++;
        previous_high = high;
        previous_outside = outside;
        previous_raced = raced;
        previous_edge = edge_time;
        previous_rises = clk400_rises;
        record_rises = clk400_rises;
    endtask

    always @(posedge CLK50) if (RST_N === 1'b1 && CLK50 === 1'b1) begin
        if (record_open)
            close_access();
        open_access();
        fork
            close_later(record_number);
        join_none
        #(SETTLE_NS);
        check_edge();
    end

    // CLK50 HIGH TIME
    always @(negedge CLK50) if (RST_N === 1'b1 && CLK50 === 1'b0 && record_open) begin
        int number, periods;
        number = record_number;
        #(SETTLE_NS);
        periods = clk400_rises - record_rises;
        if (record_open && record_number == number && record_ce !== 1'b0 && (record_may_run || record_started)) begin
            if (periods == 0) begin
                report_error($sformatf("CLK50 fell at %s, before the first CLK400 rising edge after its edge at %s, which cuts phase 0 short",
                                       ns($realtime - SETTLE_NS), ns(record_edge)));
                doubt(SPOILED);
            end else if (periods != HIGH_PERIODS)
                report_warning($sformatf("CLK50 fell at %s after %0d CLK400 periods high from its edge at %s, not %0d; the sequencer runs the phases from CLK400 as usual",
                                         ns($realtime - SETTLE_NS), periods, ns(record_edge), HIGH_PERIODS));
        end
    end

    always @(posedge wlen or posedge wen or posedge sae)
        if (record_open)
            record_started = 1'b1;

    always @(pre_b or wlen or sae or wen)
        if (!known({pre_b, wlen, sae, wen}))
            doubt(EITHER);

    // ACCESS
    logic [3:0] row;
    realtime wordline_time;  // modelled rise of the selected wordline

    always @(posedge wlen) begin
        row = A;
        wordline_time = $realtime + (timed ? wlen_ns + wl_ns : 0.0);
    end

    // WEN rises with WLEN in a write and never in a read. An unknown address or WEN may write
    // any word it could select. Inside an access record that merge waits for the record to close,
    // so that a read in the same access still sees the old word.
    always @(posedge wen) begin
        logic [3:0] address;
        logic [15:0] data;
        bit sure;
        address = A;
        sure = (wen === 1'b1) && known(address);
        #(timed ? wlen_ns + wl_ns : 0.0);
        data = D;
        for (int word = 0; word < 16; word++)
            if (!sure && !record_open && selects(address, word))
                memory[word] = merge(memory[word], data);
            else if (sure && word == address)
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    if (data[bit_index] === 1'b1)
                        memory[word][bit_index] <= #(timed ? write1_ns : 0.0) 1'b1;
                    else if (data[bit_index] === 1'b0)
                        memory[word][bit_index] <= #(timed ? write0_ns : 0.0) 1'b0;
                    else
                        memory[word][bit_index] <= 1'bx;
    end

    always @(posedge sae) begin
        logic [15:0] word;
        real split [2];
        realtime delay [2];
        word = word_at(row);
        delay = '{0.0, 0.0};
        if (timed) begin
            for (int value = 0; value < 2; value++) begin
                split[value] = split_at($realtime + sae_ns - wordline_time, value[0]);
                delay[value] = sae_ns + sense_at(split[value], value[0]) + (value ? out1_ns : out0_ns);
            end
            // A read that is already spoiled has had its message.
            if ((split[0] < sense_mv[0] || split[1] < sense_mv[0]) && !(record_open && record_doubt == SPOILED)) begin
                report_error($sformatf("the read with SAE at %s has a split of %0.1f mV (reading 0) and %0.1f mV (reading 1), below the sensed range from %0.1f mV",
                                       ns($realtime), split[0], split[1], sense_mv[0]));
                doubt(SPOILED);
            end
        end
        if (sae !== 1'b1 || (record_open && record_doubt == EITHER))
            word = merge(word, Q);
        if (record_open && record_doubt == SPOILED)
            word = 'x;
        // An unknown bit is read at the later of the two delays.
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (word[bit_index] === 1'b1)
                Q[bit_index] <= #(delay[1]) 1'b1;
            else if (word[bit_index] === 1'b0)
                Q[bit_index] <= #(delay[0]) 1'b0;
            else
                Q[bit_index] <= #(delay[0] > delay[1] ? delay[0] : delay[1]) 1'bx;
    end

    // UPSET INJECTION
    logic upset_level = 1'b0;

    always @(UPSET) begin
        if (UPSET === 1'b1 && upset_level !== 1'b0)
            report_error($sformatf("UPSET rose from %b at %s; no upset injected", upset_level, ns($realtime)));
        else if (UPSET === 1'b1)
            strike();
        upset_level = UPSET;
    end

    task automatic strike();
        int index;
        logic stored;
        string nodes;

        if (!known({UPSET_WORD, UPSET_BIT, UPSET_NODES})) begin
            report_error($sformatf("UPSET_WORD, UPSET_BIT or UPSET_NODES unknown at the upset at %s", ns($realtime)));
            return;
        end
        if ($countones(UPSET_NODES) < 1 || $countones(UPSET_NODES) > 2) begin
            report_error($sformatf("UPSET_NODES = %b at %s must mark one or two nodes", UPSET_NODES, ns($realtime)));
            return;
        end
        // Infinity minus itself is not a number, so this catches both.
        if (UPSET_FC - UPSET_FC != 0.0 || UPSET_FC < 0.0) begin
            report_error($sformatf("UPSET_FC = %g at %s is not a charge; the struck bit is unknown", UPSET_FC, ns($realtime)));
            memory[UPSET_WORD][UPSET_BIT] = 1'bx;
            return;
        end
        if (!qcrit_read)
            read_qcrit();
        if (!qcrit_good) begin
            report_error($sformatf("no usable critical-charge table for the upset at %s", ns($realtime)));
            return;
        end

        stored = memory[UPSET_WORD][UPSET_BIT];
        if (stored !== 1'b0 && stored !== 1'b1)
            return;
        nodes = node_name(UPSET_NODES);
        index = {stored, UPSET_NODES};
        case (qcrit_above[index])
            MISSING: report_error($sformatf("%s has no case %s storing %b at %s (upset at %s)",
                                            qcrit_path, nodes, stored, corner, ns($realtime)));
            FLIP: if (UPSET_FC > qcrit_fc[index]) memory[UPSET_WORD][UPSET_BIT] = ~stored;
            UNKNOWN: if (UPSET_FC > qcrit_fc[index]) memory[UPSET_WORD][UPSET_BIT] = 1'bx;
            UNSEARCHED: report_error($sformatf("%s has no critical charge for %s storing %b at %s, its search failed (upset at %s)",
                                               qcrit_path, nodes, stored, corner, ns($realtime)));
            NONE: ;
        endcase
    endtask

endmodule
