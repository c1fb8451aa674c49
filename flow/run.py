#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice  # noqa: E402

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Both ends of the CLK50 lag that the sequencer accepts, in ns.
LAGS = (0.0, 0.8)
DRC_LINE = re.compile(r"\s*(violation type:|srcs:|bbox\s*=|congestion information:)")
BUILD_INPUTS = ("rtl/sequencer.sv", "flow/config.mk", "flow/sequencer.sdc", "flow/preserve.tcl",
                "flow/pdn.tcl", "flow/tracks.tcl", "flow/fastroute.tcl")
RESULTS = Path("work") / "results" / "ihp-sg13g2" / "sequencer" / "base"
# TritonCTS names the buffers, dummy loads and delay buffers that it adds.
CLOCK_TREE_CELL = re.compile(r"(clkbuf|clkload|delaybuf)_?\d")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, cwd, env=None):
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    print(f"{Path(command[0]).name}: {time.monotonic() - started:.0f} s, log {log}",
          file=sys.stderr)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with "
                        f"{result.returncode}, see {log}\n{tail}")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def single_count(text, pattern, where):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowError(f"expected one match of '{pattern}' in {where}, found {len(found)}")
    return int(found[0])


# FLOW
def run_flow(out):
    flow_home = environment("FLOW_HOME")
    work = out / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=1",
        f"OPENROAD_EXE={tool('openroad')}",
        f"YOSYS_EXE={tool('yosys')}",
        "finish",
    ]
    # make runs in the run folder, because the final report deletes a file from its own folder.
    stamp = out / "inputs.txt"
    stamp.unlink(missing_ok=True)
    run(command, out / "orfs.log", cwd=out, env=env)
    stamp.write_text(input_digest())
    return work


def input_digest():
    lines = []
    for name in BUILD_INPUTS:
        path = ROOT / name
        if not path.is_file():
            raise FlowError(f"missing flow input {name}")
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {name}")
    return "\n".join(lines) + "\n"


def finished_run(out):
    """The work folder of a finished run whose inputs are those in the tree now."""
    stamp = out / "inputs.txt"
    if not stamp.is_file():
        raise FlowError(f"no finished flow run in {out}; make builds it")
    if stamp.read_text() != input_digest():
        raise FlowError(f"the flow run in {out} was built from other inputs than {', '.join(BUILD_INPUTS)}; "
                        "make builds it again")
    work = out / "work"
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        if not (out / RESULTS / name).is_file():
            raise FlowError(f"the flow run in {out} has no {name}")
    return work


def violations(work, check):
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    counts = {}

    drc_path = reports / "5_route_drc.rpt"
    lines = [line for line in read_file(drc_path).splitlines() if line.strip()]
    for line in lines:
        if not DRC_LINE.match(line):
            raise FlowError(f"unparsed line in {drc_path}: {line!r}")
    counts["routing DRC"] = sum(1 for line in lines if "violation type:" in line)
    route_log = read_file(logs / "5_2_route.log")
    if "Design has unrouted nets" in route_log:
        raise FlowError("detailed routing left unrouted nets")
    router = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not router:
        raise FlowError("no violation count in the detailed routing log")
    if int(router[-1]) != counts["routing DRC"]:
        raise FlowError(f"the router counted {router[-1]} violations and {drc_path.name} "
                        f"lists {counts['routing DRC']}")

    antenna = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", route_log)
    if not antenna:
        raise FlowError("no antenna check in the detailed routing log")
    counts["antenna nets"] = int(antenna[-1])

    counts["KLayout DRC"] = layout_drc(work, check)

    finish = read_file(reports / "6_finish.rpt")
    for label, pattern in (("max slew", r"max slew violation count (\d+)"),
                           ("max capacitance", r"max cap violation count (\d+)"),
                           ("max fanout", r"max fanout violation count (\d+)")):
        counts[label] = single_count(finish, pattern, "6_finish.rpt")
    return counts


