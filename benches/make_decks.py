#!/usr/bin/env python3
"""Writes the whole-macro benches (macro.sp, access.sp, power.sp, standby.sp) from their access lists,
the upset benches (upset.sp, upsetmc.sp) and the row write bench (rowwrite.sp) from their cases, and the
read noise margin bench (rsnm.sp) from the cell's netlist."""
import os
import re
import sys
from pathlib import Path

CYCLE = 20.0     # ns, one CLK50 period
EDGE = 0.05      # ns, input edges
SETUP = 8.0      # ns before the CLK50 edge at which inputs change
HOLD_END = 10.5  # ns after the CLK50 edge, just past the end of phase 3
SAMPLE = 15.0    # ns after the CLK50 edge at which Q is read
RESET_END = 25.0 # ns, RST_N rises inside the first CLK50 cycle
FIRST = 60.0     # ns, first access edge; the edge at 40 ns is the idle cycle
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONTROL_INPUTS = ["CE", "WE", "A0", "A1", "A2", "A3"]
INPUTS = CONTROL_INPUTS + [f"D{i}" for i in range(16)]
# The row benches resolve a flip or a recovery by the truncation error alone. At the default tolerances
# the strike that turns every device off (protected <I1,I2> storing 0, ss, -40 C) recovered in 0.11 to
# 2.7 ns as the step limit changed. With these tolerances and a 50 ps limit it came within 40 ps of runs
# with a 5 ps limit (within 100 ps in one mismatch sample), and the row write within 5 ps.
TIGHT_GEAR = ".option method=gear reltol=1e-4 trtol=1"
# The whole-macro benches solve with KLU. On 300 ns of the march it took 2342 time points against the
# default solver's 2356, with the same reads, and 13% less time.
KLU_GEAR = ".option method=gear klu"


def checkerboard(row, inverse=False):
    return [((row + column) % 2) ^ int(inverse) for column in range(16)]


def march():
    """Checkerboard on every row, read it and write the inverse ascending, read the inverse descending."""
    accesses = [("w", row, checkerboard(row)) for row in range(16)]
    for row in range(16):
        accesses.append(("r", row, checkerboard(row)))
        accesses.append(("w", row, checkerboard(row, True)))
    accesses += [("r", row, checkerboard(row, True)) for row in reversed(range(16))]
    return accesses


def pwl(changes, final):
    if not changes or changes[0][0] != 0.0:
        raise ValueError("a waveform needs its level at time 0")
    points = []
    level = changes[0][1]
    points.append((0.0, level))
    for time, value in changes[1:]:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    points.append((final, level))
    text = " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


def stimulus(accesses, clocks_stop=None, setup=SETUP, digital_clocks=False, tail=CYCLE, data_inputs=None,
             first=FIRST, reset_end=RESET_END):
    """Sources and input drivers for the accesses, and the run's end, tail after the last cycle ends.
    data_inputs maps each data input to the bit that it carries and how many inputs its driver stands for;
    by default D0 to D15 each carry their own bit."""
    data_inputs = data_inputs or {f"D{bit}": (bit, 1) for bit in range(16)}
    inputs = CONTROL_INPUTS + list(data_inputs)
    final = first + CYCLE * len(accesses) + tail
    waves = {name: [(0.0, 0)] for name in inputs}
    data = [0] * 16
    for index, (kind, row, word) in enumerate(accesses):
        change = first + index * CYCLE - setup
        if kind == "w":
            data = word
        levels = {"CE": 1, "WE": int(kind == "w")}
        levels.update({f"A{bit}": (row >> bit) & 1 for bit in range(4)})
        levels.update({name: data[bit] for name, (bit, _) in data_inputs.items()})
        for name in inputs:
            waves[name].append((change, levels[name]))
    end = first + len(accesses) * CYCLE - setup
    waves["CE"].append((end, 0))
    lines = ["* CLOCKS AND RESET"]
    stop = clocks_stop if clocks_stop is not None else final + 1
    if digital_clocks:
        # A phase of 180 degrees starts both clocks high, so their rising edges fall on multiples of 20 ns.
        lines += ["VCLOCK_CONTROL CLOCK_CONTROL 0 0",
                  "ACLK400 CLOCK_CONTROL CLK400 clock_400", "ACLK50 CLOCK_CONTROL CLK50 clock_50",
                  ".model clock_400 d_osc(cntl_array=[-1 1] freq_array=[400e6 400e6] duty_cycle=0.5"
                  " init_phase=180 rise_delay=1e-12 fall_delay=1e-12)",
                  ".model clock_50 d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5"
                  " init_phase=180 rise_delay=1e-12 fall_delay=1e-12)"]
    else:
        lines.append(f"VCLK400 CLK400_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 1.2n 2.5n {int(stop / 2.5)})")
        lines.append(f"VCLK50 CLK50_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 9.95n 20n {int(stop / 20)})")
    lines.append(f"VRST RST_SRC 0 pwl(0 0 {reset_end}n 0 {reset_end + EDGE}n {{vdd}})")
    lines.append("")
    lines.append("* INPUTS")
    for name in inputs:
        lines.append(f"V{name} {name}_SRC 0 {pwl(waves[name], final)}")
    lines.append("")
    lines.append("* INPUT DRIVERS")
    for name in ([] if digital_clocks else ["CLK400", "CLK50"]) + ["RST"] + inputs:
        pin = "RST_N" if name == "RST" else name
        copies = data_inputs[name][1] if name in data_inputs else 1
        lines.append(f"XI{name} {pin} {name}_SRC VDRV 0 sg13g2_buf_2" + (f" m={copies}" if copies > 1 else ""))
    return lines, final


def macro_instance():
    pins = ("CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
            + " ".join(f"Q{i}" for i in range(16)) + " VDD VDDD 0")
    lines = ["* MACRO AND OUTPUT LOADS", f"XDUT {pins} baolatch"]
    for bit in range(16):
        lines.append(f"XLQ{bit} QL{bit} Q{bit} VDRV 0 sg13g2_inv_1")
        lines.append(f"XCQ{bit} Q{bit} 0 cparasitic c=8f")
    return lines


