#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cellsearch"
TABLE = ROOT / "cellsearch" / "table.csv"
CONFIG = "signoff/baolatch.toml"
COPIED = ("cells", "benches", "signoff")
CORES = 4
MOST_JUDGED = 4  # cheaper candidates given the full rows, besides the current cell

# GRID
HOLDERS = (3, 4)   # um, P1, P3 and P4 together
P2 = (6, 7)        # um
N2 = (1.5, 2)      # um
ACCESS = (2, 3)    # um, N5 and N6 together
CURRENT = (4, 7, 2, 3)
DIFFUSION = 0.34   # um, drain and source length of the cell's plan
FINGER_GRID = 5    # nm; layout/bitcol.py draws every PMOS of the cell as two equal fingers
PMOS = ("XP1", "XP2", "XP3", "XP4")

# ROWS
GATING = ["snu_recovery", "dnu_recovery", "dnu_recovery_ns", "read_snm", "upset_mismatch", "row_write"]
OWN = "dnu_18fc"  # reported, but a candidate that misses it may still be picked
CHARGE = ["rail_pc", "cells_pc", "drivers_pc", "restore_pc"]


class SearchError(RuntimeError):
    pass


# CONFIGURATION
def load_config():
    """Corner temperatures and the rows' figures, limits and conditions, from the sign-off configuration."""
    path = ROOT / CONFIG
    table = tomllib.loads(path.read_text())
    included = tomllib.loads((ROOT / table["include"]).read_text())
    corners = {corner["name"]: float(corner["temp"]) for corner in included["corner"]}
    rows = {}
    for spec in included.get("spec", []) + table.get("spec", []):
        temps = spec.get("at", {}).get("temp")
        rows[spec["name"]] = {"figure": spec["figure"].split(".", 1)[1], "min": spec.get("min"), "max": spec.get("max"),
                              "unit": spec.get("unit", ""), "corners": spec.get("corners", list(corners)),
                              "temps": None if temps is None else [float(temp) for temp in
                                                                   (temps if isinstance(temps, list) else [temps])],
                              "samples": spec.get("samples", 0)}
    missing = [name for name in GATING + [OWN] if name not in rows]
    if missing:
        raise SearchError(f"{CONFIG} has no row {', '.join(missing)}")
    return corners, rows


CORNER_TEMPS, ROWS = load_config()


def row_points(name):
    row = ROWS[name]
    return [(corner, temp) for corner in row["corners"]
            for temp in (row["temps"] or [CORNER_TEMPS[corner]])]


def meets(name, value):
    row = ROWS[name]
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def where(point):
    return f"{point[0]} {point[1]:g} C"


# CANDIDATES
class Candidate:
    def __init__(self, holders, p2, n2, access):
        self.sizes = (holders, p2, n2, access)
        self.name = f"h{holders:g}-p{p2:g}-n{n2:g}-a{access:g}"
        self.folder = BUILD / self.name
        self.current = self.sizes == CURRENT
        self.figures = {}
        self.stage1 = ""
        self.stage2 = ""
        self.kept = False
        self.cpu = 0.0
        self.notes = []

    def widths(self):
        holders, p2, n2, access = self.sizes
        return {"XP1": holders, "XP3": holders, "XP4": holders, "XP2": p2, "XN2": n2, "XN5": access, "XN6": access}

    @property
    def charge(self):
        value = self.figures.get("charge_pc")
        return value if isinstance(value, float) else None


def grid():
    candidates = [Candidate(*sizes) for sizes in itertools.product(HOLDERS, P2, N2, ACCESS)]
    if sum(candidate.current for candidate in candidates) != 1:
        raise SearchError(f"the grid must hold the current cell {CURRENT} once")
    for candidate in candidates:
        for name in PMOS:
            finger = candidate.widths()[name] * 1000 / 2
            if abs(finger - round(finger)) > 1e-6 or round(finger) % FINGER_GRID:
                raise SearchError(f"{candidate.name}: {name} does not split into two fingers on the {FINGER_GRID} nm grid")
    return candidates


