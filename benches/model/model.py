#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from make_decks import CYCLE, EDGE, KIT_CELLS, KLU_GEAR, DeckError, pwl, subckt_body  # noqa: E402

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RESET_END = 5.0    # ns; the CLK50 edge at 20 ns is the idle cycle
FIRST = 40.0       # ns, first access edge
SETUP = 8.0        # ns before the CLK50 edge at which inputs change
PHASE = 2.5        # ns
SPLIT_OFFSETS = [0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0]  # ns after the wordline rise
SENSE_SPLITS = [0.06, 0.12, 0.25, 0.5]  # V; the last point is the whole supply
BITLINE_FF = 50    # sense block bitline load; it only sets how far the inputs kick back
ACCESS_INPUTS = ["CE", "WE", "A0", "A1", "A2", "A3", "D15"]
# The reference starts from row 15 storing 1 and Q = 1 (set by .ic) and times the reads that follow writes
# of the other value, from the first access after the idle cycle. Two accesses before them, as the access
# bench has, moved the reads by less than 1 ps at ss and cost 40% more time.
# At ss, -40 C and 1.0 V the sequencer's CLK50 sample reaches the count flop 0.45 ns before its clock edge,
# and with a 1 ns step limit the count slipped a phase, so decks with the sequencer's gates keep 50 ps.
SEQUENCER_STEP = "50p"

# Lines of the top level that the reduced access path keeps as they are.
CONTROL_DRIVERS = ["XDPRE", "XDSAE", "XDWEN", "XDWLEN", "XCPRE", "XCSAE", "XCWEN"]
REPLICA = ["XRCOL", "XRPRE", "XRSTOP"]
COLUMN_15 = ["XDEC", "XRS15", "XCOL15", "XPRE15", "XWD15", "XSA15"] + REPLICA


# A bad netlist, log or run stops the bench with one kind of error.
BenchError = DeckError


# NETLIST READING
def top_lines(top_text, names):
    """The named instance lines of the baolatch subcircuit, in the order asked."""
    _, body = subckt_body(top_text, "baolatch")
    found = {line.split()[0].upper(): line for line in body}
    missing = [name for name in names if name.upper() not in found]
    if missing:
        raise BenchError(f"cells/baolatch.spice has no {', '.join(missing)}")
    return [found[name.upper()] for name in names]


