#!/usr/bin/env python3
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
# The tight-tolerance decks (upsets and the row write) solve with KLU too; the row write's 30 samples at
# fs read the same figures with it in 6% less CPU time.
TIGHT_GEAR = ".option method=gear reltol=1e-4 trtol=1 klu"
# The whole-macro benches solve with KLU. On 300 ns of the march it took 2342 time points against the
# default solver's 2356, with the same reads, and 13% less time.
KLU_GEAR = ".option method=gear klu"
# The access bench stalled at ff, -40 C on a write's row rise after the replica's reads at the default
# reltol of 1e-3; 5e-4 runs it, where 1e-4 took three times as long. The march uses it too.
ACCESS_GEAR = ".option method=gear reltol=5e-4 klu"


class DeckError(ValueError):
    pass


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


def stimulus(accesses, clocks_stop=None, setup=SETUP, digital_clocks=False, tail=CYCLE):
    """Sources and input drivers for the accesses, and the run's end, tail after the last cycle ends."""
    final = FIRST + CYCLE * len(accesses) + tail
    waves = {name: [(0.0, 0)] for name in INPUTS}
    data = [0] * 16
    for index, (kind, row, word) in enumerate(accesses):
        change = FIRST + index * CYCLE - setup
        if kind == "w":
            data = word
        levels = {"CE": 1, "WE": int(kind == "w")}
        levels.update({f"A{bit}": (row >> bit) & 1 for bit in range(4)})
        levels.update({f"D{bit}": data[bit] for bit in range(16)})
        for name in INPUTS:
            waves[name].append((change, levels[name]))
    end = FIRST + len(accesses) * CYCLE - setup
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
    lines.append(f"VRST RST_SRC 0 pwl(0 0 {RESET_END}n 0 {RESET_END + EDGE}n {{vdd}})")
    lines.append("")
    lines.append("* INPUTS")
    for name in INPUTS:
        lines.append(f"V{name} {name}_SRC 0 {pwl(waves[name], final)}")
    lines.append("")
    lines.append("* INPUT DRIVERS")
    for name in ([] if digital_clocks else ["CLK400", "CLK50"]) + ["RST"] + INPUTS:
        pin = "RST_N" if name == "RST" else name
        lines.append(f"XI{name} {pin} {name}_SRC VDRV 0 sg13g2_buf_2")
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


def function_deck():
    accesses = march()
    lines = header("march test of the whole macro, checkerboard and inverse on every row", cosim=True)
    # The clocks feed only the RTL sequencer here, so they are digital and cost the analog part no
    # time steps. Inputs change just after the hold window, where precharge already sets the step.
    stim, final = stimulus(accesses, setup=CYCLE - HOLD_END, digital_clocks=True)
    lines += stim + [""] + macro_instance() + [""]
    # As the access bench, the march stalled once at ss on the default reltol after the replica came in.
    lines += [ACCESS_GEAR, ".control",
              "* ngspice drops trtol to 1 where XSPICE devices are present; keep the default of 7.",
              "set xtrtol=7",
              "save v(VDD) " + " ".join(f"v(Q{i})" for i in range(16)),
              f"tran 20p {final:g}n 0 1n", "rusage time", "let supply = v(VDD)[0]", "let errors = 0"]
    # Only row 15 and column 15 hold real cells, so a read checks all bits of row 15 and bit 15 elsewhere.
    for index, (kind, row, word) in enumerate(accesses):
        if kind != "r":
            continue
        at = FIRST + index * CYCLE + SAMPLE
        bits = range(16) if row == 15 else [15]
        for bit in bits:
            lines.append(f"meas tran q_{index}_{bit} find v(Q{bit}) at={at:g}n")
            test = "lt 0.9*supply" if word[bit] else "gt 0.1*supply"
            lines.append(f"let errors = errors + (q_{index}_{bit} {test})")
    lines += ["print errors", ".endc", ".end"]
    return lines


def alternating():
    """Write and read on row 15, every bit flipping at each write."""
    ones, zeros = [1] * 16, [0] * 16
    return [("w", 15, ones), ("r", 15, ones), ("w", 15, zeros), ("r", 15, zeros),
            ("w", 15, ones), ("r", 15, ones)]


# NETLIST READING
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