def sized_cell(text, widths):
    """The cell's netlist with the given devices at new widths and the plan's junctions."""
    lines, found = [], set()
    for line in text.splitlines():
        code, comment = (line.split(";", 1) + [None])[:2]
        name = code.split()[0].upper() if code.strip() else ""
        if name in widths:
            width = widths[name]
            area = f"{round(width * DIFFUSION, 6):g}p"
            perimeter = f"{round(2 * (width + DIFFUSION), 6):g}u"
            for key, value in (("w", f"{width:g}u"), ("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
                code, count = re.subn(rf"(?i)(?<=\s){key}=\S+", f"{key}={value}", code)
                if count != 1:
                    raise SearchError(f"cells/rhbd10t.spice: {name} has {count} {key}= parameters, expected one")
            found.add(name)
            line = code if comment is None else f"{code};{comment}"
        lines.append(line)
    if found != set(widths):
        raise SearchError(f"cells/rhbd10t.spice has no {', '.join(sorted(set(widths) - found))}")
    return "\n".join(lines) + "\n"


def make_copy(candidate):
    """The candidate's own copy of the project files that the benches read, with its cell and decks."""
    shutil.rmtree(candidate.folder, ignore_errors=True)
    for folder in COPIED:
        shutil.copytree(ROOT / folder, candidate.folder / folder, ignore=shutil.ignore_patterns("__pycache__"))
    cell = candidate.folder / "cells" / "rhbd10t.spice"
    cell.write_text(sized_cell(cell.read_text(), candidate.widths()))

    # Only the judged decks are written, so a block that the search does not simulate can't stop it.
    module = "make_decks_" + re.sub(r"\W", "_", candidate.name)
    spec = importlib.util.spec_from_file_location(module, candidate.folder / "benches" / "make_decks.py")
    decks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(decks)
    cells = "\n".join(path.read_text() for path in sorted((candidate.folder / "cells").glob("*.spice")))
    written = {"upset.sp": decks.upset_deck(), "upsetmc.sp": decks.upset_deck(judged_only=True),
               "rowwrite.sp": decks.rowwrite_deck(), "rsnm.sp": decks.rsnm_deck(cell.read_text())}
    for name, lines in written.items():
        decks.write_deck(candidate.folder / "benches" / name, lines, cells)

    # The row write's unselected cells load the bitlines through 15 access devices each.
    _, body = decks.subckt_body("\n".join(written["rowwrite.sp"]), "unselected")
    loads = [decks.si_value(decks.instance_words(line)[1]["w"]) for line in body if line[0] in "xX"
             and decks.instance_words(line)[0][-1].startswith("sg13_lv")]
    if len(loads) != 2 or any(abs(load - 15 * candidate.sizes[3] * 1e-6) > 1e-9 for load in loads):
        raise SearchError(f"{candidate.name}: the row write's unselected loads do not follow the access width")


# RUNS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(?:none|({NUMBER})(?:\.\.({NUMBER})(?:\(sigma [^)]*\))?)?)")


class Job:
    """One signoff sim of one bench in a candidate's copy."""

    def __init__(self, candidate, key, bench, options, points, rows=(), cores=1):
        self.candidate = candidate
        self.key = key
        self.bench = bench
        self.options = options
        self.points = points
        self.rows = rows
        self.cores = cores
        self.results = {}
        self.fault = ""
        self.cpu = 0.0
        self.wall = 0.0

    def command(self):
        return (["signoff", "sim", CONFIG, self.bench, "--schematic", "--out", f"runs/{self.key}", "-j", str(self.cores)]
                + self.options)

    def run(self):
        log = self.candidate.folder / "runs" / f"{self.key}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        with open(log, "w") as stream:
            process = subprocess.Popen(self.command(), cwd=self.candidate.folder, stdout=stream, stderr=subprocess.STDOUT)
            # wait4 gives the CPU time of signoff and of every ngspice that it waited for.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.wall = time.monotonic() - started
        self.cpu = usage.ru_utime + usage.ru_stime
        self.read(log.read_text(), process.returncode)
        return self

    def read(self, output, code):
        """Figures of each expected point as (least, greatest), or the job's fault."""
        label = re.compile(rf"^{re.escape(self.bench)} (\S+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
        faults = []
        for line in output.splitlines():
            match = label.match(line)
            if not match:
                continue
            temps = re.findall(r"\btemp=(\S+)", match[2])
            point = (match[1], float(temps[0]) if temps else CORNER_TEMPS.get(match[1], math.nan))
            items = match[4].split(", ")
            parsed = [FIGURE.fullmatch(item) for item in items]
            if not all(parsed):
                faults.append(f"{where(point)}: {match[4][:160]}")
                continue
            self.results[point] = {found[1]: (float(found[2]), float(found[3] or found[2])) if found[2] else None
                                   for found in parsed}
        missing = [where(point) for point in self.points if point not in self.results]
        if missing and not faults:
            faults.append(f"no figures at {', '.join(missing)} (signoff exit {code})")
        for name in self.rows:
            faults += self.counted(name)
        self.fault = "; ".join(faults)

    def counted(self, name):
        """A row's values in signoff's table must number the job's points times the row's samples."""
        path = self.candidate.folder / "runs" / self.key / "spec" / "values.csv"
        if not path.is_file():
            return [f"no {path.relative_to(self.candidate.folder)}"]
        with open(path, newline="") as stream:
            values = [line for line in csv.DictReader(stream) if line["row"] == name]
        expected = len(self.points) * max(ROWS[name]["samples"], 1)
        if len(values) != expected:
            return [f"{name} has {len(values)} values of {expected}"]
        return []

    def figure(self, name):
        """[(least, greatest, point)] of a figure over the expected points, or None if any run lacks it."""
        found = []
        for point in self.points:
            value = self.results.get(point, {}).get(name)
            if value is None:
                return None
            found.append((*value, point))
        return found


class Pool:
    """Jobs side by side within the search's cores, and their CPU time."""

    def __init__(self):
        self.cpu = 0.0
        self.runs = 0
        self.lock = threading.Lock()

    def done(self, job):
        with self.lock:
            self.cpu += job.cpu
            self.runs += 1
            job.candidate.cpu += job.cpu
        state = f"fault: {job.fault}" if job.fault else "ok"
        print(f"cellsearch: {job.candidate.name} {job.key} in {job.wall:.0f} s, {job.cpu / 60:.1f} CPU-min, {state}",
              flush=True)

    def run(self, jobs):
        cores = max(job.cores for job in jobs)
        with ThreadPoolExecutor(max_workers=CORES // cores) as workers:
            for job in workers.map(Job.run, jobs):
                self.done(job)
        return jobs


def number(value):
    return f"{value:.4g}"


# STAGE 1
# Nominal devices: the charge at tt, the row write at its corners, the two upset points where the
# holders and the row rail are weakest, and the read margin.
def stage1_jobs(candidate):
    nominal = ["--samples", "0"]
    return [Job(candidate, "charge", "rowwrite", nominal + ["--corner", "tt"], [("tt", CORNER_TEMPS["tt"])]),
            Job(candidate, "write", "rowwrite", nominal + ["--corner", "ss,sf,fs", "--at", "temp=-40"],
                [("ss", -40.0), ("sf", -40.0), ("fs", -40.0)]),
            Job(candidate, "upset_ss", "upset", nominal + ["--corner", "ss", "--at", "temp=-40"], [("ss", -40.0)]),
            Job(candidate, "upset_fs", "upset", nominal + ["--corner", "fs", "--at", "temp=125"], [("fs", 125.0)]),
            Job(candidate, "snm", "rsnm", nominal + ["--corner", "ss", "--at", "temp=-40,125"],
                [("ss", -40.0), ("ss", 125.0)])]


STAGE1_ROWS = {"write": ["row_write"], "upset_ss": ["snu_recovery", "dnu_recovery", "dnu_recovery_ns", OWN],
               "upset_fs": ["snu_recovery", "dnu_recovery", "dnu_recovery_ns", OWN], "snm": ["read_snm"]}
STAGE1_COLUMNS = {"write": {"slow_writes": "nominal_slow_writes", "write_ns": "nominal_write_ns"},
                  "upset_ss": {"snu_ns": "ss_snu_ns", "dnu_lost": "ss_dnu_lost", "dnu_ns": "ss_dnu_ns",
                               "dnu18_lost": "ss_dnu18_lost"},
                  "upset_fs": {"snu_ns": "fs_snu_ns", "dnu_lost": "fs_dnu_lost", "dnu_ns": "fs_dnu_ns",
                               "dnu18_lost": "fs_dnu18_lost"},
                  "snm": {"snm_mv": "nominal_snm_mv"}}


def judge(candidate, job, rows, columns):
    """Fill the candidate's figures from a job, and return the failures of the gating rows among rows."""
    failures = []
    if job.fault:
        for column in columns.values():
            candidate.figures[column] = "failed"
        candidate.notes.append(f"{job.key}: {job.fault}")
        return [f"{job.key} failed to run"]
    for figure, column in columns.items():
        found = job.figure(figure)
        if found is None:
            candidate.figures[column] = "failed"
            failures.append(f"{job.bench}.{figure} missing")
            continue
        value, previous = worst_of(figure, found, rows), candidate.figures.get(column)
        if isinstance(previous, float):
            value = min(value, previous) if lower_is_worse(figure, rows) else max(value, previous)
        candidate.figures[column] = "failed" if previous == "failed" else value
    for name in rows:
        found = job.figure(ROWS[name]["figure"])
        if found is None:
            continue
        bad = [(low if ROWS[name]["max"] is None else high, point) for low, high, point in found
               if not meets(name, low if ROWS[name]["max"] is None else high)]
        if bad:
            text = ", ".join(f"{number(value)} {ROWS[name]['unit']} at {where(point)}" for value, point in bad)
            if name == OWN:
                candidate.notes.append(f"{OWN} {job.key}: {text}")
            else:
                failures.append(f"{name} {text}")
    return failures


def lower_is_worse(figure, rows):
    return any(ROWS[name]["figure"] == figure and ROWS[name]["max"] is None for name in rows)


def worst_of(figure, found, rows):
    """A figure's worst value over the points, by the limit of the row that judges it; else its greatest."""
    if lower_is_worse(figure, rows):
        return min(low for low, _, _ in found)
    return max(high for _, high, _ in found)


def stage1(candidate, jobs):
    failures = []
    for job in jobs:
        if job.key == "charge":
            if job.fault or any(job.figure(name) is None for name in CHARGE + ["write_ns"]):
                for column in CHARGE + ["charge_pc", "tt_write_ns"]:
                    candidate.figures[column] = "failed"
                candidate.notes.append(f"charge: {job.fault or 'a figure is missing'}")
                failures.append("rowwrite at tt did not run")
                continue
            parts = {name: job.figure(name)[0][0] for name in CHARGE}
            candidate.figures.update(parts)
            candidate.figures["charge_pc"] = sum(parts.values())
            candidate.figures["tt_write_ns"] = job.figure("write_ns")[0][0]
        else:
            failures += judge(candidate, job, STAGE1_ROWS[job.key], STAGE1_COLUMNS[job.key])
    candidate.stage1 = "pass" if not failures else "fail: " + "; ".join(failures)
    return not failures


# STAGE 2
# The rows as configured. The mismatch rows run a corner or a temperature at a time, and the parts where
# the cell lost a row before come first (the write of 1 at fs, -40 C and the protected pair <I1,I2> at
# ss, -40 C), so that a candidate other than the current cell stops at its first failure cheaply.
UPSET_ROWS = ["snu_recovery", "dnu_recovery", "dnu_recovery_ns", OWN]
UPSET_COLUMNS = {"snu_ns": "snu_ns", "dnu_lost": "dnu_lost", "dnu_ns": "dnu_ns", "dnu18_lost": "dnu18_lost"}
LATE_COLUMNS = {"late_cases": "late_cases", "worst_ns": "late_worst_ns"}
WRITE_COLUMNS = {"slow_writes": "slow_writes", "write_ns": "write_ns"}
STAGE2 = [("rsnm", "rsnm", ["read_snm"], {"snm_mv": "snm_mv"}, []),
          ("rowwrite_fs", "rowwrite", ["row_write"], WRITE_COLUMNS, ["--corner", "fs"]),
          ("upsetmc_cold", "upsetmc", ["upset_mismatch"], LATE_COLUMNS, ["--at", "temp=-40"]),
          ("upset", "upset", UPSET_ROWS, UPSET_COLUMNS, []),
          ("rowwrite_ss", "rowwrite", ["row_write"], WRITE_COLUMNS, ["--corner", "ss"]),
          ("rowwrite_sf", "rowwrite", ["row_write"], WRITE_COLUMNS, ["--corner", "sf"]),
          ("upsetmc_hot", "upsetmc", ["upset_mismatch"], LATE_COLUMNS, ["--at", "temp=125"])]


def stage2_job(candidate, key, bench, rows, options):
    points = list(dict.fromkeys(point for name in rows for point in row_points(name)))
    if "--corner" in options:
        points = [point for point in points if point[0] == options[options.index("--corner") + 1]]
    if "--at" in options:
        temp = float(options[options.index("--at") + 1].split("=")[1])
        points = list(dict.fromkeys((corner, temp) for corner, _ in points))
    return Job(candidate, f"rows_{key}", bench, options, points, rows=rows, cores=CORES)


def stage2(candidate, pool):
    failures, skipped = [], []
    for key, bench, rows, columns, options in STAGE2:
        if failures and not candidate.current:
            skipped.append(key)
            continue
        job = pool.run([stage2_job(candidate, key, bench, rows, options)])[0]
        failures += judge(candidate, job, rows, columns)
        if OWN in rows and not job.fault:
            lost = [where(point) for low, high, point in job.figure("dnu18_lost") or [] if high > 0]
            candidate.figures["dnu18_at"] = ", ".join(lost) or "none"
    candidate.kept = not failures
    candidate.stage2 = "kept every row" if not failures else "fail: " + "; ".join(failures)
    if skipped:
        candidate.stage2 += f"; not run after that: {', '.join(skipped)}"


# TABLE
COLUMNS = ["candidate", "holders_um", "p2_um", "n2_um", "access_um",
           "charge_pc", "rail_pc", "cells_pc", "drivers_pc", "restore_pc", "tt_write_ns",
           "nominal_slow_writes", "nominal_write_ns",
           "ss_snu_ns", "ss_dnu_lost", "ss_dnu_ns", "ss_dnu18_lost",
           "fs_snu_ns", "fs_dnu_lost", "fs_dnu_ns", "fs_dnu18_lost", "nominal_snm_mv", "stage1",
           "snm_mv", "snu_ns", "dnu_lost", "dnu_ns", "dnu18_lost", "dnu18_at", "late_cases", "late_worst_ns",
           "slow_writes", "write_ns", "stage2", "cpu_min", "note"]


def write_table(candidates, pick, minutes, runs):
    comments = ["# Written by cellsearch/search.py (make cellsearch); do not edit.",
                "# Schematic cell, signoff's default seed. Stage 1 has nominal devices, stage 2 the configured rows;"
                " a figure not run is 'not run', with its reason in stage2.",
                f"# Pick: {pick.name if pick else 'none'}. {runs} signoff runs, {minutes:.1f} CPU-minutes."]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        stream.write("\n".join(comments) + "\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(COLUMNS)
        for candidate in sorted(candidates, key=lambda item: (item.charge is None, item.charge or 0, item.name)):
            holders, p2, n2, access = candidate.sizes
            cells = {"candidate": candidate.name, "holders_um": f"{holders:g}", "p2_um": f"{p2:g}",
                     "n2_um": f"{n2:g}", "access_um": f"{access:g}", "stage1": candidate.stage1,
                     "stage2": candidate.stage2, "cpu_min": f"{candidate.cpu / 60:.1f}",
                     "note": "; ".join((["current cell"] if candidate.current else []) + candidate.notes)}
            for column in COLUMNS:
                if column not in cells:
                    value = candidate.figures.get(column, "not run")
                    cells[column] = number(value) if isinstance(value, float) else value
            table.writerow([cells[column] for column in COLUMNS])


# SEARCH
def search():
    candidates = grid()
    reference = next(candidate for candidate in candidates if candidate.current)
    started = time.monotonic()
    pool = Pool()
    for candidate in candidates:
        make_copy(candidate)
    print(f"cellsearch: {len(candidates)} copies under {BUILD.relative_to(ROOT)}", flush=True)

    jobs = [job for candidate in candidates for job in stage1_jobs(candidate)]
    pool.run(jobs)
    passed = {candidate.name: stage1(candidate, [job for job in jobs if job.candidate is candidate])
              for candidate in candidates}
    print(f"cellsearch: stage 1 done, {pool.cpu / 60:.1f} CPU-min, {time.monotonic() - started:.0f} s", flush=True)

    limit = reference.charge
    cheaper = sorted((candidate for candidate in candidates if not candidate.current and passed[candidate.name]
                      and limit is not None and candidate.charge < limit), key=lambda item: item.charge)
    stage2(reference, pool)
    pick, judged = None, 0
    for candidate in cheaper:
        if pick:
            candidate.stage2 = f"not run: {pick.name} has less charge and kept every row"
            continue
        if judged == MOST_JUDGED:
            candidate.stage2 = f"not run: {MOST_JUDGED} cheaper candidates were judged already"
            continue
        stage2(candidate, pool)
        judged += 1
        if candidate.kept:
            pick = candidate
    for candidate in candidates:
        if candidate.stage2:
            continue
        if not passed[candidate.name]:
            candidate.stage2 = "not run: failed stage 1"
        elif limit is None:
            candidate.stage2 = "not run: the current cell's charge is unknown"
        else:
            candidate.stage2 = f"not run: charge not below the current cell's {number(limit)} pC"
    if pick is None and reference.kept:
        pick = reference

    write_table(candidates, pick, pool.cpu / 60, pool.runs)
    print(f"cellsearch: wrote {TABLE.relative_to(ROOT)}; {pool.cpu / 60:.1f} CPU-min in {pool.runs} signoff runs, "
          f"{(time.monotonic() - started) / 60:.1f} min")
    if pick is None:
        print("cellsearch: no candidate kept every row, the current cell included", file=sys.stderr)
        return 1
    holders, p2, n2, access = pick.sizes
    print(f"cellsearch: pick {pick.name} (holders {holders:g} um, P2 {p2:g} um, N2 {n2:g} um, access {access:g} um), "
          f"{number(pick.charge)} pC at tt against {number(limit)} pC for the current cell")
    return 0


def main():
    argparse.ArgumentParser(description="Sizing search of the rhbd10t cell on its schematic; writes "
                                        "cellsearch/table.csv.").parse_args()
    return search()


if __name__ == "__main__":
    sys.exit(main())
