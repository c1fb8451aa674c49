#!/usr/bin/env python3
"""Writes the whole-macro benches (macro.sp, access.sp, power.sp, standby.sp) from their access lists."""
import sys
from pathlib import Path

CYCLE = 20.0     # ns, one CLK50 period
EDGE = 0.05      # ns, input edges
SETUP = 8.0      # ns before the CLK50 edge at which inputs change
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


def stimulus(accesses, clocks_stop=None):
    final = FIRST + CYCLE * len(accesses) + CYCLE
    waves = {name: [(0.0, 0)] for name in INPUTS}
    data = [0] * 16
    for index, (kind, row, word) in enumerate(accesses):
        change = FIRST + index * CYCLE - SETUP
        if kind == "w":
            data = word
        levels = {"CE": 1, "WE": int(kind == "w")}
        levels.update({f"A{bit}": (row >> bit) & 1 for bit in range(4)})
        levels.update({f"D{bit}": data[bit] for bit in range(16)})
        for name in INPUTS:
            waves[name].append((change, levels[name]))
    end = FIRST + len(accesses) * CYCLE - SETUP
    waves["CE"].append((end, 0))
    lines = ["* CLOCKS AND RESET"]
    stop = clocks_stop if clocks_stop is not None else final + 1
    lines.append(f"VCLK400 CLK400_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 1.2n 2.5n {int(stop / 2.5)})")
    lines.append(f"VCLK50 CLK50_SRC 0 pulse(0 {{vdd}} 0 {EDGE}n {EDGE}n 9.95n 20n {int(stop / 20)})")
    lines.append(f"VRST RST_SRC 0 pwl(0 0 {RESET_END}n 0 {RESET_END + EDGE}n {{vdd}})")
    lines.append("")
    lines.append("* INPUTS")
    for name in INPUTS:
        lines.append(f"V{name} {name}_SRC 0 {pwl(waves[name], final)}")
    lines.append("")
    lines.append("* INPUT DRIVERS")
    for name in ["CLK400", "CLK50", "RST"] + INPUTS:
        pin = "RST_N" if name == "RST" else name
        lines.append(f"XI{name} {pin} {name}_SRC VDD 0 sg13g2_buf_2")
    return lines, final


def macro_instance():
    pins = ("CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
            + " ".join(f"Q{i}" for i in range(16)) + " VDD 0")
    lines = ["* MACRO AND OUTPUT LOADS", f"XDUT {pins} baolatch"]
    for bit in range(16):
        lines.append(f"XLQ{bit} QL{bit} Q{bit} VDD 0 sg13g2_inv_1")
        lines.append(f"XCQ{bit} Q{bit} 0 cparasitic c=8f")
    return lines


def header(title):
    return [title, f"* Written by benches/make_decks.py; edit that script, not this deck.", "",
            ".include build/sequencer/sequencer.spice", ".include cells/baolatch.spice", "",
            "VDD VDD 0 {vdd}", ""]


def function_deck():
    accesses = march()
    lines = header("march test of the whole macro, checkerboard and inverse on every row")
    stim, final = stimulus(accesses)
    lines += stim + [""] + macro_instance() + [""]
    lines += [".option method=gear", ".control",
              "save v(VDD) " + " ".join(f"v(Q{i})" for i in range(16)),
              f"tran 20p {final:g}n 0 50p", "rusage time", "let supply = v(VDD)[0]", "let errors = 0"]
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


def main(folder):
    folder = Path(folder)
    (folder / "macro.sp").write_text("\n".join(function_deck()) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