COSIM_SEQUENCER = [
    "* SEQUENCER RTL",
    "* Icarus runs rtl/sequencer.sv in place of its gates, whose CLK400 activity would set most time steps.",
    "* The sequencer's own output stage is a kit buffer, so the macro's control drivers see real edges.",
    ".subckt sequencer CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD VSS",
    "AIN [RST_N CE WE] [RST_N_D CE_D WE_D] sequencer_in",
    "ARTL [CLK400 CLK50 RST_N_D CE_D WE_D] [PRE_B_D WLEN_D SAE_D WEN_D] sequencer_rtl",
    "AOUT [PRE_B_D WLEN_D SAE_D WEN_D] [PRE_B_A WLEN_A SAE_A WEN_A] sequencer_out",
    "XOPRE PRE_B PRE_B_A VDD VSS sg13g2_buf_2",
    "XOWLEN WLEN WLEN_A VDD VSS sg13g2_buf_2",
    "XOSAE SAE SAE_A VDD VSS sg13g2_buf_2",
    "XOWEN WEN WEN_A VDD VSS sg13g2_buf_2",
    ".ends sequencer",
    ".model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)",
    '.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]',
    ".model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
]


def header(title, cosim=False):
    sequencer = COSIM_SEQUENCER if cosim else [".include build/sequencer/sequencer.spice"]
    return [title, f"* Written by benches/make_decks.py; edit that script, not this deck.", ""] + sequencer + [
            ".include cells/baolatch.spice", "",
            "* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.",
            "* VDDD is the macro's sequencer supply, tied to the same level.",
            "VDD VDD 0 {vdd}", "VDDD VDDD 0 {vdd}", "VDRV VDRV 0 {vdd}", ""]


# In the march every write puts a checkerboard on its row, so the even columns of row 15 always hold one
# value and the odd columns the other. Columns 0 to 14 run as the even and the odd group.
PARITY = {"E": list(range(0, 15, 2)), "O": list(range(1, 15, 2))}
# In the alternating accesses every bit of a word is the same, so columns 0 to 14 run as one group.
ONE_GROUP = {"G": list(range(15))}


def grouped_instance(groups, name):
    """The grouped macro's instance, with each group's output load as many times as it has columns."""
    data = " ".join([f"D{group}" for group in groups] + ["D15"])
    outputs = " ".join([f"Q{group}" for group in groups] + ["Q15"])
    lines = ["* MACRO AND OUTPUT LOADS",
             f"XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 {data} {outputs} VDD VDDD 0 {name}"]
    for group, columns in groups.items():
        lines += [f"XLQ{group} QL{group} Q{group} VDRV 0 sg13g2_inv_1 m={len(columns)}",
                  f"XCQ{group} Q{group} 0 cparasitic c={8 * len(columns)}f"]
    lines += ["XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1", "XCQ15 Q15 0 cparasitic c=8f"]
    return lines


def group_bits(groups, accesses):
    """The data inputs of the grouped macro, each with the bit that it carries and its copies. Every word
    written must hold one value across each group."""
    for kind, row, word in accesses:
        for group, columns in groups.items():
            if len({word[column] for column in columns}) != 1:
                raise DeckError(f"the word written to row {row} differs across the columns of group {group}")
    inputs = {f"D{group}": (columns[0], len(columns)) for group, columns in groups.items()}
    inputs["D15"] = (15, 1)
    return inputs


def grouped_macro(top_text, cells_text, groups, name):
    lines = ["* THE MACRO WITH COLUMNS 0 TO 14 IN GROUPS",
             "* Written from the baolatch subcircuit of cells/baolatch.spice. The columns of a group carry the",
             "* same data at every access, so each group runs as one column whose cells, precharge, write driver",
             "* and sense amplifier carry m, one for each column, and whose bitline loads are repeated."]
    return lines + grouped_top(top_text, cells_text, groups, name)


def function_deck(top_text, cells_text):
    accesses = march()
    lines = header("march test of the whole macro, checkerboard and inverse on every row", cosim=True)
    lines += grouped_macro(top_text, cells_text, PARITY, "macro_parity") + [""]
    # The clocks feed only the RTL sequencer here, so they are digital and cost the analog part no
    # time steps. Inputs change just after the hold window, where precharge already sets the step.
    stim, final = stimulus(accesses, setup=CYCLE - HOLD_END, digital_clocks=True,
                           data_inputs=group_bits(PARITY, accesses))
    lines += stim + [""] + grouped_instance(PARITY, "macro_parity") + [""]
    lines += [KLU_GEAR, ".control",
              "* ngspice drops trtol to 1 where XSPICE devices are present; keep the default of 7.",
              "set xtrtol=7",
              "save v(VDD) v(QE) v(QO) v(Q15)",
              f"tran 20p {final:g}n 0 1n", "rusage time", "let supply = v(VDD)[0]", "let errors = 0"]
    # Only row 15 and column 15 hold real cells, so a read checks all bits of row 15 and bit 15 elsewhere.
    # A wrong output of a group is as many wrong bits as the group has columns.
    for index, (kind, row, word) in enumerate(accesses):
        if kind != "r":
            continue
        at = FIRST + index * CYCLE + SAMPLE
        outputs = ([(group, columns[0], len(columns)) for group, columns in PARITY.items()] if row == 15 else [])
        for output, bit, copies in outputs + [("15", 15, 1)]:
            lines.append(f"meas tran q_{index}_{output} find v(Q{output}) at={at:g}n")
            test = "lt 0.9*supply" if word[bit] else "gt 0.1*supply"
            lines.append(f"let errors = errors + {copies}*(q_{index}_{output} {test})")
    lines += ["print errors", ".endc", ".end"]
    return lines


def alternating():
    """Write and read on row 15, every bit flipping at each write."""
    ones, zeros = [1] * 16, [0] * 16
    return [("w", 15, ones), ("r", 15, ones), ("w", 15, zeros), ("r", 15, zeros),
            ("w", 15, ones), ("r", 15, ones)]


