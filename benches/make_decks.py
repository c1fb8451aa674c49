#!/usr/bin/env python3
"""Writes the whole-macro benches (macro.sp, access.sp, power.sp, standby.sp) from their access lists,
and the read noise margin bench (rsnm.sp) from the cell's netlist."""
import sys
from pathlib import Path

CYCLE = 20.0     # ns, one CLK50 period
EDGE = 0.05      # ns, input edges
SETUP = 8.0      # ns before the CLK50 edge at which inputs change
HOLD_END = 10.5  # ns after the CLK50 edge, just past the end of phase 3
SAMPLE = 15.0    # ns after the CLK50 edge at which Q is read
RESET_END = 25.0 # ns, RST_N rises inside the first CLK50 cycle
FIRST = 60.0     # ns, first access edge; the edge at 40 ns is the idle cycle
INPUTS = ["CE", "WE", "A0", "A1", "A2", "A3"] + [f"D{i}" for i in range(16)]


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


def stimulus(accesses, clocks_stop=None, setup=SETUP, digital_clocks=False):
    final = FIRST + CYCLE * len(accesses) + CYCLE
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
            + " ".join(f"Q{i}" for i in range(16)) + " VDD 0")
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
            "VDD VDD 0 {vdd}", "VDRV VDRV 0 {vdd}", ""]


def function_deck():
    accesses = march()
    lines = header("march test of the whole macro, checkerboard and inverse on every row", cosim=True)
    # The clocks feed only the RTL sequencer here, so they are digital and cost the analog part no
    # time steps. Inputs change just after the hold window, where precharge already sets the step.
    stim, final = stimulus(accesses, setup=CYCLE - HOLD_END, digital_clocks=True)
    lines += stim + [""] + macro_instance() + [""]
    lines += [".option method=gear", ".control",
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


def access_deck():
    lines = header("read access, bitline split and write time on the critical cell, row 15 of column 15")
    stim, final = stimulus(alternating())
    lines += stim + [""] + macro_instance() + [""]
    cell = "xdut.xcol15.xc15"
    lines += [".option method=gear", ".control",
              f"save v(VDD) v(CLK50) v(Q15) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) "
              f"v({cell}.i1) v({cell}.i2) v({cell}.i3) v({cell}.i4)",
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]"]
    # Reads 3 and 5 follow writes of the other value, so Q must move at both.
    for index, edge in ((3, "fall"), (5, "rise")):
        start = FIRST + index * CYCLE - 1
        lines.append(f"meas tran clk_{index} when v(CLK50)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran q_{index} when v(Q15)=0.5*supply {edge}=1 td={start:g}n")
        lines.append(f"meas tran sae_{index} when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran bl_{index} find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
        lines.append(f"meas tran blb_{index} find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td={start:g}n")
    # Write 2 stores 0 (I1, I3 fall), write 4 stores 1 (I1, I3 rise).
    for index, first, second in ((2, "fall", "rise"), (4, "rise", "fall")):
        start = FIRST + index * CYCLE - 1
        low, high = ("0.1*supply", "0.9*supply") if first == "fall" else ("0.9*supply", "0.1*supply")
        lines.append(f"meas tran wl_{index} when v(xdut.wl15)=0.5*supply rise=1 td={start:g}n")
        for node, edge, level in (("i1", first, low), ("i3", first, low), ("i2", second, high), ("i4", second, high)):
            lines.append(f"meas tran {node}_{index} when v({cell}.{node})={level} {edge}=1 td={start:g}n")
        lines.append(f"let flip_{index} = max(max(i1_{index}, i3_{index}), max(i2_{index}, i4_{index})) - wl_{index}")
    lines += ["let read_ns = max(q_3 - clk_3, q_5 - clk_5)*1e9",
              "let split_mv = min(abs(bl_3 - blb_3), abs(bl_5 - blb_5))*1e3",
              "let write_ns = max(flip_2, flip_4)*1e9",
              "print read_ns split_mv write_ns", ".endc", ".end"]
    return lines


def power_deck():
    lines = header("active power, alternating write and read on row 15 with every bit flipping")
    stim, final = stimulus(alternating())
    lines += stim + [""] + macro_instance() + [""]
    start, stop = FIRST + 2 * CYCLE, FIRST + 6 * CYCLE
    lines += [".option method=gear", ".control", "save v(VDD) i(VDD) i(v.xdut.vprobe_seq)",
              f"tran 20p {final:g}n 0 50p", "let supply = v(VDD)[0]",
              "* Two writes and two reads, after the first write and read have set every node.",
              f"meas tran supply_current avg i(VDD) from={start:g}n to={stop:g}n",
              f"meas tran sequencer_current avg i(v.xdut.vprobe_seq) from={start:g}n to={stop:g}n",
              "let active_uw = -supply_current*supply*1e6",
              "let sequencer_uw = sequencer_current*supply*1e6",
              "print active_uw sequencer_uw", ".endc", ".end"]
    return lines


def standby_deck():
    lines = header("standby leakage per bit, clocks stopped after reset and one idle cycle")
    stim, final = stimulus([], clocks_stop=50.0)
    lines += stim + [""] + macro_instance() + [""]
    lines += ["* LONE CELLS, ONE IN EACH STATE",
              "XWLOFF WL_OFF LOW VDRV 0 sg13g2_buf_1", "VLOW LOW 0 0"]
    for state in (0, 1):
        lines += [f"VCELL{state} VCELL{state} 0 {{vdd}}",
                  f"XCELL{state} BL{state} BLB{state} WL_OFF VCELL{state} 0 rhbd10t",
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
    lines = [f".subckt rhbd10t_noise_{stored} BL BLB WL VDD VSS NOISE"]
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
              "XONE VDD VDD VDD VDD 0 NOISE rhbd10t_noise_1",
              "XZERO VDD VDD VDD VDD 0 NOISE rhbd10t_noise_0",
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


def main(folder):
    folder = Path(folder)
    (folder / "macro.sp").write_text("\n".join(function_deck()) + "\n")
    (folder / "access.sp").write_text("\n".join(access_deck()) + "\n")
    (folder / "power.sp").write_text("\n".join(power_deck()) + "\n")
    (folder / "standby.sp").write_text("\n".join(standby_deck()) + "\n")
    cell = (Path(__file__).resolve().parent.parent / "cells" / "rhbd10t.spice").read_text()
    (folder / "rsnm.sp").write_text("\n".join(rsnm_deck(cell)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
