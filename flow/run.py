#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRC_LINE = re.compile(r"\s*(violation type:|srcs:|bbox\s*=|congestion information:)")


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
    run(command, out / "orfs.log", cwd=out, env=env)
    return work


def violations(work):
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

    counts["KLayout DRC"] = layout_drc(work)

    finish = read_file(reports / "6_finish.rpt")
    for label, pattern in (("max slew", r"max slew violation count (\d+)"),
                           ("max capacitance", r"max cap violation count (\d+)"),
                           ("max fanout", r"max fanout violation count (\d+)")):
        counts[label] = single_count(finish, pattern, "6_finish.rpt")
    return counts


def layout_drc(work):
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    deck = environment("FLOW_HOME") / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    log = work.parent / "klayout_drc.log"
    # The kit's density rules apply to a whole chip, so they are turned off for the block.
    run([tool("klayout"), "-b", "-r", str(deck),
         "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={work.parent / 'klayout_drc.lyrdb'}",
         "-rd", "densityRules=false", "-rd", "threads=1"], log, cwd=work.parent)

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
    read_file(work.parent / "klayout_drc.lyrdb")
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


# LATE CLK50
def late_clk50(work, out):
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    kit = environment("PDK_ROOT") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    program = out / "late_clk50.vvp"
    # -T max takes the late delay of each (early::late) pair that OpenSTA writes.
    run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-T", "max", "-I", str(ROOT / "tests"),
         "-o", str(program), str(ROOT / "flow" / "late_clk50_tb.sv"),
         str(results / "6_final.v"), str(kit / "sg13g2_stdcell.v"), str(kit / "sg13g2_udp.v")],
        out / "late_clk50_compile.log", cwd=out)

    totals = {"errors": 0, "runts": 0}
    for corner in CORNER_LIBERTY:
        log = out / f"late_clk50_{corner}.log"
        run([tool("vvp"), "-n", str(program), f"+sdf={out / f'sequencer_{corner}.sdf'}"],
            log, cwd=out)
        text = read_file(log)
        # Icarus applies no timing checks, and the flow's timing covers them.
        problems = [line for line in text.splitlines()
                    if re.search(r"SDF (WARNING|ERROR)", line)
                    and not line.endswith("TIMINGCHECK not supported.")]
        if problems:
            raise FlowError(f"SDF not fully annotated at {corner}: {problems[0]}")
        if "$finish called" not in text:
            raise FlowError(f"late_clk50_tb did not finish at {corner}")
        if single_count(text, r"(?m)^checks = (\d+)$", log.name) == 0:
            raise FlowError(f"late_clk50_tb checked nothing at {corner}")
        for key in totals:
            value = single_count(text, rf"(?m)^{key} = (\d+)$", log.name)
            print(f"late CLK50 at {corner}: {key} {value}", file=sys.stderr)
            totals[key] += value
    return totals


def main():
    parser = argparse.ArgumentParser(
        description="Runs the sequencer through the OpenROAD flow and prints its figures.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow",
                        help="run folder (default build/flow)")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Results of an earlier run are removed, so that a step that writes nothing is caught.
    for pattern in ("timing_*", "clock_gate_*", "sequencer_*.sdf", "klayout_drc.*", "late_clk50*"):
        for path in out.glob(pattern):
            path.unlink()

    try:
        work = run_flow(out)
        counts = violations(work)
        slack = {corner: timing(work, out, corner) for corner in CORNER_LIBERTY}
        late = late_clk50(work, out)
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
    print(f"runt_glitches = {late['runts']}")
    print(f"gate_level_errors = {late['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