# COLUMNS 0 TO 14 AS ONE
class DeckError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Ports and element lines of one subcircuit."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise DeckError(f"no complete subcircuit {name} in the netlist")


# The instances of each of columns 0 to 14 in the top level, by name prefix, with the column's own nets.
COLUMN_PARTS = ("XR15C", "XBLL", "XPRE", "XWD", "XSA")
COLUMN_NETS = ("BL", "BLB", "D", "Q")
# ngspice passes an instance's m to every subcircuit below it, so m stands only on cells whose devices
# are all kit MOS (which take m) or capacitors; bitline_load holds the kit's cparasitic and is repeated.
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def takes_m(cells_text, cell):
    """Whether every element of CELL is a kit MOS or a plain capacitor."""
    _, body = subckt_body(cells_text, cell)
    for line in body:
        nodes = [word for word in line.split() if "=" not in word]
        if line[0] in "cC":
            continue
        if line[0] not in "xX" or nodes[-1].lower() not in MOS_MODELS:
            return False
    return True


def grouped_top(top_text, cells_text, groups, name):
    """The top level with each group of equal columns as one instance of as many copies, on the nets
    BL, BLB, D and Q followed by the group's name. Every line that names a net of a grouped column must
    be one of its parts, and the parts of a group must be the same but for their column's nets."""
    ports, body = subckt_body(top_text, "baolatch")
    group_of = {column: group for group, columns in groups.items() for column in columns}
    column_net = re.compile(r"^(" + "|".join(COLUMN_NETS) + r")(\d+)$", re.IGNORECASE)
    part_name = re.compile(r"^(" + "|".join(COLUMN_PARTS) + r")(\d+)$", re.IGNORECASE)

    def grouped_net(word):
        """(net name without its column, column) for a net of a grouped column, else None."""
        match = column_net.match(word)
        if match and int(match.group(2)) in group_of:
            return match.group(1).upper(), int(match.group(2))
        return None

    templates, kept = {}, []
    for line in body:
        words = line.split()
        nets = {word: grouped_net(word) for word in words[1:] if "=" not in word}
        named = {net[1] for net in nets.values() if net}
        part = part_name.match(words[0])
        if part and int(part.group(2)) in group_of:
            column = int(part.group(2))
            if named - {column}:
                raise DeckError(f"{words[0]} names a net of another column")
            group = group_of[column]
            template = " ".join([part.group(1).upper() + group]
                                + [nets[word][0] + group if nets.get(word) else word for word in words[1:]])
            templates.setdefault((part.group(1).upper(), group), {})[column] = template
        elif named:
            raise DeckError(f"{words[0]} names a net of a grouped column but is not one of its parts")
        else:
            kept.append(line)
    grouped = []
    for group, columns in groups.items():
        grouped.append(f"* Columns {', '.join(str(column) for column in columns)} as one of {len(columns)}")
        for prefix in COLUMN_PARTS:
            found = templates.get((prefix, group), {})
            if sorted(found) != sorted(columns):
                raise DeckError(f"the top level has no {prefix} for every column of group {group}")
            if len(set(found.values())) != 1:
                raise DeckError(f"the {prefix} instances of group {group} differ")
            line = found[columns[0]]
            cell = [word for word in line.split() if "=" not in word][-1]
            if takes_m(cells_text, cell):
                grouped.append(f"{line} m={len(columns)}")
            else:
                words = line.split()
                grouped += [" ".join([f"{words[0]}_{column}"] + words[1:]) for column in columns]
    head = []
    for port in ports:
        net = grouped_net(port)
        name_here = net[0] + group_of[net[1]] if net else port
        if name_here not in head:
            head.append(name_here)
    return [f".subckt {name} " + " ".join(head)] + kept + grouped + [f".ends {name}"]


def merged_idle_rows(lines, rows, rail="VDDCI"):
    """The grouped top level with the row supplies of ROWS, which are never selected, as one instance of
    as many copies on one rail; their wordline inputs are held low. Every other line that names their
    rails is moved onto the one rail."""
    header = re.compile(r"^XRS(\d+)$", re.IGNORECASE)
    rails = {f"VDDC{row}".upper() for row in rows}
    found, kept = {}, []
    for line in lines:
        words = line.split()
        match = header.match(words[0])
        if match and int(match.group(1)) in rows:
            row = int(match.group(1))
            found[row] = " ".join(["VSS" if word.upper() == f"WL{row}" else rail if word.upper() == f"VDDC{row}"
                                   else word for word in words[1:]])
        else:
            kept.append(" ".join(rail if word.upper() in rails else word for word in words))
    if sorted(found) != sorted(rows):
        raise DeckError("the top level has no row supply for every idle row")
    if len(set(found.values())) != 1:
        raise DeckError("the row supplies of the idle rows differ")
    merged = [f"* Rows {rows[0]} to {rows[-1]} are never selected: their supplies as one of {len(rows)}, inputs low",
              f"XRSI {found[rows[0]]} m={len(rows)}"]
    return kept[:-1] + merged + kept[-1:]


# The access bench starts its first access after reset and one idle cycle, from row 15 storing 1 and
# every Q at 1 (set by .ic), so both timed reads follow writes of the other value.
ACCESS_FIRST = 40.0     # ns; the CLK50 edge at 20 ns is the idle cycle
ACCESS_RESET_END = 5.0  # ns