def si_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def gate_widths(netlist_text, cell, port):
    """Total MOS width on a cell's input, by model and length: {(model, l): w} in metres."""
    ports, body = subckt_body(netlist_text, cell)
    if port.upper() not in [name.upper() for name in ports]:
        raise BenchError(f"{cell} has no port {port}")
    widths = {}
    for line in body:
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        if len(nodes) < 6 or nodes[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        if nodes[2].upper() != port.upper():
            continue
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        key = (nodes[5].lower(), round(si_value(values["l"]) * 1e9) * 1e-9)
        # The kit's w is the total over all fingers.
        widths[key] = widths.get(key, 0.0) + si_value(values["w"]) * si_value(values.get("m", "1"))
    if not widths:
        raise BenchError(f"no MOS gate on {cell} port {port}")
    return widths


def gate_load(name, net, widths, copies):
    """COPIES cells' gates on NET as one device a model and length. Their channels sit on the rail
    that the real devices' sources use, so the gates see the inverted channel that they see in use."""
    lines = []
    for index, ((model, length), width) in enumerate(sorted(widths.items())):
        rail = "VSS" if model.endswith("nmos") else "VDD"
        total = width * copies
        lines.append(f"X{name}{index} {rail} {net} {rail} {rail} {model} w={total * 1e6:.4g}u l={length * 1e6:.4g}u "
                     f"ad=0 as=0 pd=0 ps=0")
    return lines


# REDUCED ACCESS PATH
def column_loads(netlist_text, copies, rowsupplies):
    """The control inputs of the columns and row supplies that the reduced path leaves out."""
    lines = ["* OTHER COLUMNS' CONTROL INPUTS"]
    lines += gate_load("LPRE", "PRE_COL", gate_widths(netlist_text, "precharge", "PRE_B"), copies)
    lines += gate_load("LSAE", "SAE_COL", gate_widths(netlist_text, "senseamp", "SAE"), copies)
    lines += gate_load("LWEN", "WEN_COL", gate_widths(netlist_text, "writedrv", "WEN"), copies)
    lines += gate_load("LRSWEN", "WEN_COL", gate_widths(netlist_text, "rowsupply", "WEN"), rowsupplies)
    return lines


def control_path(top_text, netlist_text):
    """Sequencer, control drivers and decoder, every column's control inputs as loads."""
    lines = [".subckt control_path CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 VDD VDDD VSS"]
    lines += top_lines(top_text, ["XSEQ"] + CONTROL_DRIVERS + ["XDEC"] + REPLICA)
    lines += ["XROW15 WL15 VDD VSS row_load"]
    lines += column_loads(netlist_text, 16, 16)
    lines += [".ends control_path"]
    return lines


def column_body(top_text, netlist_text):
    lines = top_lines(top_text, CONTROL_DRIVERS + COLUMN_15)
    idle_rails = {f"VDDC{row}" for row in range(15)}
    for index, line in enumerate(lines):
        if line.split()[0].upper() == "XCOL15":
            lines[index] = " ".join("VDDC_IDLE" if word.upper() in idle_rails else word for word in line.split())
    lines += ["* Rows 0 to 14 never rise here, so one header feeds their rails.",
              "XRSIDLE WL0 WEN_COL VDDC_IDLE VDD VSS rowsupply",
              "* The other 15 cells of row 15 as wordline and rail load.",
              "XROW15 WL15 VDDC15 VSS row_load"]
    lines += column_loads(netlist_text, 15, 14)
    return lines


def column_path(top_text, netlist_text):
    return ([".subckt column_path PRE_B WLEN SAE WEN A0 A1 A2 A3 D15 Q15 VDD VSS"]
            + column_body(top_text, netlist_text) + [".ends column_path"])


def access_path(top_text, netlist_text):
    return ([".subckt access_path CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD VSS"]
            + top_lines(top_text, ["XSEQ"]) + column_body(top_text, netlist_text) + [".ends access_path"])


# DECKS
def deck_header(title, header, netlist, pdk_root, sequencer=False):
    lines = [title, f".include {header}", f".include {netlist}", f".include {pdk_root}/{KIT_CELLS}"]
    if sequencer:
        lines.append(".include build/sequencer/sequencer.spice")
    lines += ["* Row and bitline loads of the top level.", ".include cells/baolatch.spice", "",
              "VDD VDD 0 {vdd}", "VDDD VDDD 0 {vdd}", "VDRV VDRV 0 {vdd}", ""]
    return lines


def access_stimulus(accesses, final):
    """Clocks, reset and the access inputs of row 15, each through a kit buffer."""
    waves = {name: [(0.0, 1 if name.startswith("A") else 0)] for name in ACCESS_INPUTS}
    for index, (kind, value) in enumerate(accesses):
        change = FIRST + index * CYCLE - SETUP
        waves["CE"].append((change, 1))
        waves["WE"].append((change, int(kind == "w")))
        if kind == "w":
            waves["D15"].append((change, value))
    waves["CE"].append((FIRST + len(accesses) * CYCLE - SETUP, 0))
    lines = ["* CLOCKS AND RESET",
             f"VCLK400 CLK400_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 1.2n 2.5n {int(final / 2.5) + 1})",
             f"VCLK50 CLK50_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 9.95n 20n {int(final / 20) + 1})",
             f"VRST RST_SRC 0 pwl(0 0 {RESET_END}n 0 {RESET_END + EDGE}n {{vdd}})", "", "* INPUTS"]
    for name in ACCESS_INPUTS:
        changes = [point for point in waves[name] if point[0] < final]
        lines.append(f"V{name} {name}_SRC 0 {pwl(changes, final)}")
    lines += ["", "* INPUT DRIVERS"]
    for name in ["CLK400", "CLK50", "RST"] + ACCESS_INPUTS:
        pin = "RST_N" if name == "RST" else name
        lines.append(f"XI{name} {pin} {name}_SRC VDRV 0 sg13g2_buf_2")
    return lines


def control_deck(top_text, netlist_text, header, netlist, pdk_root):
    """The accesses of the reference up to its read of 0, which is timed."""
    accesses = [("w", 0), ("r", 0)]
    start = FIRST + (len(accesses) - 1) * CYCLE
    final = start + 3 * PHASE + 0.5
    lines = deck_header("model block run: sequencer, control drivers and decoder, reads and writes of row 15",
                        header, netlist, pdk_root, sequencer=True)
    lines += control_path(top_text, netlist_text) + [""]
    lines += access_stimulus(accesses, final)
    lines += ["", "XBLOCK CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 VDD VDDD 0 control_path", "",
              KLU_GEAR, ".control",
              "save v(VDD) v(CLK50) v(CLK400) v(xblock.wlen_row) v(xblock.sae_col)",
              f"tran 20p {final:g}n 0 {SEQUENCER_STEP}", "let half = 0.5*v(VDD)[0]",
              f"meas tran edge when v(CLK50)=$&half rise=1 td={start - 1:g}n",
              f"meas tran phase1 when v(CLK400)=$&half rise=1 td={start + PHASE - 1:g}n",
              f"meas tran wlen when v(xblock.wlen_row)=$&half rise=1 td={start - 1:g}n",
              f"meas tran sae when v(xblock.sae_col)=$&half rise=1 td={start - 1:g}n",
              "let wlen_ns = (wlen - edge)*1e9", "let sae_ns = (sae - phase1)*1e9",
              "print wlen_ns sae_ns", ".endc", ".end"]
    return lines


def column_deck(top_text, netlist_text, header, netlist, pdk_root):
    """Write 1, read 1, write 0, read 0 on row 15, with control edges at the phases of the access table."""
    writes = {"1": 5.0, "0": 45.0}
    reads = {"1": 25.0, "0": 65.0}
    final = 72.5
    pre_b, wlen, wen = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    for start, kind in sorted([(time, "r") for time in reads.values()] + [(time, "w") for time in writes.values()]):
        pre_b += [(start, 1), (start + (3 if kind == "r" else 4) * PHASE, 0)]
        wlen += [(start, 1), (start + (1 if kind == "r" else 3) * PHASE, 0)]
        if kind == "w":
            wen += [(start, 1), (start + 4 * PHASE, 0)]
    pre_b, wlen, wen = ([point for point in wave if point[0] < final] for wave in (pre_b, wlen, wen))
    data = [(0.0, 1), (writes["0"] - SETUP, 0)]
    lines = deck_header("model block run: decoder, critical wordline, extracted column and its periphery",
                        header, netlist, pdk_root)
    lines += column_path(top_text, netlist_text) + [""]
    lines += ["* CONTROL EDGES", f"VPRE PRE_SRC 0 {pwl(pre_b, final)}", f"VWLEN WLEN_SRC 0 {pwl(wlen, final)}",
              f"VWEN WEN_SRC 0 {pwl(wen, final)}", "VSAE SAE_SRC 0 0", f"VD D15_SRC 0 {pwl(data, final)}",
              "VA A_SRC 0 {vdd}", "",
              "* CONTROL DRIVERS",
              "XIPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_2", "XIWLEN WLEN WLEN_SRC VDRV 0 sg13g2_buf_2",
              "XIWEN WEN WEN_SRC VDRV 0 sg13g2_buf_2", "XISAE SAE SAE_SRC VDRV 0 sg13g2_buf_2",
              "XID D15 D15_SRC VDRV 0 sg13g2_buf_2"]
    lines += [f"XIA{bit} A{bit} A_SRC VDRV 0 sg13g2_buf_2" for bit in range(4)]
    lines += ["", "XBLOCK PRE_B WLEN SAE WEN A0 A1 A2 A3 D15 Q15 VDD 0 column_path",
              "XLQ QL Q15 VDRV 0 sg13g2_inv_1", "XCQ Q15 0 cparasitic c=8f", ""]
    cell = "xblock.xcol15.xc"
    lines.append("* The whole column stores 0; row 15 is checked before the first write.")
    for row in range(16):
        high, low = "0", "{vdd}"
        lines.append(f".ic v({cell}{row}_i1)={high} v({cell}{row}_i3)={high} "
                     f"v({cell}{row}_i2)={low} v({cell}{row}_i4)={low}")
    lines += ["", KLU_GEAR, ".control",
              f"save v(VDD) v(xblock.wlen_row) v(xblock.wl15) v(xblock.bl15) v(xblock.blb15) "
              + " ".join(f"v({cell}15_i{node})" for node in range(1, 5)),
              f"tran 20p {final:g}n 0 1n", "let supply = v(VDD)[0]", "let half = 0.5*supply",
              "let low = 0.1*supply", "let high = 0.9*supply",
              "let split_1 = v(xblock.blb15) - v(xblock.bl15)", "let split_0 = v(xblock.bl15) - v(xblock.blb15)",
              f"meas tran start_i1 find v({cell}15_i1) at=4n", "let started = start_i1 lt low"]
    for value, start in reads.items():
        lines += [f"meas tran wlen_{value} when v(xblock.wlen_row)=$&half rise=1 td={start - 1:g}n",
                  f"meas tran wl_{value} when v(xblock.wl15)=$&half rise=1 td={start - 1:g}n"]
        for index, offset in enumerate(SPLIT_OFFSETS):
            lines += [f"let at_time = wl_{value} + {offset}e-9",
                      f"meas tran split{value}_{index} find split_{value} at=$&at_time",
                      f"let split{value}_mv_{index} = split{value}_{index}*1e3"]
    for value, start in writes.items():
        first, second = ("fall", "rise") if value == "0" else ("rise", "fall")
        low, high = ("low", "high") if value == "0" else ("high", "low")
        lines.append(f"meas tran wlw_{value} when v(xblock.wl15)=$&half rise=1 td={start - 1:g}n")
        for node, edge, level in (("i1", first, low), ("i3", first, low), ("i2", second, high), ("i4", second, high)):
            lines.append(f"meas tran {node}_{value} when v({cell}15_{node})=$&{level} {edge}=1 td={start - 1:g}n")
        lines.append(f"let write{value}_ns = (max(max(i1_{value}, i3_{value}), max(i2_{value}, i4_{value}))"
                     f" - wlw_{value})*1e9")
    figures = ["started", "wl_ns", "write1_ns", "write0_ns"]
    figures += [f"split{value}_mv_{index}" for value in "10" for index in range(len(SPLIT_OFFSETS))]
    lines += ["let wl_ns = ((wl_1 - wlen_1) + (wl_0 - wlen_0))/2*1e9", "print " + " ".join(figures), ".endc", ".end"]
    return lines


def sense_deck(top_text, netlist_text, header, netlist, pdk_root, vdd):
    """Sense amplifiers at fixed splits of both signs on one SAE line, each starting from the other value."""
    splits = SENSE_SPLITS + [vdd]
    amplifiers = [(value, index) for value in "10" for index in range(len(splits))]
    lines = deck_header("model block run: sense amplifiers, latches and outputs at fixed bitline splits",
                        header, netlist, pdk_root)
    lines += [".subckt sense_driver SAE SAE_COL VDD VSS"] + top_lines(top_text, ["XDSAE", "XCSAE"])
    lines += gate_load("LSAE", "SAE_COL", gate_widths(netlist_text, "senseamp", "SAE"), 16 - len(amplifiers))
    lines += [".ends sense_driver", "",
              "VSAE SAE_SRC 0 pwl(0 0 2n 0 2.05n {vdd})", "XISAE SAE SAE_SRC VDRV 0 sg13g2_buf_2",
              "XDRIVER SAE SAE_COL VDD 0 sense_driver", ""]
    lines.append("* Each bitline floats on its load behind 100 kohm, as after the wordline falls.")
    for value, index in amplifiers:
        name = f"{value}_{index}"
        low = f"{{vdd - {splits[index]:g}}}" if index < len(SENSE_SPLITS) else "0"
        bl, blb = (low, "{vdd}") if value == "1" else ("{vdd}", low)
        q_start, q_bar = ("0", "{vdd}") if value == "1" else ("{vdd}", "0")
        lines += [f"VBL{name} BL_SRC{name} 0 {bl}", f"RBL{name} BL_SRC{name} BL{name} 100k",
                  f"XCBL{name} BL{name} 0 cparasitic c={BITLINE_FF}f",
                  f"VBLB{name} BLB_SRC{name} 0 {blb}", f"RBLB{name} BLB_SRC{name} BLB{name} 100k",
                  f"XCBLB{name} BLB{name} 0 cparasitic c={BITLINE_FF}f",
                  f"XSA{name} BL{name} BLB{name} SAE_COL Q{name} VDD 0 senseamp",
                  f"XLQ{name} QL{name} Q{name} VDRV 0 sg13g2_inv_1", f"XCQ{name} Q{name} 0 cparasitic c=8f",
                  f".ic v(xsa{name}.latch)={q_start} v(xsa{name}.latch_b)={q_bar}"]
    lines += ["", KLU_GEAR, ".control",
              "save v(VDD) v(SAE_COL) " + " ".join(f"v(Q{v}_{i}) v(xsa{v}_{i}.set_b) v(xsa{v}_{i}.reset_b)"
                                                   for v, i in amplifiers),
              "tran 5p 7.5n 0 20p", "let supply = v(VDD)[0]", "let half = 0.5*supply",
              "meas tran sae when v(SAE_COL)=$&half rise=1", "let started = 1"]
    figures = ["started"]
    for value, index in amplifiers:
        name = f"{value}_{index}"
        decision = "set_b" if value == "1" else "reset_b"
        edge = "rise" if value == "1" else "fall"
        lines += [f"meas tran q_start{name} find v(Q{name}) at=1.9n",
                  f"let started = started and {'q_start' + name + ' lt 0.1*supply' if value == '1' else 'q_start' + name + ' gt 0.9*supply'}",
                  f"meas tran decision{name} when v(xsa{name}.{decision})=$&half fall=1 td=2n",
                  f"meas tran q{name} when v(Q{name})=$&half {edge}=1 td=2n",
                  f"let sense{value}_ns_{index} = (decision{name} - sae)*1e9"]
        figures.append(f"sense{value}_ns_{index}")
    last = len(splits) - 1
    lines += [f"let out1_ns = (q1_{last} - decision1_{last})*1e9", f"let out0_ns = (q0_{last} - decision0_{last})*1e9",
              "print " + " ".join(figures + ["out1_ns", "out0_ns"]), ".endc", ".end"]
    return lines, splits


def reference_deck(top_text, netlist_text, header, netlist, pdk_root):
    """Write 0, read 0, write 1, read 1 on row 15 through the whole reduced path, from a stored 1 and Q = 1."""
    accesses = [("w", 0), ("r", 0), ("w", 1), ("r", 1)]
    final = FIRST + (len(accesses) - 1) * CYCLE + 3 * PHASE + 0.5
    lines = deck_header("model reference: read access on the reduced access path, extracted column",
                        header, netlist, pdk_root, sequencer=True)
    lines += access_path(top_text, netlist_text) + [""]
    lines += access_stimulus(accesses, final)
    lines += ["", "XPATH CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD 0 access_path",
              "XLQ QL Q15 VDRV 0 sg13g2_inv_1", "XCQ Q15 0 cparasitic c=8f", ""]
    cell = "xpath.xcol15.xc"
    lines.append("* Row 15 stores 1 and Q shows it; the rest of the column stores 0. Both are checked.")
    for row in range(16):
        high, low = ("{vdd}", "0") if row == 15 else ("0", "{vdd}")
        lines.append(f".ic v({cell}{row}_i1)={high} v({cell}{row}_i3)={high} "
                     f"v({cell}{row}_i2)={low} v({cell}{row}_i4)={low}")
    lines.append(".ic v(xpath.xsa15.latch)={vdd} v(xpath.xsa15.latch_b)=0")
    read0, read1 = FIRST + CYCLE, FIRST + 3 * CYCLE
    lines += ["", KLU_GEAR, ".control",
              f"save v(VDD) v(CLK50) v(Q15) v(xpath.sae_col) v(xpath.wl15) v({cell}15_i1)",
              f"tran 20p {final:g}n 0 {SEQUENCER_STEP}", "let supply = v(VDD)[0]", "let half = 0.5*supply",
              f"meas tran start_i1 find v({cell}15_i1) at={read0 - CYCLE - 1:g}n",
              f"meas tran q_before0 find v(Q15) at={read0 - 1:g}n",
              f"meas tran q_after0 find v(Q15) at={read1 - 1:g}n",
              f"meas tran q_after1 find v(Q15) at={final - 0.5:g}n",
              "let started = (start_i1 gt 0.9*supply) and (q_before0 gt 0.9*supply)",
              "let reads_right = (q_after0 lt 0.1*supply) and (q_after1 gt 0.9*supply)"]
    for value, start, edge in (("0", read0, "fall"), ("1", read1, "rise")):
        lines += [f"meas tran edge{value} when v(CLK50)=$&half rise=1 td={start - 1:g}n",
                  f"meas tran q{value} when v(Q15)=$&half {edge}=1 td={start - 1:g}n",
                  f"meas tran sae{value} when v(xpath.sae_col)=$&half rise=1 td={start - 1:g}n",
                  f"meas tran wl{value} when v(xpath.wl15)=$&half rise=1 td={start - 1:g}n",
                  f"let transistor_read{value}_ns = (q{value} - edge{value})*1e9",
                  f"let transistor_sae{value}_ns = (sae{value} - edge{value})*1e9",
                  f"let transistor_wl{value}_ns = (wl{value} - edge{value})*1e9"]
    lines += ["print started reads_right transistor_read0_ns transistor_read1_ns transistor_sae0_ns "
              "transistor_sae1_ns transistor_wl0_ns transistor_wl1_ns", ".endc", ".end"]
    return lines


# RUNS
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(text, names):
    """The named 'name = number' lines of a log; every name must appear once as a finite number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no finite value for {', '.join(bad)}")
    return figures


def run_spice(folder, name, lines, figures):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=Path.cwd())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {seconds:.1f} s of CPU", file=sys.stderr)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    # A singular matrix that gmin stepping gets past is not a failure; a failed stepping is.
    for line in text.splitlines():
        if any(pattern in line for pattern in ("Error", "error:", "failed", "Timestep too small", "aborted")):
            raise BenchError(f"{deck}: {line.strip()} (see {log})")
    return read_figures(text, figures)


def write_timing(path, corner, parameters):
    with open(path, "w") as handle:
        handle.write(f"corner {corner}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")


def run_model(folder, timing, pdk_root, corner):
    kit = f"{pdk_root}/{KIT_VERILOG}"
    binary = folder / "read_tb.vvp"
    here = Path(__file__).resolve().parent
    compile_command = ["iverilog", "-g2012", "-gno-specify", "-s", "read_tb", "-o", str(binary),
                       str(here / "read_tb.sv"), "rtl/baolatch_model.sv", "rtl/sequencer.sv",
                       f"{kit}/sg13g2_stdcell.v", f"{kit}/sg13g2_udp.v"]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "read_tb.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed (see {folder / 'read_tb.compile.log'})")
    result = subprocess.run(["vvp", "-n", str(binary), f"+timing={timing}", f"+corner={corner}"],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "read_tb.log").write_text(text)
    if result.returncode != 0 or "ERROR" in text:
        raise BenchError(f"the model's read testbench failed (see {folder / 'read_tb.log'})")
    figures = read_figures(text, ["model_read0_ns", "model_read1_ns", "read_errors"])
    if figures["read_errors"] != 0:
        raise BenchError(f"the model read {figures['read_errors']:g} wrong bits (see {folder / 'read_tb.log'})")
    return figures


def error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise BenchError(f"read times must be positive: model {model} ns, transistors {transistors} ns")
    return 100 * abs(model - transistors) / transistors


def agreement(model, reference):
    """Worst error over reads of 0 and 1, and the slower read of each."""
    errors = [error_pct(model[f"model_read{value}_ns"], reference[f"transistor_read{value}_ns"]) for value in "01"]
    return {"error_pct": max(errors),
            "model_read_ns": max(model["model_read0_ns"], model["model_read1_ns"]),
            "transistor_read_ns": max(reference["transistor_read0_ns"], reference["transistor_read1_ns"])}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run this bench through signoff")
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    top_text = Path("cells/baolatch.spice").read_text()
    netlist_text = Path(settings["SIGNOFF_NETLIST"]).read_text()
    vdd = float(settings["SIGNOFF_VDD"])
    common = (top_text, netlist_text, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["PDK_ROOT"])
    if not Path("build/sequencer/sequencer.spice").exists():
        raise BenchError("build/sequencer/sequencer.spice is missing; make builds it")

    # BLOCK RUNS
    control = run_spice(folder, "control", control_deck(*common), ["wlen_ns", "sae_ns"])
    column_names = ["started", "wl_ns", "write1_ns", "write0_ns"]
    column_names += [f"split{value}_mv_{index}" for value in "10" for index in range(len(SPLIT_OFFSETS))]
    column = run_spice(folder, "column", column_deck(*common), column_names)
    if column["started"] != 1:
        raise BenchError("the column block's cell did not start storing 0")
    sense_lines, splits = sense_deck(*common, vdd)
    sense_names = ["started", "out1_ns", "out0_ns"]
    sense_names += [f"sense{value}_ns_{index}" for value in "10" for index in range(len(splits))]
    sense = run_spice(folder, "sense", sense_lines, sense_names)
    if sense["started"] != 1:
        raise BenchError("a sense amplifier's latch did not start at the other value")

    # TIMING FILE
    parameters = {"wlen_ns": control["wlen_ns"], "wl_ns": column["wl_ns"], "sae_ns": control["sae_ns"]}
    for index, offset in enumerate(SPLIT_OFFSETS):
        parameters[f"split_ns_{index}"] = offset
        parameters[f"split1_mv_{index}"] = column[f"split1_mv_{index}"]
        parameters[f"split0_mv_{index}"] = column[f"split0_mv_{index}"]
    for index, split in enumerate(splits):
        parameters[f"sense_mv_{index}"] = split * 1e3
        parameters[f"sense1_ns_{index}"] = sense[f"sense1_ns_{index}"]
        parameters[f"sense0_ns_{index}"] = sense[f"sense0_ns_{index}"]
    for name in ("out1_ns", "out0_ns"):
        parameters[name] = sense[name]
    for name in ("write1_ns", "write0_ns"):
        parameters[name] = column[name]
    timing = folder / "timing.txt"
    write_timing(timing, settings["SIGNOFF_CORNER"], parameters)

    # MODEL AND REFERENCE
    model = run_model(folder, timing, settings["PDK_ROOT"], settings["SIGNOFF_CORNER"])
    reference = run_spice(folder, "reference", reference_deck(*common),
                          ["started", "reads_right", "transistor_read0_ns", "transistor_read1_ns",
                           "transistor_sae0_ns", "transistor_sae1_ns", "transistor_wl0_ns", "transistor_wl1_ns"])
    if reference["started"] != 1:
        raise BenchError("the reference did not start with row 15 storing 1 and Q = 1")
    if reference["reads_right"] != 1:
        raise BenchError("the reference read the wrong values")

    # FIGURES
    figures = agreement(model, reference)
    figures.update({name: model[name] for name in ("model_read0_ns", "model_read1_ns")})
    figures.update({name: reference[name] for name in ("transistor_read0_ns", "transistor_read1_ns")})
    figures.update({name: value for name, value in parameters.items() if not name.startswith("split_ns")})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