def layout_drc(work, check):
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    deck = environment("FLOW_HOME") / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    log = check / "klayout_drc.log"
    # The kit's density rules apply to a whole chip, so they are turned off for the block.
    run([tool("klayout"), "-b", "-r", str(deck),
         "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={check / 'klayout_drc.lyrdb'}",
         "-rd", "densityRules=false", "-rd", "threads=1"], log, cwd=check)

    rules = 0
    markers = 0
    total = None
    finished = False
    for line in read_file(log).splitlines():
        if line == "DRC: batch mode":
            continue
        if line.startswith("Runtime in seconds:"):
            finished = True
            continue
        match = re.fullmatch(r"Number of DRC errors: (\d+)", line)
        if match is not None:
            total = int(match.group(1))
            continue
        match = re.fullmatch(r"[\w.]+: (\d+)", line)
        if match is None:
            raise FlowError(f"unparsed line in {log.name}: {line!r}")
        rules += 1
        markers += int(match.group(1))
    if not finished or rules == 0 or total is None:
        raise FlowError(f"KLayout DRC did not finish, see {log}")
    if total != markers:
        raise FlowError(f"KLayout DRC counted {total} errors and its rules {markers}")
    read_file(check / "klayout_drc.lyrdb")
    return markers


# TIMING
def timing(work, out, corner):
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    liberty = environment("FLOW_HOME") / "platforms" / "ihp-sg13g2" / "lib" / CORNER_LIBERTY[corner]
    env = dict(os.environ,
               FLOW_CORNER=corner,
               FLOW_RESULTS=str(results),
               FLOW_OUT=str(out),
               FLOW_LIBERTY=str(liberty),
               FLOW_SDC=str(ROOT / "flow" / "sequencer.sdc"))
    command = [tool("openroad"), "-exit", "-no_init", "-threads", "1",
               str(ROOT / "flow" / "timing.tcl")]
    run(command, out / f"timing_{corner}.log", cwd=out, env=env)

    values = {}
    for line in read_file(out / f"timing_{corner}.txt").splitlines():
        key, _, rest = line.partition(" ")
        values[key] = rest
    wanted = ("setup_slack", "hold_slack", "gate_setup_slack", "gate_hold_slack",
              "output_budget_slack", "unconstrained")
    if set(values) != set(wanted):
        raise FlowError(f"timing_{corner}.txt holds {sorted(values)}")
    unconstrained = values.pop("unconstrained").split()
    if int(unconstrained[0]) != 0:
        raise FlowError(f"unconstrained endpoints at {corner}: {' '.join(unconstrained[1:])}")
    try:
        return {key: float(value) for key, value in values.items()}
    except ValueError as error:
        raise FlowError(f"unparsed slack in timing_{corner}.txt: {error}") from None


# STRUCTURE
def structure(work):
    """Hand-placed cells kept, buffers added, and cells from the count to SAE and WLEN."""
    netlist = work / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.v"
    try:
        _, _, instances, _ = verilog_to_spice.parse(read_file(netlist))
    except verilog_to_spice.NetlistError as error:
        raise FlowError(f"{netlist.name}: {error}") from None
    cells = {instance: cell for cell, instance, _ in instances}

    rtl = read_file(ROOT / "rtl" / "sequencer.sv")
    hand = dict((name, cell) for cell, name in re.findall(r"\b(sg13g2_\w+)\s+(\w+)\s*\(", rtl))
    if not hand:
        raise FlowError("no hand-placed kit cell in rtl/sequencer.sv")
    for name, cell in hand.items():
        if cells.get(name) != cell:
            raise FlowError(f"hand-placed {name} ({cell}) is {cells.get(name, 'gone')} in {netlist.name}")

    added = [name for name, cell in cells.items()
             if name not in hand and re.match(r"sg13g2_(buf|dlygate)", cell)]
    figures = {
        "clock_buffers": sum(1 for name in added if CLOCK_TREE_CELL.match(name)),
        "added_buffers": len(added),
    }

    # Cells on the shortest path from a count register to each of SAE and WLEN.
    kit = environment("PDK_ROOT") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    directions = verilog_to_spice.read_pin_directions(kit / "sg13g2_stdcell.v")
    driver = {}
    inputs = {}
    for cell, instance, connections in instances:
        pins = directions.get(cell, {})
        inputs[instance] = [net for pin, net in connections.items() if pins.get(pin) == "input"]
        for pin, net in connections.items():
            if pins.get(pin) == "output":
                driver[net] = instance
    count_nets = {net for net in driver if re.fullmatch(r"count\[\d\]", net)}
    if not count_nets:
        raise FlowError(f"no count register in {netlist.name}")

    def cells_from_count(port):
        level, nets, visited = 0, {port}, set()
        while nets:
            if nets & count_nets:
                return level
            level += 1
            names = {driver[net] for net in nets if net in driver} - visited
            visited |= names
            nets = {net for name in names if not cells[name].startswith("sg13g2_df") for net in inputs[name]}
        raise FlowError(f"{port} is not reached from the count in {netlist.name}")

    figures["count_to_output_cells"] = max(cells_from_count(port) for port in ("SAE", "WLEN"))
    return figures