def access_deck(top_text, cells_text):
    lines = header("read access, bitline split and write time on the critical cell, row 15 of column 15")
    # Only row 15 is selected, so the idle rows' supplies run as one instance on one rail.
    top = grouped_macro(top_text, cells_text, ONE_GROUP, "access_macro")
    lines += merged_idle_rows(top, list(range(15))) + [""]
    ones, zeros = [1] * 16, [0] * 16
    accesses = [("w", 15, zeros), ("r", 15, zeros), ("w", 15, ones), ("r", 15, ones)]
    # The run ends with the last read's cycle, whose output is settled by phase 3.
    stim, final = stimulus(accesses, tail=0, data_inputs=group_bits(ONE_GROUP, accesses),
                           first=ACCESS_FIRST, reset_end=ACCESS_RESET_END)
    lines += stim + [""] + grouped_instance(ONE_GROUP, "access_macro") + [""]
    # The column is simulated from its extracted, flat netlist, where the cell's nodes are xc15_i1 and so on.
    cell = "xdut.xcol15.xc15_"
    lines.append("* Row 15 stores 1 and every Q shows it; the rest of column 15 stores 0.")
    for row in range(16):
        high, low = ("{vdd}", "0") if row == 15 else ("0", "{vdd}")
        lines.append(f".ic v(xdut.xcol15.xc{row}_i1)={high} v(xdut.xcol15.xc{row}_i3)={high} "
                     f"v(xdut.xcol15.xc{row}_i2)={low} v(xdut.xcol15.xc{row}_i4)={low}")
    lines += [".ic v(xdut.xr15cg.i1)={vdd} v(xdut.xr15cg.i3)={vdd} v(xdut.xr15cg.i2)=0 v(xdut.xr15cg.i4)=0",
              ".ic v(xdut.xsa15.latch)={vdd} v(xdut.xsa15.latch_b)=0 v(xdut.xsag.latch)={vdd} v(xdut.xsag.latch_b)=0",
              ""]
    lines += [KLU_GEAR, ".control",
              f"save v(VDD) v(CLK50) v(Q15) v(QG) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) "
              f"v({cell}i1) v({cell}i2) v({cell}i3) v({cell}i4)",
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]"]
    # Reads 1 and 3 follow writes of the other value, so Q must move at both; a read that never moves
    # Q, or a write that never flips the cell, fails its measure and voids the run.
    for index, edge in ((1, "fall"), (3, "rise")):
        start = ACCESS_FIRST + index * CYCLE - 1
        lines.append(f"meas tran clk_{index} when v(CLK50)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran q_{index} when v(Q15)=0.5*supply {edge}=1 td={start:g}n")
        lines.append(f"meas tran qg_{index} when v(QG)=0.5*supply {edge}=1 td={start:g}n")
        lines.append(f"meas tran sae_{index} when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran bl_{index} find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran blb_{index} find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
    # Write 0 stores 0 (I1, I3 fall), write 2 stores 1 (I1, I3 rise).
    for index, first, second in ((0, "fall", "rise"), (2, "rise", "fall")):
        start = ACCESS_FIRST + index * CYCLE - 1
        low, high = ("0.1*supply", "0.9*supply") if first == "fall" else ("0.9*supply", "0.1*supply")
        lines.append(f"meas tran wl_{index} when v(xdut.wl15)=0.5*supply rise=1 td={start:g}n")
        for node, edge, level in (("i1", first, low), ("i3", first, low), ("i2", second, high), ("i4", second, high)):
            lines.append(f"meas tran {node}_{index} when v({cell}{node})={level} {edge}=1 td={start:g}n")
        lines.append(f"let flip_{index} = max(max(i1_{index}, i3_{index}), max(i2_{index}, i4_{index})) - wl_{index}")
    # The grouped columns read too, so a read of theirs that never comes voids the run.
    lines += ["let read_ns = max(q_1 - clk_1, q_3 - clk_3)*1e9",
              "let group_read_ns = max(qg_1 - clk_1, qg_3 - clk_3)*1e9",
              "let split_mv = min(abs(bl_1 - blb_1), abs(bl_3 - blb_3))*1e3",
              "let write_ns = max(flip_0, flip_2)*1e9",
              "print read_ns split_mv write_ns group_read_ns", ".endc", ".end"]
    return lines


# SUPPLY CHARGE BY BLOCK
def subcircuits(text):
    """The subcircuits of a SPICE text: name -> (ports, device and instance lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append([word.lower() for word in words])
    return found


def supply_pmos(library, cell, port="vdd"):
    """Paths below CELL of every PMOS whose source is CELL's PORT, through a library from subcircuits()."""
    if cell.lower() not in library:
        raise ValueError(f"no subcircuit {cell} in the text")

    def walk(name, supply_nets):
        paths = []
        for words in library[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model == "sg13_lv_pmos":
                if nodes[2] in supply_nets:
                    paths.append(words[0])
            elif model in library:
                ports = library[model][0]
                if len(ports) != len(nodes) - 1:
                    raise ValueError(f"{words[0]} in {name} has {len(nodes) - 1} nodes for {len(ports)} ports of {model}")
                inner = {ports[index] for index, node in enumerate(nodes[:-1]) if node in supply_nets}
                paths += [f"{words[0]}.{path}" for path in walk(model, inner)]
        return paths

    return walk(cell.lower(), {port.lower()})


def power_deck(cells_text, kit_text):
    lines = header("active power, alternating write and read on row 15 with every bit flipping")
    stim, final = stimulus(alternating(), tail=0)
    lines += stim + [""] + macro_instance() + [""]
    start, stop = FIRST + 2 * CYCLE, FIRST + 6 * CYCLE
    groups = supply_groups(cells_text, kit_text)
    probes = {group: [f"@n.xdut.{path}.nsg13_lv_pmos[ids]" for path in paths] for group, paths in groups.items()}
    lines += [KLU_GEAR, ".control",
              "save v(VDD) i(VDD) i(VDDD) " + " ".join(probe for group in probes.values() for probe in group),
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]",
              "* The 50 ps step limit keeps the charge sums; at 1 ns active_uw read 2% lower.",
              "* Two writes and two reads, after the first write and read have set every node.",
              f"meas tran supply_current avg i(VDD) from={start:g}n to={stop:g}n",
              f"meas tran sequencer_current avg i(VDDD) from={start:g}n to={stop:g}n",
              "let active_uw = -(supply_current + sequencer_current)*supply*1e6",
              "let sequencer_uw = -sequencer_current*supply*1e6", "",
              "* CHARGE BY BLOCK",
              "* Each block's charge from VDD is the channel current of its PMOS devices whose source is VDD.",
              "* The cells are extracted, so theirs is in the rest, what VDD gives beyond the listed blocks. The rest",
              "* also takes back the charge that returns to VDD through gate and well capacitance, so in a read,",
              "* where the cells draw almost nothing, it is negative."]
    for group, group_probes in probes.items():
        lines.append(f"let {group}_current = 0*time")
        lines += [f"let {group}_current = {group}_current + {probe}" for probe in group_probes]
    lines.append("let vdd_current = -i(VDD)")
    for kind, first in (("write", 2), ("read", 3)):
        for name in ["vdd"] + list(probes):
            parts = []
            for index in (first, first + 2):
                begin, end = FIRST + index * CYCLE, FIRST + (index + 1) * CYCLE
                lines.append(f"meas tran {kind}_{name}_{index} integ {name}_current from={begin:g}n to={end:g}n")
                parts.append(f"{kind}_{name}_{index}")
            lines.append(f"let {kind}_{name}_pc = ({' + '.join(parts)})/2*1e12")
        listed = " + ".join(f"{kind}_{name}_pc" for name in probes)
        lines.append(f"let {kind}_rest_pc = {kind}_vdd_pc - ({listed})")
    figures = ["active_uw", "sequencer_uw"] + [f"{kind}_{name}_pc" for kind in ("write", "read")
                                                for name in ["vdd"] + list(probes) + ["rest"]]
    lines += ["print " + " ".join(figures), ".endc", ".end"]
    return lines


POWER_GROUPS = {"rowsupply": "rail", "decoder": "decoder", "precharge": "precharge", "writedrv": "drivers",
                "senseamp": "senseamps"}


def supply_groups(cells_text, kit_text):
    """The macro's PMOS devices on VDD, sorted into the power bench's blocks."""
    library = subcircuits(cells_text + "\n" + kit_text)
    models = {words[0]: [word for word in words if "=" not in word][-1] for words in library["baolatch"][1]}
    groups = {name: [] for name in ("rail", "drivers", "precharge", "senseamps", "control", "decoder")}
    for path in supply_pmos(library, "baolatch"):
        instance = path.split(".")[0]
        model = models[instance]
        if model in ("rhbd10t", "bitcol"):
            continue
        if model.startswith("sg13g2_"):
            group = "control"
        elif model not in POWER_GROUPS:
            raise ValueError(f"no power group for {instance} ({model})")
        else:
            group = POWER_GROUPS[model]
        # The header carries the rail; the rest of rowsupply times its window with the decoder.
        if model == "rowsupply" and not path.endswith(".xph"):
            group = "decoder"
        groups[group].append(path)
    return groups


def standby_deck():
    lines = header("standby leakage per bit, clocks stopped after reset and one idle cycle")
    stim, final = stimulus([], clocks_stop=50.0)
    lines += stim + [""] + macro_instance() + [""]
    lines += ["* LONE CELLS, ONE IN EACH STATE",
              "XWLOFF WL_OFF LOW VDRV 0 sg13g2_buf_1", "VLOW LOW 0 0"]
    for state in (0, 1):
        lines += [f"VCELL{state} VCELL{state} 0 {{vdd}}",
                  f"XCELL{state} BL{state} BLB{state} WL_OFF VCELL{state} VCELL{state} 0 rhbd10t",
                  f"XPRE{state} BL{state} BLB{state} LOW VCELL{state} precharge"]
    high, low = "{vdd}", "0"
    lines.append(f".ic v(xcell1.i1)={high} v(xcell1.i2)={low} v(xcell1.i3)={high} v(xcell1.i4)={low}")
    lines.append(f".ic v(xcell0.i1)={low} v(xcell0.i2)={high} v(xcell0.i3)={low} v(xcell0.i4)={high}")
    lines += ["", ".option method=gear", ".control",
              "save v(VDD) i(VDD) i(VCELL0) i(VCELL1) v(xcell0.i1) v(xcell1.i1)",
              "tran 100p 150n 0 1n", "let supply = v(VDD)[0]",
              "meas tran macro_current avg i(VDD) from=120n to=150n",
              "meas tran cell0_current avg i(VCELL0) from=120n to=150n",
              "meas tran cell1_current avg i(VCELL1) from=120n to=150n",
              "meas tran cell0_i1 find v(xcell0.i1) at=150n",
              "meas tran cell1_i1 find v(xcell1.i1) at=150n",
              "* A lone cell that lost its state would give the wrong leakage.",
              "let cells_held = (cell0_i1 lt 0.1*supply) and (cell1_i1 gt 0.9*supply)",
              "let cell_na = -(cell0_current + cell1_current)/2*1e9",
              "* The macro holds 31 real cells; the rest of its current is periphery and array loads.",
              "let periphery_na = -macro_current*1e9 - 31*cell_na",
              "let leak_na_per_bit = (periphery_na + 256*cell_na)/256",
              "if cells_held = 0",
              "  let leak_na_per_bit = 1e6",
              "end",
              "print cell_na periphery_na leak_na_per_bit", ".endc", ".end"]
    return lines


def noisy_cell(cell_text, stored):
    """The cell with a source in series with each storage gate, pushing it away from its level."""
    levels = {"I1": stored, "I3": stored, "I2": 1 - stored, "I4": 1 - stored}
    lines = [f".subckt rhbd10t_noise_{stored} BL BLB WL VDDC VDD VSS NOISE"]
    for raw in cell_text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        fields = line.split()
        name, drain, gate, source, bulk = fields[:5]
        if gate.upper() in levels:
            sign = -1 if levels[gate.upper()] else 1
            lines.append(f"E{name} G{name} {gate} NOISE 0 {sign}")
            gate = f"G{name}"
        lines.append(" ".join([name, drain, gate, source, bulk] + fields[5:]))
    sources = sum(1 for line in lines if line.startswith("E"))
    if sources != 8:
        raise ValueError(f"expected 8 storage gates in the cell, found {sources}")
    lines.append(f".ends rhbd10t_noise_{stored}")
    return lines


def rsnm_deck(cell_text):
    lines = ["read static noise margin of the cell under mismatch, wordline high and bitlines at VDD",
             "* Written by benches/make_decks.py from cells/rhbd10t.spice; edit that script, not this deck.", "",
             "* The cell's devices are copied so that a source can sit in series with every storage gate.",
             "* The two data values are held by two cells, each with a mismatch draw of its own."]
    lines += noisy_cell(cell_text, 1) + noisy_cell(cell_text, 0)
    lines += ["", "VDD VDD 0 {vdd}", "VNOISE NOISE 0 0",
              "* The row header is on in a read, so the rail sits at VDD.",
              "XONE VDD VDD VDD VDD VDD 0 NOISE rhbd10t_noise_1",
              "XZERO VDD VDD VDD VDD VDD 0 NOISE rhbd10t_noise_0",
              ".nodeset v(xone.i1)={vdd} v(xone.i3)={vdd} v(xone.i2)=0 v(xone.i4)=0",
              ".nodeset v(xzero.i1)=0 v(xzero.i3)=0 v(xzero.i2)={vdd} v(xzero.i4)={vdd}", "",
              ".control", "save v(VDD) v(xone.i1) v(xzero.i1)",
              "op", "let supply = v(VDD)",
              "* Both cells must start in their states, or the sweep measures nothing. A read lifts the low",
              "* node by over a tenth of VDD at ss, so the state is judged at mid-supply.",
              "let started = (v(xone.i1) gt 0.5*supply) and (v(xzero.i1) lt 0.5*supply)",
              "set supply = $&supply", "set started = $&started",
              "dc VNOISE 0 0.8 0.001",
              "meas dc one_flip when v(xone.i1)=0.5*$supply fall=1",
              "meas dc zero_flip when v(xzero.i1)=0.5*$supply rise=1",
              "let snm_mv = 1000*min(one_flip, zero_flip)",
              "if $started = 0", "  let snm_mv = 0", "end",
              "print snm_mv", ".endc", ".end"]
    return lines


# UPSET CASES
# (name, stored, {node: charge in fC}); a strike drains a node that stores 1 and charges one that stores 0.
def upset_cases():
    cases = []
    levels = {1: {1: 1, 2: 0, 3: 1, 4: 0}, 0: {1: 0, 2: 1, 3: 0, 4: 1}}

    def sign(stored, node):
        return 1 if levels[stored][node] else -1

    for stored in (1, 0):
        for node in (1, 2, 3, 4):
            cases.append(("single", stored, {node: 30 * sign(stored, node)}))
    protected = [(1, (1, 4)), (1, (2, 3)), (0, (1, 2)), (0, (3, 4))]
    for charge, kind in ((15, "protected"), (18, "protected18")):
        for stored, pair in protected:
            cases.append((kind, stored, {node: charge * sign(stored, node) for node in pair}))
    others = [(1, (1, 2)), (1, (1, 3)), (1, (2, 4)), (1, (3, 4)), (0, (1, 3)), (0, (1, 4)), (0, (2, 3)), (0, (2, 4))]
    for stored, pair in others:
        cases.append(("other", stored, {node: 15 * sign(stored, node) for node in pair}))
    return cases


def neighbours(mismatch):
    """(instance, copies) of the struck row's other 15 cells; the first is the one whose state is judged.
    Without mismatch they are equal copies, so they run as one instance of fifteen, with the same load on
    the rail and the same currents. Under mismatch the judged neighbour has a draw of its own and the other
    fourteen run as one instance of fourteen, whose draw the kit scales as the mean of fourteen cells
    (threshold and mobility sigma over the square root of m), as their summed load on the rail is."""
    return [("xl1", 1), ("xlr", 14)] if mismatch else [("xl", 15)]


def stored_row(index, stored, mismatch):
    """Initial conditions of strike row INDEX: its rail and bitlines at VDD, and the struck cell and its
    neighbours holding STORED."""
    high, low = ("{vdd}", "0") if stored else ("0", "{vdd}")
    lines = [f".ic v(x{index}.vddc)={{vdd}} v(x{index}.bl)={{vdd}} v(x{index}.blb)={{vdd}}"]
    for cell in ["xcell"] + [name for name, _ in neighbours(mismatch)]:
        lines.append(f".ic v(x{index}.{cell}.i1)={high} v(x{index}.{cell}.i2)={low} "
                     f"v(x{index}.{cell}.i3)={high} v(x{index}.{cell}.i4)={low}")
    return lines


def upset_deck(judged_only=False):
    """Every case for 20 ns after its strike, or only the twelve judged cases for 2.2 ns (the mismatch run)."""
    cases = upset_cases()
    if judged_only:
        cases = [case for case in cases if case[0] in ("single", "protected")]
    title = "upset recovery of the rhbd10t cell on its row rail, 2 ps / 50 ps double-exponential strikes"
    if judged_only:
        title = "upset recovery within 2 ns under mismatch, single nodes at 30 fC and protected pairs at 15 fC"
    lines = [title,
             "* Written by benches/make_decks.py; edit that script, not this deck.", "",
             ".param tstrike=3n",
             ".func strike(q) {q*1e-15/48e-12*(exp(-(time-tstrike)/50e-12)-exp(-(time-tstrike)/2e-12))}",
             "* The strike sources set no breakpoint of their own. This source's corner puts a time point at the",
             "* strike's start, so the first step into the 2 ps rise is short and the whole charge is injected.",
             "VMARK MARK 0 pwl(0 0 {tstrike} 0 {tstrike+1p} 1)", "RMARK MARK 0 1meg", "",
             "* One row a case: the struck cell on a precharged bitline pair with an idle write driver, and the",
             "* row's other 15 cells and its header on the same rail. The other cells' bitlines sit at VDD.",
             ".subckt strikerow VDD VSS PRE_B WEN WL D q1=0 q2=0 q3=0 q4=0",
             "XCELL BL BLB WL VDDC VDD VSS rhbd10t",
             "XPRE BL BLB PRE_B VDD precharge",
             "XWD BL BLB D WEN VDD VSS writedrv",
             "XCBL BL VSS cparasitic c=30f",
             "XCBLB BLB VSS cparasitic c=30f",
             "XRS WL WEN VDDC VDD VSS rowsupply",
             "XCVDDC VDDC VSS cparasitic c=19.2f"]
    cells = neighbours(judged_only)
    lines += [f"{name.upper()} VDD VDD WL VDDC VDD VSS rhbd10t" + (f" m={copies}" if copies > 1 else "")
              for name, copies in cells]
    lines += [f"BS{node} XCELL.I{node} VSS I = time > tstrike ? strike(q{node}) : 0" for node in (1, 2, 3, 4)]
    lines += [".ends strikerow", "",
              "* SUPPLY AND IDLE CONTROLS",
              "VDD VDD 0 {vdd}", "VLOW LOW 0 0",
              "XBPRE PRE_B LOW VDD 0 sg13g2_buf_4", "XBWEN WEN LOW VDD 0 sg13g2_buf_4",
              "XBWL WL LOW VDD 0 sg13g2_buf_4", "XBD D LOW VDD 0 sg13g2_buf_4", "",
              "* CASES"]
    for index, (kind, stored, charges) in enumerate(cases):
        params = " ".join(f"q{node}={charge}" for node, charge in sorted(charges.items()))
        lines.append(f"X{index} VDD 0 PRE_B WEN WL D strikerow {params}  ; {kind}, stored {stored}")
    lines += ["", "* STORED DATA", "* A stored 1 is I1 = I3 = 1 and I2 = I4 = 0. Every cell of a row holds the struck cell's value."]
    for index, (kind, stored, charges) in enumerate(cases):
        lines += stored_row(index, stored, judged_only)
    saves = " ".join(f"v(x{index}.xcell.i{node}) v(x{index}.{cells[0][0]}.i1)" if node == 1 else f"v(x{index}.xcell.i{node})"
                     for index in range(len(cases)) for node in (1, 2, 3, 4))
    # The operating point of 400 cells held by .ic cost minutes, so the run starts from the initial
    # conditions and the strike waits 3 ns for the bitlines and drivers to settle.
    lines += ["", TIGHT_GEAR, ".control", f"save v(VDD) {saves}",
              f"tran 1p {5.2 if judged_only else 23}n 0 50p uic", "let supply = v(VDD)[length(v(VDD))-1]",
              "let tstrike = 3n", "",
              "* RECOVERY PER CASE",
              "* A case is out of band while any node of the struck cell is more than 10% of VDD from its stored",
              "* level. Its recovery time is the last time it was out of band, and it is lost when it is still out",
              "* at the end, 20 ns after the strike (one access period), or when a neighbour on the rail has",
              "* lost its state.",
              "let snu_worst = 0", "let dnu_worst = 0", "let dnu_count = 0", "let dnu18_count = 0",
              "let other_count = 0"]
    for index, (kind, stored, charges) in enumerate(cases):
        odd = 1 - stored
        cell = f"x{index}.xcell"
        lines += [f"let out = abs(v({cell}.i1) - {stored}*supply) gt 0.1*supply",
                  f"let out = out or (abs(v({cell}.i2) - {odd}*supply) gt 0.1*supply)",
                  f"let out = out or (abs(v({cell}.i3) - {stored}*supply) gt 0.1*supply)",
                  f"let out = out or (abs(v({cell}.i4) - {odd}*supply) gt 0.1*supply)",
                  f"let neighbour = abs(v(x{index}.{cells[0][0]}.i1) - {stored}*supply) gt 0.1*supply",
                  "let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))",
                  "let lost = out[length(out)-1] or neighbour[length(out)-1]",
                  "let recovery = vecmax(out*time) - tstrike",
                  "if recovery < 0", "  let recovery = 0", "end",
                  "if before > 0",
                  f"  echo case {index} was not in its stored state before the strike",
                  "  let lost = 1", "  let recovery = 20n", "end",
                  "let recovery_ps = recovery*1e12",
                  f"let recovery_{index} = recovery",
                  f"echo case {index} {kind} stored {stored} recovery_ps $&recovery_ps lost $&lost"]
        if kind == "single":
            lines.append("let snu_worst = max(snu_worst, recovery)")
        elif kind == "protected":
            lines += ["let dnu_count = dnu_count + lost", "let dnu_worst = max(dnu_worst, recovery)"]
        elif kind == "protected18":
            lines.append("let dnu18_count = dnu18_count + lost")
        else:
            lines.append("let other_count = other_count + lost")
    if judged_only:
        lines += ["", "* A case still out of band 2 ns after its strike counts, whether or not it would recover later.",
                  "let late_cases = 0"]
        lines += [f"let late_cases = late_cases + (recovery_{index} gt 2n)" for index in range(len(cases))]
        lines.append("let worst = 0")
        lines += [f"let worst = max(worst, recovery_{index})" for index in range(len(cases))]
        lines.append("let worst_ns = worst*1e9")
        lines += ["print late_cases worst_ns", ".endc", ".end"]
        return lines
    lines += ["", "let snu_ns = snu_worst*1e9", "let dnu_lost = dnu_count", "let dnu_ns = dnu_worst*1e9",
              "let dnu18_lost = dnu18_count", "let other_pairs_lost = other_count",
              "print snu_ns dnu_lost dnu_ns dnu18_lost other_pairs_lost", ".endc", ".end"]
    return lines


def rowwrite_deck():
    lines = ["write of a whole row on its rail, every bit flipping, both data values",
             "* Written by benches/make_decks.py; edit that script, not this deck.", "",
             "* Each block's supply has its own source, so the bench can split the write charge by path.",
             "VDD VDD 0 {vdd}", "VROW VROW 0 {vdd}", "VWD VWD 0 {vdd}", "VPC VPC 0 {vdd}", "VDRV VDRV 0 {vdd}", "",
             "* CONTROLS",
             "* Writes start at 2 ns and 22 ns. PRE_B and WEN rise at the phase 0 edge, WL about 0.4 ns later",
             "* as from the decoder, and WL stays high for phases 0 to 2.",
             "VPRE PRE_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0)",
             "VWEN WEN_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0)",
             "VWL WL_SRC 0 pwl(0 0 2.4n 0 2.45n {vdd} 9.9n {vdd} 9.95n 0 22.4n 0 22.45n {vdd} 29.9n {vdd} 29.95n 0)",
             "VD D_SRC 0 pwl(0 0 20n 0 20.05n {vdd})",
             "XBPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_16", "XBWEN WEN WEN_SRC VDRV 0 sg13g2_buf_8",
             "XBWL WL WL_SRC VDRV 0 sg13g2_buf_8", "XBD D D_SRC VDRV 0 sg13g2_buf_4",
             "XCPRE PRE_B 0 cparasitic c=19.2f", "XCWEN WEN 0 cparasitic c=19.2f", "XCWL WL 0 cparasitic c=17f", "",
             "* ROW SUPPLY", "XRS WL WEN VDDC VROW 0 rowsupply", "", "* COLUMNS"]
    for column in range(16):
        lines += [f"XC{column} BL{column} BLB{column} WL VDDC VDD 0 rhbd10t",
                  f"XPRE{column} BL{column} BLB{column} PRE_B VPC precharge",
                  f"XWD{column} BL{column} BLB{column} D WEN VWD 0 writedrv",
                  f"XL{column} BL{column} BLB{column} 0 unselected"]
    lines += ["", "* UNSELECTED CELLS OF A COLUMN", ".subckt unselected BL BLB VSS",
              "XN5 BLB VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=15.3p as=15.3p pd=100.2u ps=100.2u ; 15 x N5, storage side at VSS",
              "XN6 BL VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=15.3p as=15.3p pd=100.2u ps=100.2u ; 15 x N6",
              "XCBL BL VSS cparasitic c=19f ; extracted wiring of the drawn column",
              "XCBLB BLB VSS cparasitic c=21f", ".ends unselected", "", "* EVERY CELL STARTS AT 1"]
    lines += [f".ic v(xc{column}.i1)={{vdd}} v(xc{column}.i2)=0 v(xc{column}.i3)={{vdd}} v(xc{column}.i4)=0"
              for column in range(16)]
    nodes = " ".join(f"v(xc{column}.i{node})" for column in range(16) for node in (1, 2, 3, 4))
    lines += ["", TIGHT_GEAR, ".control",
              f"save v(VDD) v(WL) v(VDDC) i(VDD) i(VROW) i(VWD) i(VPC) i(VDRV) {nodes}",
              "tran 5p 32.5n 0 50p", "let supply = v(VDD)[0]",
              "meas tran wl_0 when v(WL)=0.5*supply rise=1",
              "meas tran wl_1 when v(WL)=0.5*supply rise=2", "",
              "* WRITE TIME PER CELL",
              "* A write is done from the last time a node was outside its new band, 10% of VDD from the rail.",
              "* One still outside when WL has fallen counts as 10 ns.",
              "let write_worst = 0", "let slow_writes = 0"]
    for column in range(16):
        cell = f"xc{column}"
        for stored, begin, end in ((0, "wl_0", 12e-9), (1, "wl_1", 32e-9)):
            high, low = (("gt", "lt") if stored else ("lt", "gt"))
            lines += [f"let new = (v({cell}.i1) {high} {0.9 if stored else 0.1}*supply)"
                      f" and (v({cell}.i3) {high} {0.9 if stored else 0.1}*supply)"
                      f" and (v({cell}.i2) {low} {0.1 if stored else 0.9}*supply)"
                      f" and (v({cell}.i4) {low} {0.1 if stored else 0.9}*supply)",
                      f"let window = (time gt {begin}) and (time lt {end:g})",
                      f"let flip = vecmax((1 - new)*window*time) - {begin}",
                      f"if vecmax(window*(1 - new)*(time gt {end:g}-1n)) > 0",
                      "  let flip = 10n", "end",
                      "let write_worst = max(write_worst, flip)",
                      "let slow_writes = slow_writes + (flip gt 2n)"]
    lines += ["let write_ns = write_worst*1e9", "",
              "* WRITE CHARGE BY PATH, WRITE OF 0",
              "meas tran q_rail integ i(VROW) from=2n to=12n",
              "meas tran q_cells integ i(VDD) from=2n to=12n",
              "meas tran q_drivers integ i(VWD) from=2n to=12n",
              "meas tran q_restore integ i(VPC) from=12n to=22n",
              "let rail_pc = -q_rail*1e12", "let cells_pc = -q_cells*1e12",
              "let drivers_pc = -q_drivers*1e12", "let restore_pc = -q_restore*1e12",
              "print write_ns slow_writes rail_pc cells_pc drivers_pc restore_pc", ".endc", ".end"]
    return lines


def main(folder):
    folder = Path(folder)
    root = Path(__file__).resolve().parent.parent
    cells = "\n".join(path.read_text() for path in sorted((root / "cells").glob("*.spice")))
    top = (root / "cells" / "baolatch.spice").read_text()
    (folder / "macro.sp").write_text("\n".join(function_deck(top, cells)) + "\n")
    (folder / "access.sp").write_text("\n".join(access_deck(top, cells)) + "\n")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    (folder / "power.sp").write_text("\n".join(power_deck(cells, kit)) + "\n")
    (folder / "standby.sp").write_text("\n".join(standby_deck()) + "\n")
    (folder / "upset.sp").write_text("\n".join(upset_deck()) + "\n")
    (folder / "upsetmc.sp").write_text("\n".join(upset_deck(judged_only=True)) + "\n")
    (folder / "rowwrite.sp").write_text("\n".join(rowwrite_deck()) + "\n")
    cell = (root / "cells" / "rhbd10t.spice").read_text()
    (folder / "rsnm.sp").write_text("\n".join(rsnm_deck(cell)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