def instance_words(line):
    """Nodes and model of an instance line, and its parameters by lower-case name."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return nodes, parameters


# REPEATED, NOT MULTIPLIED
# ngspice can drop m on a subcircuit instance without a word, and copies made with m share one mismatch
# draw, so m stands on kit cells only and our own copies are repeated.
def own_subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.split()[0].lower() == ".subckt"}


def multiplied_instances(deck_text, cells_text):
    """The instance lines of a deck that put m on a subcircuit of cells/*.spice or of the deck."""
    own = own_subcircuits(cells_text) | own_subcircuits(deck_text)
    found = []
    for line in logical_lines(deck_text):
        if line[0] not in "xX":
            continue
        nodes, parameters = instance_words(line)
        if nodes and nodes[-1].lower() in own and "m" in parameters:
            found.append(line)
    return found


# REDUCED TOP LEVEL
# The access and deselect benches hold column 15 whole and leave out columns 0 to 14 with their bitline
# loads. Row 15's other cells and wiring become one row_load, and each column left out a column_gates.
LEFT_OUT = ("XR15C", "XBLL", "XPRE", "XWD", "XSA")
CONTROL_GATES = (("precharge", "PRE_B", "XPRE15"), ("senseamp", "SAE", "XSA15"), ("writedrv", "WEN", "XWD15"))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def column_gates(cells_text):
    """The gates on PRE_B, SAE and WEN of one column's precharge, sense amplifier and write driver, one
    device for each input, model and length, with the summed width and diffusion of the devices that it
    stands for. Drain, source and bulk sit on the device's own source rail, where the gate sees the
    inverted channel that it sees in use."""
    lines = ["* CONTROL INPUTS OF ONE COLUMN",
             "* Stands for the precharge, sense amplifier and write driver of a column that the bench leaves out.",
             ".subckt column_gates PRE_B SAE WEN VDD VSS"]
    for cell, port, _ in CONTROL_GATES:
        _, body = subckt_body(cells_text, cell)
        merged = {}
        for line in body:
            nodes, parameters = instance_words(line)
            if len(nodes) != 5 or nodes[4].lower() not in MOS_MODELS or nodes[1].upper() != port:
                continue
            if set(parameters) - {"w", "l", "ad", "as", "pd", "ps"}:
                raise DeckError(f"{cell}: {line.split()[0]} has parameters that its gate load would drop")
            sums = merged.setdefault((nodes[4].lower(), parameters["l"]), {})
            for name in ("w", "ad", "as", "pd", "ps"):
                sums[name] = sums.get(name, 0.0) + si_value(parameters[name])
        if not merged:
            raise DeckError(f"no MOS gate on {cell} port {port}")
        for index, ((model, length), sums) in enumerate(sorted(merged.items())):
            rail = "VSS" if model == "sg13_lv_nmos" else "VDD"
            lines.append(f"X{cell.upper()}_{index} {rail} {port} {rail} {rail} {model} w={sums['w'] * 1e6:.4g}u "
                         f"l={length} ad={sums['ad'] * 1e12:.4g}p as={sums['as'] * 1e12:.4g}p "
                         f"pd={sums['pd'] * 1e6:.4g}u ps={sums['ps'] * 1e6:.4g}u")
    return lines + [".ends column_gates"]


def si_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise DeckError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def reduced_top(top_text, cells_text, name="access_macro"):
    """The baolatch top level with column 15 whole and columns 0 to 14 as loads. Every line that names a
    net of columns 0 to 14 must be one of their parts."""
    ports, body = subckt_body(top_text, "baolatch")
    left_out = {f"{prefix}{column}" for prefix in LEFT_OUT for column in range(15)} | {"XCWL15", "XCVC15"}
    column_net = re.compile(r"^(BL|BLB|D|Q)(\d+)$", re.IGNORECASE)
    kept, found = [], set()
    for line in body:
        words = line.split()
        if words[0].upper() in left_out:
            found.add(words[0].upper())
            continue
        for word in words[1:]:
            match = column_net.match(word)
            if match and int(match.group(2)) < 15:
                raise DeckError(f"{words[0]} names {word}, a net of a column that the reduced top level leaves out")
        kept.append(line)
    if found != left_out:
        raise DeckError(f"cells/baolatch.spice has no {', '.join(sorted(left_out - found))}")
    instances = {line.split()[0].upper(): line.split() for line in kept}
    controls = []
    for cell, port, instance in CONTROL_GATES:
        if instance not in instances:
            raise DeckError(f"cells/baolatch.spice has no {instance}")
        cell_ports = [name.upper() for name in subckt_body(cells_text, cell)[0]]
        controls.append(instances[instance][cell_ports.index(port) + 1])
    outer = [port for port in ports if not (column_net.match(port) and int(column_net.match(port).group(2)) < 15)]
    return ([f".subckt {name} " + " ".join(outer)] + kept
            + ["* ROW 15 AND COLUMNS 0 TO 14 AS LOADS", "XROW15 WL15 VDDC15 VSS row_load"]
            + [f"XCG{column} {' '.join(controls)} VDD VSS column_gates" for column in range(15)]
            + [f".ends {name}"])


# LAGGED CLOCKS
# CLK50 may lag CLK400 by 0 to 0.7 ns. The reduced benches run a group of accesses at each end of that
# window, changing the lag at the first edge of the second group, and the inputs follow each CLK50 edge.
LAGS = (("lag0", 0.0), ("lag07", 0.7))
REDUCED_FIRST = 40.0     # ns; the CLK50 edge at 20 ns is the idle cycle
REDUCED_RESET_END = 5.0  # ns
REDUCED_INPUTS = ["CE", "WE", "A0", "A1", "A2", "A3", "D15"]


def lagged_cycles(groups):
    """(edge, lag name, kind, bit) of each access in groups of (lag name, [(kind, bit)]). A kind is w, r,
    or d, a cycle with CE low, WE high and the bit on D15."""
    cycles, edge = [], REDUCED_FIRST
    for name, accesses in groups:
        lag = dict(LAGS)[name]
        for kind, bit in accesses:
            cycles.append((edge + lag, name, kind, bit))
            edge += CYCLE
    return cycles


def lagged_stimulus(cycles, final):
    """Clocks, reset and the row 15 inputs through kit buffers, every CLK50 edge at its lag."""
    edges = [0.0] + [REDUCED_FIRST - CYCLE] + [edge for edge, _, _, _ in cycles]
    while edges[-1] + CYCLE < final:
        edges.append(edges[-1] + CYCLE)
    clock = [(0.0, 1)]
    for edge in edges:
        if edge > 0:
            clock.append((edge, 1))
        if edge + CYCLE / 2 < final:
            clock.append((edge + CYCLE / 2, 0))
    waves = {name: [(0.0, 1 if name.startswith("A") else 0)] for name in REDUCED_INPUTS}
    for edge, _, kind, bit in cycles:
        change = edge - SETUP
        waves["CE"].append((change, int(kind != "d")))
        waves["WE"].append((change, int(kind != "r")))
        if kind != "r":
            waves["D15"].append((change, bit))
    waves["CE"].append((cycles[-1][0] + CYCLE - SETUP, 0))
    lines = ["* CLOCKS AND RESET",
             f"VCLK400 CLK400_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 1.2n 2.5n {int(final / 2.5) + 1})",
             f"VCLK50 CLK50_SRC 0 {pwl(clock, final)}",
             f"VRST RST_SRC 0 pwl(0 0 {REDUCED_RESET_END}n 0 {REDUCED_RESET_END + EDGE}n {{vdd}})", "", "* INPUTS"]
    for name in REDUCED_INPUTS:
        changes = [point for point in waves[name] if point[0] < final]
        lines.append(f"V{name} {name}_SRC 0 {pwl(changes, final)}")
    lines += ["", "* INPUT DRIVERS"]
    for name in ["CLK400", "CLK50", "RST"] + REDUCED_INPUTS:
        pin = "RST_N" if name == "RST" else name
        lines.append(f"XI{name} {pin} {name}_SRC VDRV 0 sg13g2_buf_2")
    return lines


def reduced_bench(title, top_text, cells_text, cycles, final):
    """Deck head of a reduced bench: the reduced top level, its stimulus and its initial state, row 15
    storing 1 with Q at 1 and the rest of column 15 storing 0."""
    lines = header(title)
    lines += ["* REDUCED TOP LEVEL"] + reduced_top(top_text, cells_text) + [""] + column_gates(cells_text) + [""]
    lines += lagged_stimulus(cycles, final) + [""]
    lines += ["* MACRO AND OUTPUT LOAD",
              "XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD 0 access_macro",
              "XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1", "XCQ15 Q15 0 cparasitic c=8f", ""]
    # The column is simulated from its extracted, flat netlist, where the cell's nodes are xc15_i1 and so on.
    lines.append("* STARTING STATE")
    for row in range(16):
        high, low = ("{vdd}", "0") if row == 15 else ("0", "{vdd}")
        lines.append(f".ic v(xdut.xcol15.xc{row}_i1)={high} v(xdut.xcol15.xc{row}_i3)={high} "
                     f"v(xdut.xcol15.xc{row}_i2)={low} v(xdut.xcol15.xc{row}_i4)={low}")
    lines += [".ic v(xdut.xsa15.latch)={vdd} v(xdut.xsa15.latch_b)=0", ""]
    return lines


CELL_15 = "xdut.xcol15.xc15_"


def write_measures(name, edge, bit):
    """Wordline rise to the last of the four nodes of row 15, column 15 at its new level."""
    first, second = ("rise", "fall") if bit else ("fall", "rise")
    first_level, second_level = ("0.9*supply", "0.1*supply") if bit else ("0.1*supply", "0.9*supply")
    lines = [f"meas tran wl_{name} when v(xdut.wl15)=0.5*supply rise=1 td={edge - 1:g}n"]
    for node, direction, level in (("i1", first, first_level), ("i3", first, first_level),
                                   ("i2", second, second_level), ("i4", second, second_level)):
        lines.append(f"meas tran {node}_{name} when v({CELL_15}{node})={level} {direction}=1 td={edge - 1:g}n")
    lines.append(f"let flip_{name} = max(max(i1_{name}, i3_{name}), max(i2_{name}, i4_{name})) - wl_{name}")
    return lines


def read_measures(name, edge, bit):
    """CLK50 edge at the macro pin to Q15, and the split at the SAE rise."""
    direction = "rise" if bit else "fall"
    return [f"meas tran clk_{name} when v(CLK50)=0.5*supply rise=1 td={edge - 1:g}n",
            f"meas tran q_{name} when v(Q15)=0.5*supply {direction}=1 td={edge - 1:g}n",
            f"meas tran bl_{name} find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td={edge - 1:g}n",
            f"meas tran blb_{name} find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td={edge - 1:g}n",
            f"let read_{name} = q_{name} - clk_{name}",
            f"let split_{name} = abs(bl_{name} - blb_{name})"]


def lag_measures(cycles):
    """CLK50's lag behind CLK400 at the pins, at the first edge of each group."""
    lines = []
    for name, _ in LAGS:
        edge = next(edge for edge, lag, _, _ in cycles if lag == name)
        lines += [f"meas tran clk50_{name} when v(CLK50)=0.5*supply rise=1 td={edge - 1:g}n",
                  f"meas tran clk400_{name} when v(CLK400)=0.5*supply rise=1 td={edge - 1.2:g}n",
                  f"let clk50_{name}_ns = (clk50_{name} - clk400_{name})*1e9"]
    return lines


# ACCESS
# Each group starts from row 15 storing 1 and Q at 1, so both of its reads follow writes of the other value.
ACCESSES = [("w", 0), ("r", 0), ("w", 1), ("r", 1)]


def access_deck(top_text, cells_text):
    cycles = lagged_cycles([(name, ACCESSES) for name, _ in LAGS])
    # The run ends once the last read's output has settled, by phase 3.
    final = cycles[-1][0] + 12
    lines = reduced_bench("read access, bitline split and write time on the critical cell, row 15 of column 15, "
                          "CLK50 lagging by 0 and 0.7 ns", top_text, cells_text, cycles, final)
    lines += [ACCESS_GEAR, ".control",
              f"save v(VDD) v(CLK400) v(CLK50) v(Q15) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) "
              + " ".join(f"v({CELL_15}i{node})" for node in range(1, 5)),
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]"]
    lines += lag_measures(cycles)
    # A read that never moves Q, or a write that never flips the cell, fails its measure and voids the run.
    reads, writes = {}, {}
    for index, (edge, lag, kind, bit) in enumerate(cycles):
        name = f"{lag}_{index}"
        if kind == "w":
            lines += write_measures(name, edge, bit)
            writes.setdefault(lag, []).append(f"flip_{name}")
        else:
            lines += read_measures(name, edge, bit)
            reads.setdefault(lag, []).append(name)
    figures = []
    for lag, _ in LAGS:
        first, second = reads[lag]
        lines += [f"let read_{lag}_ns = max(read_{first}, read_{second})*1e9",
                  f"let split_{lag}_mv = min(split_{first}, split_{second})*1e3",
                  f"let split_max_{lag}_mv = max(split_{first}, split_{second})*1e3",
                  f"let write_{lag}_ns = max({writes[lag][0]}, {writes[lag][1]})*1e9"]
        figures += [f"read_{lag}_ns", f"split_{lag}_mv", f"split_max_{lag}_mv", f"write_{lag}_ns", f"clk50_{lag}_ns"]
    lines += ["let read_ns = max(read_lag0_ns, read_lag07_ns)",
              "let split_mv = min(split_lag0_mv, split_lag07_mv)",
              "let split_max_mv = max(split_max_lag0_mv, split_max_lag07_mv)",
              "let write_ns = max(write_lag0_ns, write_lag07_ns)",
              "print read_ns split_mv split_max_mv write_ns " + " ".join(figures), ".endc", ".end"]
    return lines


# DESELECT
# A CE-low cycle with WE high and the other data after a write and after a read, at each lag. Each group
# ends with a read of the stored bit, and the cell and Q are checked at the end of every CE-low cycle.
# Each CE-low cycle is judged on the cell's nodes and on Q at its end, so only the last one needs a
# read behind it, which ends the run.
DESELECT = {"lag0": [("w", 1), ("d", 0), ("r", 1), ("d", 0)],
            "lag07": [("w", 0), ("d", 1), ("r", 0), ("d", 1), ("r", 0)]}
DESELECT_LINES = {"wen": ["xdut.wen_col"], "wl": [f"xdut.wl{row}" for row in range(16)],
                  "sae": ["xdut.sae_col"], "pre": ["xdut.pre_col"]}
PULSE_LEVEL = 0.1  # of VDD
READ_SAMPLE = 9.0  # ns after the CLK50 edge, past the read access limit


def deselect_deck(top_text, cells_text):
    cycles = lagged_cycles([(name, DESELECT[name]) for name, _ in LAGS])
    final = cycles[-1][0] + READ_SAMPLE + 1
    lines = reduced_bench("control pulses in CE-low cycles after a write and a read, row 15, "
                          "CLK50 lagging by 0 and 0.7 ns", top_text, cells_text, cycles, final)
    probes = [net for nets in DESELECT_LINES.values() for net in nets]
    lines += [KLU_GEAR, ".control",
              "save v(VDD) v(CLK400) v(CLK50) v(Q15) " + " ".join(f"v({net})" for net in probes) + " "
              + " ".join(f"v({CELL_15}i{node})" for node in range(1, 5)),
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]", f"let level = {PULSE_LEVEL}*supply",
              "let last = length(time) - 1", "let before = length(time) - 2"]
    lines += lag_measures(cycles)
    lines += ["let pulses = 0", "let errors = 0"] + [f"let {group}_max = 0" for group in DESELECT_LINES]
    stored, shown = 1, 1
    for index, (edge, lag, kind, bit) in enumerate(cycles):
        if kind == "w":
            stored = bit
        elif kind == "r":
            shown = stored
            lines += [f"meas tran q_{index} find v(Q15) at={edge + READ_SAMPLE:g}n",
                      f"let errors = errors + (q_{index} {'lt 0.9*supply' if stored else 'gt 0.1*supply'})"]
        if kind != "d":
            continue
        end = cycles[index + 1][0]
        lines += [f"* CE-low cycle at {edge:g} ns, {lag}",
                  f"let window = (time gt {edge - 1:g}n) and (time lt {end:g}n)"]
        # A pulse is a rise above the level inside the window; a line already above it as the window
        # opens counts too.
        for group, nets in DESELECT_LINES.items():
            for net in nets:
                lines += [f"let above = (v({net}) gt level)*window",
                          "let pulses = pulses + floor(mean(above[1,$&last] gt above[0,$&before])*$&last + 0.5)",
                          f"let {group}_max = max({group}_max, vecmax(v({net})*window))"]
        low, high = ("0.1*supply", "0.9*supply")
        ones, zeros = ("i1", "i3"), ("i2", "i4")
        if not stored:
            ones, zeros = zeros, ones
        lines += [f"meas tran {node}_{index} find v({CELL_15}{node}) at={end - 0.1:g}n" for node in ones + zeros]
        lines += [f"let errors = errors + ({node}_{index} lt {high})" for node in ones]
        lines += [f"let errors = errors + ({node}_{index} gt {low})" for node in zeros]
        lines += [f"meas tran qd_{index} find v(Q15) at={end - 0.1:g}n",
                  f"let errors = errors + (qd_{index} {'lt 0.9*supply' if shown else 'gt 0.1*supply'})"]
    figures = ["deselect_pulses", "deselect_errors"] + [f"deselect_{group}_max_mv" for group in DESELECT_LINES]
    lines += ["let deselect_pulses = pulses", "let deselect_errors = errors"]
    lines += [f"let deselect_{group}_max_mv = {group}_max*1e3" for group in DESELECT_LINES]
    lines += ["print " + " ".join(figures + [f"clk50_{lag}_ns" for lag, _ in LAGS]), ".endc", ".end"]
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
              "save v(VDD) i(VDD) i(VDDD) v(xdut.bl15) v(xdut.blb15) "
              + " ".join(probe for group in probes.values() for probe in group),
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
    lines += power_floors(cells_text, FIRST + 3 * CYCLE)
    figures += [f"{kind}_{name}_pc" for name in list(probes) + ["rest", "sequencer"] for kind in ("pair", "aim", "floor")]
    lines += ["print " + " ".join(figures), ".endc", ".end"]
    return lines


# AIMS AND FLOORS
# pC a write-read pair. The aims are the plan's, the replica's is its own. A floor is the capacitance that a
# block must switch times the swing that the access needs. Gate capacitance per um comes from the kit at tt
# (0.71 fF an um for an inverted NMOS, 0.45 for a PMOS in saturation). The rail's floor is zero, because a header
# need give back only what the flips take, which the cells' line holds.
POWER_AIMS = {"rail": 0.45, "drivers": 0.9, "precharge": 1.65, "senseamps": 0.55, "control": 0.7, "decoder": 0.7,
              "replica": 0.1, "rest": 0.35, "sequencer": 0.9}
GATE_FF_PER_UM = 0.6
SPLIT_NEEDED = 0.12  # V, the specification's split at SAE
SENSE_LOAD_FF = 10   # Q's load and the latch node that an amplifier swings


def gate_width(cells_text, cell, names):
    """Summed width in um of the named devices of a cell."""
    _, body = subckt_body(cells_text, cell)
    widths = {line.split()[0].upper(): si_value(instance_words(line)[1]["w"]) for line in body
              if line.split()[0].upper() in names}
    if set(widths) != set(names):
        raise DeckError(f"{cell} has no {', '.join(sorted(set(names) - set(widths)))}")
    return sum(widths.values()) * 1e6


def power_floors(cells_text, read_edge):
    """Lines that give each block's pair charge, aim and floor. The bitline's capacitance is measured, as
    the read's precharge charge over the read's split on column 15."""
    columns, rows = 16, 16
    gate = GATE_FF_PER_UM * 1e-15
    wordline = 2 * columns * gate_width(cells_text, "rhbd10t", ["XN5"]) * gate + 16e-15
    predecode = 2 * (16e-15 + 4 * gate_width(cells_text, "decoder_nor2", ["XPA", "XNA"]) * gate)
    precharge_gate = gate_width(cells_text, "precharge", ["XP1", "XP2", "XP3"]) * gate
    sense_gate = gate_width(cells_text, "senseamp", ["XNT", "XPR", "XPRB", "XPD", "XPDB"]) * gate
    write_gate = gate_width(cells_text, "writedrv", ["XPA", "XNA", "XPB", "XNB"]) * gate
    header_gate = gate_width(cells_text, "rowsupply", ["XPNE", "XNNE"]) * gate
    control = (2 * (columns * precharge_gate + 19.2e-15) + columns * sense_gate + 19.2e-15
               + columns * write_gate + rows * header_gate + 19.2e-15)
    pull_down = columns * gate_width(cells_text, "writedrv", ["XND"]) * gate
    flip = columns * gate_width(cells_text, "rhbd10t", ["XP1", "XP2", "XP3", "XP4", "XN1", "XN2", "XN3", "XN4"]) / 2 * gate
    # The sequencer's four outputs into their buffers, and four count edges into two flop clocks.
    sequencer = 2 * 4 * 8e-15 + 4 * 2 * 2e-15
    typed = {"rail": 0.0, "drivers": pull_down, "senseamps": columns * SENSE_LOAD_FF * 1e-15, "control": control,
             "decoder": 2 * (wordline + predecode), "rest": flip, "sequencer": sequencer}
    lines = ["", "* AIMS AND FLOORS",
             f"meas tran bl_low min v(xdut.bl15) from={read_edge:g}n to={read_edge + 5:g}n",
             f"meas tran blb_low min v(xdut.blb15) from={read_edge:g}n to={read_edge + 5:g}n",
             "let read_split = supply - min(bl_low, blb_low)",
             f"let bitline_pc_per_v = read_precharge_pc/({columns}*read_split)",
             f"let floor_precharge_pc = {columns}*bitline_pc_per_v*(supply + {SPLIT_NEEDED})",
             "let floor_replica_pc = bitline_pc_per_v*supply",
             "let pair_sequencer_pc = sequencer_uw*1e-6*40e-9/supply*1e12"]
    for name, farads in typed.items():
        lines.append(f"let floor_{name}_pc = {farads * 1e12:.4g}*supply")
    for name, aim in POWER_AIMS.items():
        lines.append(f"let aim_{name}_pc = {aim:g}")
        if name != "sequencer":
            lines.append(f"let pair_{name}_pc = write_{name}_pc + read_{name}_pc")
    return lines


POWER_GROUPS = {"rowsupply": "rail", "decoder": "decoder", "precharge": "precharge", "writedrv": "drivers",
                "senseamp": "senseamps", "replica_stop": "replica"}


def supply_groups(cells_text, kit_text):
    """The macro's PMOS devices on VDD, sorted into the power bench's blocks."""
    library = subcircuits(cells_text + "\n" + kit_text)
    models = {words[0]: [word for word in words if "=" not in word][-1] for words in library["baolatch"][1]}
    groups = {name: [] for name in ("rail", "drivers", "precharge", "senseamps", "control", "decoder", "replica")}
    for path in supply_pmos(library, "baolatch"):
        instance = path.split(".")[0]
        model = models[instance]
        if model in ("rhbd10t", "bitcol", "replica_column"):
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
        # The dummy bitline's precharge is the replica's, so the precharge line holds the real bitlines alone.
        if instance == "xrpre":
            group = "replica"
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


# The struck cell's 15 neighbours on the rail; the first is the one whose state is judged.
NEIGHBOURS = [f"xl{column}" for column in range(1, 16)]


def stored_row(index, stored):
    """Initial conditions of strike row INDEX: its rail and bitlines at VDD, and the struck cell and its
    neighbours holding STORED."""
    high, low = ("{vdd}", "0") if stored else ("0", "{vdd}")
    lines = [f".ic v(x{index}.vddc)={{vdd}} v(x{index}.bl)={{vdd}} v(x{index}.blb)={{vdd}}"]
    for cell in ["xcell"] + NEIGHBOURS:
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
    lines += [f"{name.upper()} VDD VDD WL VDDC VDD VSS rhbd10t" for name in NEIGHBOURS]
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
        lines += stored_row(index, stored)
    saves = " ".join(f"v(x{index}.xcell.i{node}) v(x{index}.{NEIGHBOURS[0]}.i1)" if node == 1 else f"v(x{index}.xcell.i{node})"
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
                  f"let neighbour = abs(v(x{index}.{NEIGHBOURS[0]}.i1) - {stored}*supply) gt 0.1*supply",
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


def rowwrite_deck(cell_text=None):
    if cell_text is None:
        cell_text = (Path(__file__).resolve().parent.parent / "cells" / "rhbd10t.spice").read_text()

    # The other 15 rows of a column load its bitlines through their access devices, sized from the cell.
    access = {}
    for line in subckt_body(cell_text, "rhbd10t")[1]:
        nodes, parameters = instance_words(line)
        if len(nodes) == 5 and nodes[1].upper() == "WL" and nodes[0].upper() in ("BL", "BLB"):
            if set(parameters) != {"w", "l", "ad", "as", "pd", "ps"}:
                raise DeckError(f"rhbd10t: {line.split()[0]} needs exactly w, l, ad, as, pd and ps for its bitline load")
            access[nodes[0].upper()] = (line.split()[0].upper(), nodes[4], parameters)
    if set(access) != {"BL", "BLB"}:
        raise DeckError("rhbd10t has no access device from WL to BL and to BLB")
    unselected = []
    for bitline, note in (("BLB", ", storage side at VSS"), ("BL", "")):
        name, model, parameters = access[bitline]
        sizes = {key: 15 * si_value(parameters[key]) for key in ("w", "ad", "as", "pd", "ps")}
        unselected.append(f"{name} {bitline} VSS VSS VSS {model} w={sizes['w'] * 1e6:.4g}u l={parameters['l']} "
                          f"ad={sizes['ad'] * 1e12:.4g}p as={sizes['as'] * 1e12:.4g}p "
                          f"pd={sizes['pd'] * 1e6:.4g}u ps={sizes['ps'] * 1e6:.4g}u ; 15 x {name[1:]}{note}")

    lines = ["write of a whole row on its rail, every bit flipping, both data values",
             "* Written by benches/make_decks.py; edit that script, not this deck.", "",
             "* Each block's supply has its own source, so the bench can split the write charge by path.",
             "VDD VDD 0 {vdd}", "VROW VROW 0 {vdd}", "VWD VWD 0 {vdd}", "VPC VPC 0 {vdd}", "VDRV VDRV 0 {vdd}", "",
             "* CONTROLS",
             "* Writes start at 2 ns and 16 ns. PRE_B and WEN rise at the phase 0 edge, WL about 0.4 ns later",
             "* as from the decoder, and WL stays high for phases 0 to 2. The 4 ns of precharge between the",
             "* writes restore the bitlines; the macro has 10 ns there.",
             "VPRE PRE_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)",
             "VWEN WEN_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)",
             "VWL WL_SRC 0 pwl(0 0 2.4n 0 2.45n {vdd} 9.9n {vdd} 9.95n 0 16.4n 0 16.45n {vdd} 23.9n {vdd} 23.95n 0)",
             "VD D_SRC 0 pwl(0 0 14n 0 14.05n {vdd})",
             "XBPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_16", "XBWEN WEN WEN_SRC VDRV 0 sg13g2_buf_8",
             "XBWL WL WL_SRC VDRV 0 sg13g2_buf_8", "XBD D D_SRC VDRV 0 sg13g2_buf_4",
             "XCPRE PRE_B 0 cparasitic c=19.2f", "XCWEN WEN 0 cparasitic c=19.2f", "XCWL WL 0 cparasitic c=17f", "",
             "* ROW SUPPLY", "XRS WL WEN VDDC VROW 0 rowsupply", "", "* COLUMNS"]
    for column in range(16):
        lines += [f"XC{column} BL{column} BLB{column} WL VDDC VDD 0 rhbd10t",
                  f"XPRE{column} BL{column} BLB{column} PRE_B VPC precharge",
                  f"XWD{column} BL{column} BLB{column} D WEN VWD 0 writedrv",
                  f"XL{column} BL{column} BLB{column} 0 unselected"]
    lines += ["", "* UNSELECTED CELLS OF A COLUMN", ".subckt unselected BL BLB VSS"] + unselected + [
              "XCBL BL VSS cparasitic c=19f ; extracted wiring of the drawn column",
              "XCBLB BLB VSS cparasitic c=21f", ".ends unselected", "", "* EVERY CELL STARTS AT 1"]
    lines += [f".ic v(xc{column}.i1)={{vdd}} v(xc{column}.i2)=0 v(xc{column}.i3)={{vdd}} v(xc{column}.i4)=0"
              for column in range(16)]
    nodes = " ".join(f"v(xc{column}.i{node})" for column in range(16) for node in (1, 2, 3, 4))
    lines += ["", TIGHT_GEAR, ".control",
              f"save v(VDD) v(WL) v(VDDC) i(VDD) i(VROW) i(VWD) i(VPC) i(VDRV) {nodes}",
              "tran 5p 26.5n 0 50p", "let supply = v(VDD)[0]",
              "meas tran wl_0 when v(WL)=0.5*supply rise=1",
              "meas tran wl_1 when v(WL)=0.5*supply rise=2", "",
              "* WRITE TIME PER CELL",
              "* A write is done from the last time a node was outside its new band, 10% of VDD from the rail.",
              "* One still outside when WL has fallen counts as 10 ns.",
              "let write_worst = 0", "let slow_writes = 0"]
    for column in range(16):
        cell = f"xc{column}"
        for stored, begin, end in ((0, "wl_0", 12e-9), (1, "wl_1", 26e-9)):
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
              "meas tran q_restore integ i(VPC) from=12n to=16n",
              "let rail_pc = -q_rail*1e12", "let cells_pc = -q_cells*1e12",
              "let drivers_pc = -q_drivers*1e12", "let restore_pc = -q_restore*1e12",
              "print write_ns slow_writes rail_pc cells_pc drivers_pc restore_pc", ".endc", ".end"]
    return lines


# DECODER SELECTION
DECODE_PERIOD = 5.0  # ns an address


def decode_deck():
    """Every address in turn with a WLEN pulse; each wordline is checked high on its own address and low
    on every other."""
    final = 16 * DECODE_PERIOD + 1
    lines = ["row decoder selection, every address in turn, each wordline on its row load",
             "* Written by benches/make_decks.py; edit that script, not this deck.", "",
             ".include cells/baolatch.spice", "",
             "VDD VDD 0 {vdd}", "VDRV VDRV 0 {vdd}", "",
             "* INPUTS",
             "* Each address is set 1 ns before its WLEN pulse, which lasts 2.5 ns as phase 0 of a read does."]
    for bit in range(4):
        changes = [(0.0, 0)] + [(row * DECODE_PERIOD, (row >> bit) & 1) for row in range(1, 16)]
        lines.append(f"VA{bit} A{bit}_SRC 0 {pwl(changes, final)}")
    enable = [(0.0, 0)]
    for row in range(16):
        enable += [(row * DECODE_PERIOD + 1, 1), (row * DECODE_PERIOD + 3.5, 0)]
    lines.append(f"VWLEN WLEN_SRC 0 {pwl(enable, final)}")
    lines += [f"XIA{bit} A{bit} A{bit}_SRC VDRV 0 sg13g2_buf_2" for bit in range(4)]
    lines += ["XIWLEN WLEN WLEN_SRC VDRV 0 sg13g2_buf_2", "XDWLEN WLEN_ROW WLEN VDRV 0 sg13g2_buf_4", "",
              "* DECODER AND ROW LOADS",
              "* No replica here, so STOP stays low and the wordlines last as long as WLEN.",
              "XDEC A0 A1 A2 A3 WLEN_ROW 0 0 RWL " + " ".join(f"WL{row}" for row in range(16)) + " VDD 0 decoder"]
    lines += [f"XRL{row} WL{row} VDD 0 row_load" for row in range(16)]
    lines += ["", ".option method=gear", ".control",
              "save v(VDD) " + " ".join(f"v(WL{row})" for row in range(16)),
              f"tran 10p {final:g}n 0 50p", "let supply = v(VDD)[0]", "let wrong = 0",
              "* A wordline is wrong when it misses 90% of VDD on its own address or passes 10% on another."]
    for row in range(16):
        start, stop = row * DECODE_PERIOD + 0.5, (row + 1) * DECODE_PERIOD
        for line in range(16):
            lines.append(f"meas tran top_{row}_{line} max v(WL{line}) from={start:g}n to={stop:g}n")
            test = f"top_{row}_{line} lt 0.9*supply" if line == row else f"top_{row}_{line} gt 0.1*supply"
            lines.append(f"let wrong = wrong + ({test})")
    lines += ["let wrong_wordlines = wrong", "print wrong_wordlines", ".endc", ".end"]
    return lines


# REPLICA UNDER MISMATCH
# One read of row 15 in two drawn columns, column 15 storing 1 and column 14 storing 0, so that both read
# paths of the cell meet the replica's own draw. The deck starts precharged. SAE rises 2.0 ns after WLEN:
# 1.8 ns at the late end of the CLK50 window, and 0.2 ns because the sequencer's SAE leaves a count flop
# through two gates while WLEN leaves CLK50 through one (0.31 and 0.56 ns at tt in the model bench).
REPLICA_READ = ["XDPRE", "XDSAE", "XDWEN", "XDWLEN", "XCPRE", "XCSAE", "XCWEN", "XDEC", "XRS15",
                "XCOL15", "XPRE15", "XWD15", "XSA15", "XRCOL", "XRPRE", "XRSTOP"]
REPLICA_WLEN = 0.6  # ns
REPLICA_SAE = REPLICA_WLEN + 2.0


def replica_mismatch_deck(top_text, cells_text):
    _, body = subckt_body(top_text, "baolatch")
    found = {line.split()[0].upper(): line for line in body}
    missing = [name for name in REPLICA_READ + ["XPRE14", "XWD14", "XSA14"] if name not in found]
    if missing:
        raise DeckError(f"cells/baolatch.spice has no {', '.join(missing)}")
    idle = {f"VDDC{row}" for row in range(15)}
    column = [found[name] for name in REPLICA_READ]
    for index, line in enumerate(column):
        if line.split()[0].upper() == "XCOL15":
            column[index] = " ".join("VDD" if word.upper() in idle else word for word in line.split())
            column.append(column[index].replace("XCOL15 BL15 BLB15", "XCOL14 BL14 BLB14"))
    column += [found[name] for name in ("XPRE14", "XWD14", "XSA14")]
    lines = ["split at SAE of the replica-timed read under mismatch, row 15 of two drawn columns",
             "* Written by benches/make_decks.py; edit that script, not this deck.", "",
             ".include cells/baolatch.spice", "",
             "VDD VDD 0 {vdd}", "VDRV VDRV 0 {vdd}", "",
             "* READ PATH",
             "* Rows 0 to 14 never rise here, so their rails are VDD.",
             ".subckt replica_read PRE_B WLEN SAE WEN A0 A1 A2 A3 D14 D15 Q14 Q15 VDD VSS"] + column + [
             "* The other 14 cells of row 15, and the other 14 columns' control inputs",
             "XROW15 WL15 VDDC15 VSS row_load"]
    lines += [f"XCG{index} PRE_COL SAE_COL WEN_COL VDD VSS column_gates" for index in range(14)]
    lines += [".ends replica_read", ""] + column_gates(cells_text) + [""]
    final = REPLICA_SAE + 0.6
    lines += ["* CONTROLS",
              f"VPRE PRE_SRC 0 pwl(0 0 {REPLICA_WLEN - 0.1:g}n 0 {REPLICA_WLEN - 0.1 + EDGE:g}n {{vdd}})",
              f"VWLEN WLEN_SRC 0 pwl(0 0 {REPLICA_WLEN:g}n 0 {REPLICA_WLEN + EDGE:g}n {{vdd}})",
              f"VSAE SAE_SRC 0 pwl(0 0 {REPLICA_SAE:g}n 0 {REPLICA_SAE + EDGE:g}n {{vdd}})",
              "VLOW LOW 0 0", "VHIGH HIGH 0 {vdd}",
              "XIPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_2", "XIWLEN WLEN WLEN_SRC VDRV 0 sg13g2_buf_2",
              "XISAE SAE SAE_SRC VDRV 0 sg13g2_buf_2", "XIWEN WEN LOW VDRV 0 sg13g2_buf_2"]
    lines += [f"XIA{bit} A{bit} HIGH VDRV 0 sg13g2_buf_2" for bit in range(4)]
    lines += ["XID14 D14 LOW VDRV 0 sg13g2_buf_2", "XID15 D15 LOW VDRV 0 sg13g2_buf_2", "",
              "XDUT PRE_B WLEN SAE WEN A0 A1 A2 A3 D14 D15 Q14 Q15 VDD 0 replica_read",
              "XCQ14 Q14 0 cparasitic c=8f", "XCQ15 Q15 0 cparasitic c=8f", "",
              "* STARTING STATE"]
    for column_index, stored in ((15, 1), (14, 0)):
        for row in range(16):
            value = stored if row == 15 else 1 - stored
            high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
            cell = f"xdut.xcol{column_index}.xc{row}_"
            lines.append(f".ic v({cell}i1)={high} v({cell}i3)={high} v({cell}i2)={low} v({cell}i4)={low}")
        lines.append(f".ic v(xdut.bl{column_index})={{vdd}} v(xdut.blb{column_index})={{vdd}}")
    lines += [".ic v(xdut.dbl)={vdd}", "", KLU_GEAR, ".control",
              "save v(VDD) v(xdut.sae_col) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wl15)",
              f"tran 10p {final:g}n 0 20p", "let supply = v(VDD)[0]",
              "meas tran sae when v(xdut.sae_col)=0.5*supply rise=1",
              "meas tran wl_high max v(xdut.wl15)",
              "meas tran bl15 find v(xdut.bl15) at=$&sae", "meas tran blb15 find v(xdut.blb15) at=$&sae",
              "meas tran bl14 find v(xdut.bl14) at=$&sae", "meas tran blb14 find v(xdut.blb14) at=$&sae",
              "* A read that goes the wrong way gives a negative split.",
              "let split_1 = (blb15 - bl15)*1e3", "let split_0 = (bl14 - blb14)*1e3",
              "let split_mv = min(split_1, split_0)", "let split_max_mv = max(split_1, split_0)",
              "print split_mv split_max_mv split_1 split_0", ".endc", ".end"]
    return lines


def write_deck(path, lines, cells_text):
    text = "\n".join(lines) + "\n"
    multiplied = multiplied_instances(text, cells_text)
    if multiplied:
        raise DeckError(f"{path.name} puts m on a subcircuit of ours: {multiplied[0]}")
    path.write_text(text)


def main(folder):
    folder = Path(folder)
    root = Path(__file__).resolve().parent.parent
    cells = "\n".join(path.read_text() for path in sorted((root / "cells").glob("*.spice")))
    top = (root / "cells" / "baolatch.spice").read_text()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    cell = (root / "cells" / "rhbd10t.spice").read_text()
    decks = {"macro.sp": function_deck(),
             "access.sp": access_deck(top, cells),
             "replicamc.sp": replica_mismatch_deck(top, cells),
             "deselect.sp": deselect_deck(top, cells),
             "power.sp": power_deck(cells, kit),
             "standby.sp": standby_deck(),
             "upset.sp": upset_deck(),
             "upsetmc.sp": upset_deck(judged_only=True),
             "rowwrite.sp": rowwrite_deck(),
             "rsnm.sp": rsnm_deck(cell),
             "decode.sp": decode_deck()}
    for name, lines in decks.items():
        write_deck(folder / name, lines, cells)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