# CLK50 WINDOW
def late_clk50(work, check):
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    kit = environment("PDK_ROOT") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    program = check / "late_clk50.vvp"
    # -T max takes the late delay of each (early::late) pair that OpenSTA writes.
    run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-T", "max", "-I", str(ROOT / "tests"),
         "-o", str(program), str(ROOT / "flow" / "late_clk50_tb.sv"),
         str(results / "6_final.v"), str(kit / "sg13g2_stdcell.v"), str(kit / "sg13g2_udp.v")],
        check / "late_clk50_compile.log", cwd=check)

    totals = {"errors": 0, "runts": 0, "deselect_edges": 0}
    for corner in CORNER_LIBERTY:
        for lag in LAGS:
            log = check / f"late_clk50_{corner}_{lag:g}ns.log"
            run([tool("vvp"), "-n", str(program), f"+sdf={check / f'sequencer_{corner}.sdf'}", f"+lag={lag:g}"],
                log, cwd=check)
            text = read_file(log)
            # Icarus applies no timing checks, and the flow's timing covers them.
            problems = [line for line in text.splitlines()
                        if re.search(r"SDF (WARNING|ERROR)", line)
                        and not line.endswith("TIMINGCHECK not supported.")]
            if problems:
                raise FlowError(f"SDF not fully annotated at {corner}: {problems[0]}")
            if "$finish called" not in text:
                raise FlowError(f"late_clk50_tb did not finish at {corner}, {lag:g} ns lag")
            if single_count(text, r"(?m)^checks = (\d+)$", log.name) == 0:
                raise FlowError(f"late_clk50_tb checked nothing at {corner}, {lag:g} ns lag")
            for key in totals:
                value = single_count(text, rf"(?m)^{key} = (\d+)$", log.name)
                print(f"CLK50 window at {corner}, {lag:g} ns lag: {key} {value}", file=sys.stderr)
                totals[key] += value
    return totals


def main():
    parser = argparse.ArgumentParser(
        description="Runs the sequencer through the OpenROAD flow and prints its figures.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow",
                        help="run folder (default build/flow)")
    parser.add_argument("--only", choices=("build", "check"),
                        help="build: run the flow alone; check: judge the finished run in the folder")
    parser.add_argument("--inputs", action="store_true", help="list the files the flow is built from")
    args = parser.parse_args()
    if args.inputs:
        print(" ".join(BUILD_INPUTS))
        return 0
    out = args.out.resolve()
    check = out / "check"

    try:
        if args.only != "check":
            out.mkdir(parents=True, exist_ok=True)
            run_flow(out)
        if args.only == "build":
            return 0

        work = finished_run(out)
        # The check writes into a folder of its own, emptied first, so a step that writes
        # nothing is caught and the run itself is left as it was built.
        shutil.rmtree(check, ignore_errors=True)
        check.mkdir()
        counts = violations(work, check)
        slack = {corner: timing(work, check, corner) for corner in CORNER_LIBERTY}
        built = structure(work)
        window = late_clk50(work, check)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for label, count in counts.items():
        print(f"{label}: {count}", file=sys.stderr)
    for corner, values in slack.items():
        print(f"{corner}: " + ", ".join(f"{key} {value:.4f} ns" for key, value in values.items()),
              file=sys.stderr)

    print(f"violations = {sum(counts.values())}")
    for corner, values in slack.items():
        judged = [value for key, value in values.items() if key != "output_budget_slack"]
        print(f"{corner}_slack_ns = {min(judged):.4f}")
    for corner, values in slack.items():
        print(f"gate_hold_{corner}_ns = {values['gate_hold_slack']:.4f}")
    for corner, values in slack.items():
        print(f"output_budget_{corner}_ns = {values['output_budget_slack']:.4f}")
    for key, value in built.items():
        print(f"{key} = {value}")
    print(f"runt_glitches = {window['runts']}")
    print(f"gate_level_errors = {window['errors']}")
    print(f"deselect_edges = {window['deselect_edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
