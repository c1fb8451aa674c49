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
    localparam realtime ALIGN_NS = 0.1;      // CLK50 against the nearest CLK400 rising edge
    localparam int SPLIT_POINTS = 10;
    localparam int SENSE_POINTS = 5;

    // SEQUENCER
    wire pre_b, wlen, sae, wen;

    sequencer control (
        .CLK400(CLK400), .CLK50(CLK50), .RST_N(RST_N), .CE(CE), .WE(WE),
        .PRE_B(pre_b), .WLEN(wlen), .SAE(sae), .WEN(wen)
    );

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

    // Every name must appear exactly once, so a short or garbled file is never run with zeros.
    task read_timing(input string path);
        int handle, fields, line_number, slot, errors;
        string line, name;
        real value;
        bit seen [PARAMETERS];

        handle = $fopen(path, "r");
        if (handle == 0) begin
            $error("baolatch_model: +timing file %s can't be read (time %0t)", path, $realtime);
            return;
        end
        errors = 0;
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2 || value != value) begin
                $error("baolatch_model: %s line %0d is not 'name value': %s", path, line_number, line);
                errors++;
                continue;
            end
            slot = -1;
            for (int candidate = 0; candidate < PARAMETERS; candidate++)
                if (name == parameter_name(candidate))
                    slot = candidate;
            if (slot < 0) begin
                $error("baolatch_model: %s line %0d names no timing parameter: %s", path, line_number, name);
                errors++;
            end else if (seen[slot]) begin
                $error("baolatch_model: %s gives %s twice", path, name);
                errors++;
            end else begin
                seen[slot] = 1'b1;
                set_parameter(slot, value);
            end
        end
        $fclose(handle);

        for (int candidate = 0; candidate < PARAMETERS; candidate++)
            if (!seen[candidate]) begin
                $error("baolatch_model: %s has no %s", path, parameter_name(candidate));
                errors++;
            end
        for (int index = 1; index < SPLIT_POINTS; index++)
            if (split_ns[index] <= split_ns[index - 1]) begin
                $error("baolatch_model: %s split_ns_%0d does not rise", path, index);
                errors++;
            end
        for (int index = 1; index < SENSE_POINTS; index++)
            if (sense_mv[index] <= sense_mv[index - 1]) begin
                $error("baolatch_model: %s sense_mv_%0d does not rise", path, index);
                errors++;
            end
        timed = (errors == 0);
    endtask

    // CRITICAL CHARGE TABLE
    // One entry a case: index {stored, node mask}. The table is read at the first upset, so a
    // simulation that injects none needs no table.
    typedef enum {MISSING, NONE, FLIP, UNKNOWN, UNSEARCHED} outcome_t;
    string corner = "tt";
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
            $error("baolatch_model: critical-charge table %s can't be read (time %0t)", qcrit_path, $realtime);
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
                    $error("baolatch_model: %s line %0d is not the expected header: %s", qcrit_path, line_number, line);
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
                $error("baolatch_model: %s line %0d has %0d fields, not 8", qcrit_path, line_number, count);
                qcrit_good = 1'b0;
                continue;
            end
            if (!is_corner(fields[0])) begin
                $error("baolatch_model: %s line %0d names no corner: %s", qcrit_path, line_number, fields[0]);
                qcrit_good = 1'b0;
                continue;
            end
            if (fields[0] != corner)
                continue;

            mask = node_mask(fields[2]);
            stored = (fields[3] == "0") ? 0 : (fields[3] == "1") ? 1 : -1;
            if (mask < 0 || stored < 0) begin
                $error("baolatch_model: %s line %0d has nodes %s and stored %s", qcrit_path, line_number, fields[2], fields[3]);
                qcrit_good = 1'b0;
                continue;
            end
            if (qcrit_above[{stored[0], mask[3:0]}] != MISSING) begin
                $error("baolatch_model: %s line %0d repeats %s storing %0d at %s", qcrit_path, line_number, fields[2], stored, corner);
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
                    $error("baolatch_model: %s line %0d has a critical charge of %s fC", qcrit_path, line_number, fields[4]);
                    qcrit_good = 1'b0;
                    continue;
                end
                qcrit_fc[{stored[0], mask[3:0]}] = charge;
                qcrit_above[{stored[0], mask[3:0]}] = (fields[5] == "flip") ? FLIP : UNKNOWN;
            end else begin
                $error("baolatch_model: %s line %0d pairs charge '%s' with above '%s'", qcrit_path, line_number, fields[4], fields[5]);
                qcrit_good = 1'b0;
                continue;
            end
            rows++;
        end
        $fclose(handle);
        if (header == "") begin
            $error("baolatch_model: %s has no header line", qcrit_path);
            qcrit_good = 1'b0;
        end else if (rows == 0) begin
            $error("baolatch_model: %s has no row for corner %s", qcrit_path, corner);
            qcrit_good = 1'b0;
        end
    endtask

    // PLUSARGS
    initial begin
        string timing_path;
        if ($value$plusargs("corner=%s", corner) && !is_corner(corner))
            $error("baolatch_model: +corner=%s is not one of tt, ss, ff, sf, fs", corner);
        void'($value$plusargs("qcrit=%s", qcrit_path));
        if ($value$plusargs("timing=%s", timing_path))
            read_timing(timing_path);
        else
            $display("baolatch_model: no +timing file, so every delay is zero");
    end

    // INPUT CHECKS
    realtime edge_time = -1.0e9;
    realtime clk400_rise = -1.0e9;
    realtime ce_change = -1.0e9, we_change = -1.0e9, a_change = -1.0e9, d_change = -1.0e9;
    logic edge_ce = 1'b0, edge_we = 1'b0;

    function automatic bit known(input logic [15:0] value);
        return !$isunknown(value);
    endfunction

    always @(posedge CLK400)
        clk400_rise = $realtime;

    // The sequencer starts no access while RST_N is low, so neither are inputs checked then.
    always @(posedge CLK50) if (RST_N === 1'b1) begin
        edge_time = $realtime;
        edge_ce = CE;
        edge_we = WE;
        if (!known(CE))
            $error("baolatch_model: CE is %b at the CLK50 edge at %0t", CE, $realtime);
        if ($realtime - ce_change < SETUP_NS)
            $error("baolatch_model: CE changed %0.3f ns before the CLK50 edge at %0t", $realtime - ce_change, $realtime);
        if (CE !== 1'b0) begin
            if (!known(WE))
                $error("baolatch_model: WE is %b at the CLK50 edge at %0t", WE, $realtime);
            if (!known(A))
                $error("baolatch_model: A is %b at the CLK50 edge at %0t", A, $realtime);
            if ($realtime - we_change < SETUP_NS)
                $error("baolatch_model: WE changed %0.3f ns before the CLK50 edge at %0t", $realtime - we_change, $realtime);
            if ($realtime - a_change < SETUP_NS)
                $error("baolatch_model: A changed %0.3f ns before the CLK50 edge at %0t", $realtime - a_change, $realtime);
            if (WE !== 1'b0 && $realtime - d_change < SETUP_NS)
                $error("baolatch_model: D changed %0.3f ns before the CLK50 edge at %0t", $realtime - d_change, $realtime);
        end
    end

    // The CLK400 edge may come in the same time step after CLK50's, so the check waits.
    always @(posedge CLK50) if (RST_N === 1'b1) begin
        realtime rise;
        rise = $realtime;
        #(ALIGN_NS);
        if (clk400_rise < rise - ALIGN_NS || clk400_rise > rise + ALIGN_NS)
            $error("baolatch_model: CLK50 rose at %0t with no CLK400 rising edge within %0.2f ns", rise, ALIGN_NS);
    end

    function automatic bit in_window();
        return $realtime - edge_time < HOLD_NS;
    endfunction

    always @(CE) begin
        ce_change = $realtime;
        if (in_window())
            $error("baolatch_model: CE changed to %b at %0t, inside the hold window of the CLK50 edge at %0t", CE, $realtime, edge_time);
    end

    always @(WE) begin
        we_change = $realtime;
        if (in_window() && edge_ce !== 1'b0)
            $error("baolatch_model: WE changed to %b at %0t, inside the hold window of the CLK50 edge at %0t", WE, $realtime, edge_time);
    end

    always @(A) begin
        a_change = $realtime;
        if (in_window() && edge_ce !== 1'b0)
            $error("baolatch_model: A changed to %b at %0t, inside the hold window of the CLK50 edge at %0t", A, $realtime, edge_time);
    end

    always @(D) begin
        d_change = $realtime;
        if (in_window() && edge_ce !== 1'b0 && edge_we !== 1'b0)
            $error("baolatch_model: D changed at %0t, inside the hold window of the write at %0t", $realtime, edge_time);
    end

    // ACCESS
    logic [3:0] row;
    realtime wordline_time;  // modelled rise of the selected wordline

    always @(posedge wlen) begin
        row = A;
        wordline_time = $realtime + (timed ? wlen_ns + wl_ns : 0.0);
    end

    // WEN rises with WLEN in a write and never in a read.
    always @(posedge wen) begin
        logic [3:0] address;
        logic [15:0] data;
        address = A;
        #(timed ? wlen_ns + wl_ns : 0.0);
        data = D;
        if (!known(address)) begin
            foreach (memory[word])
                memory[word] = 'x;
        end else begin
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (data[bit_index] === 1'b1)
                    memory[address][bit_index] <= #(timed ? write1_ns : 0.0) 1'b1;
                else if (data[bit_index] === 1'b0)
                    memory[address][bit_index] <= #(timed ? write0_ns : 0.0) 1'b0;
                else
                    memory[address][bit_index] <= 1'bx;
        end
    end

    always @(posedge sae) begin
        logic [15:0] word;
        real split [2];
        realtime delay [2];
        word = known(row) ? memory[row] : 'x;
        delay = '{0.0, 0.0};
        if (timed) begin
            for (int value = 0; value < 2; value++) begin
                split[value] = split_at($realtime + sae_ns - wordline_time, value[0]);
                if (split[value] < sense_mv[0])
                    $error("baolatch_model: a read of %0d at %0t has a %0.1f mV split, below the sensed range from %0.1f mV",
                           value, $realtime, split[value], sense_mv[0]);
                delay[value] = sae_ns + sense_at(split[value], value[0]) + (value ? out1_ns : out0_ns);
            end
        end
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
            $error("baolatch_model: UPSET rose from %b at %0t; no upset injected", upset_level, $realtime);
        else if (UPSET === 1'b1)
            strike();
        upset_level = UPSET;
    end

    task automatic strike();
        int index;
        logic stored;
        string nodes;

        if (!known({UPSET_WORD, UPSET_BIT, UPSET_NODES})) begin
            $error("baolatch_model: UPSET_WORD, UPSET_BIT or UPSET_NODES unknown at the upset at %0t", $realtime);
            return;
        end
        if ($countones(UPSET_NODES) < 1 || $countones(UPSET_NODES) > 2) begin
            $error("baolatch_model: UPSET_NODES = %b at %0t must mark one or two nodes", UPSET_NODES, $realtime);
            return;
        end
        if (UPSET_FC != UPSET_FC || UPSET_FC < 0.0) begin
            $error("baolatch_model: UPSET_FC = %g at %0t is not a charge", UPSET_FC, $realtime);
            return;
        end
        if (!qcrit_read)
            read_qcrit();
        if (!qcrit_good) begin
            $error("baolatch_model: no usable critical-charge table for the upset at %0t", $realtime);
            return;
        end

        stored = memory[UPSET_WORD][UPSET_BIT];
        if (stored !== 1'b0 && stored !== 1'b1)
            return;
        nodes = node_name(UPSET_NODES);
        index = {stored, UPSET_NODES};
        case (qcrit_above[index])
            MISSING: $error("baolatch_model: %s has no case %s storing %b at %s (upset at %0t)",
                            qcrit_path, nodes, stored, corner, $realtime);
            FLIP: if (UPSET_FC > qcrit_fc[index]) memory[UPSET_WORD][UPSET_BIT] = ~stored;
            UNKNOWN: if (UPSET_FC > qcrit_fc[index]) memory[UPSET_WORD][UPSET_BIT] = 1'bx;
            UNSEARCHED: $error("baolatch_model: %s has no critical charge for %s storing %b at %s, its search failed (upset at %0t)",
                               qcrit_path, nodes, stored, corner, $realtime);
            NONE: ;
        endcase
    endtask

endmodule
