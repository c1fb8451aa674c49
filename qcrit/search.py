#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strikes  # noqa: E402

STEPS = 8  # bisection steps below the top strike, 0.5 fC apart at the end
BUILD = strikes.ROOT / "build" / "qcrit"
TABLE = strikes.ROOT / "qcrit" / "qcrit.csv"
CELLS = ["rhbd10t", "precharge", "writedrv", "rowsupply", "sg13g2_buf_4"]

# The search runs as a command bench of a configuration that adds it to the macro's own, so it sees the
# same corners and the same extracted cell as the upset bench.
CONFIG = f"""include = "signoff/baolatch.toml"

[[bench]]
name = "qcritsearch"
command = "python3 qcrit/search.py corner {BUILD}/rows"
cell = {CELLS!r}
minutes = 120
""".replace("'", '"')


# ONE CORNER
class Search:
    def __init__(self, case):
        self.case = case
        self.low = 0.0       # held, or zero
        self.high = None     # least charge seen to upset
        self.above = None
        self.reason = ""
        self.steps = 0
        self.done = False
        self.notes = []

    def trial(self, step):
        return strikes.TOP_FC if step == 0 else (self.low + self.high) / 2

    def record(self, step, charge, outcome):
        if outcome.kind == "failed":
            self.notes.append(f"{strikes.FAILED}: {charge:g} fC {outcome.reason}")
            self.done = True
            return
        if step > 0:
            self.steps += 1
        if outcome.upset:
            self.high, self.above, self.reason = charge, outcome.kind, outcome.reason
        else:
            self.low = charge
        if step == 0 and not outcome.upset:
            self.notes.append(f"held at {charge:g} fC")
            self.done = True

    def row(self, corner, temp):
        note = self.notes[:]
        if self.reason:
            note.insert(0, self.reason)
        if self.case.protected:
            note.insert(0, "protected pair")
        return {"corner": corner, "temp": f"{temp:g}", "nodes": self.case.name, "stored": self.case.stored,
                "qcrit_fc": "" if self.high is None else f"{self.high:g}",
                "above": self.above or "none", "steps": self.steps, "note": "; ".join(note)}


def search_corner(rows_folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    temp = os.environ.get("SIGNOFF_TEMP")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or temp is None or not folder:
        raise SystemExit("qcrit: SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_DIR must be set; run this under signoff")
    searches = [Search(case) for case in strikes.all_cases()]

    for step in range(STEPS + 1):
        active = [search for search in searches if not search.done]
        if not active:
            break
        trials = [(search.case, search.trial(step)) for search in active]
        started = time.monotonic()
        outcomes = strikes.run_deck(trials, folder, f"step{step}",
                                    f"critical-charge search at {corner}, step {step} of {STEPS}")
        print(f"step {step}: {len(trials)} rows in {time.monotonic() - started:.0f} s", flush=True)
        for search, (case, charge), outcome in zip(active, trials, outcomes):
            print(f"  {case} at {charge:g} fC: {outcome}", flush=True)
            search.record(step, charge, outcome)

    rows = [search.row(corner, float(temp)) for search in searches]
    path = Path(rows_folder) / f"{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(strikes.format_rows(rows))
    failures = sum(1 for search in searches if any(strikes.FAILED in note for note in search.notes))
    print(f"cases = {len(searches)}")
    print(f"failures = {failures}")
    return 1 if failures else 0


# ALL CORNERS
def search_all(corners):
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "search.toml"
    config.write_text(CONFIG)
    rows_folder = BUILD / "rows"
    for corner in corners:
        (rows_folder / f"{corner}.csv").unlink(missing_ok=True)

    # One signoff a corner, each running one ngspice at a time.
    started = time.monotonic()
    runs = {}
    for corner in corners:
        log = open(BUILD / f"{corner}.log", "w")
        command = ["signoff", "sim", str(config), "qcritsearch", "--corner", corner,
                   "--out", str(BUILD / corner), "-j", "1"]
        runs[corner] = (subprocess.Popen(command, cwd=strikes.ROOT, stdout=log, stderr=subprocess.STDOUT), log)
    codes = {}
    for corner, (process, log) in runs.items():
        codes[corner] = process.wait()
        log.close()
        print(f"qcrit: {corner} finished with exit {codes[corner]} after {time.monotonic() - started:.0f} s")

    # Rows of corners not searched now are kept from the table as it stands.
    kept = []
    if set(corners) != set(strikes.CORNERS) and TABLE.is_file():
        kept = [line for line in TABLE.read_text().splitlines()
                if line and not line.startswith("#") and line.split(",")[0] in strikes.CORNERS
                and line.split(",")[0] not in corners]

    comments = ["# Generated by make qcrit (qcrit/search.py); do not edit.",
                f"# Charge a struck node in fC, {strikes.TOP_FC:g} fC top strike, then {STEPS} bisection steps."]
    body = kept
    failed = False
    for corner in corners:
        path = rows_folder / f"{corner}.csv"
        if not path.is_file():
            comments.append(f"# {corner}: no rows, signoff sim exit {codes[corner]} (log build/qcrit/{corner}.log)")
            failed = True
            continue
        lines = path.read_text().splitlines()
        if lines[0].split(",") != strikes.COLUMNS:
            raise SystemExit(f"qcrit: {path} has an unexpected header")
        body += lines[1:]
        if codes[corner] != 0:
            failed = True
    body.sort(key=lambda line: strikes.CORNERS.index(line.split(",")[0]))
    failed = failed or any(strikes.FAILED in line for line in body)
    TABLE.write_text("\n".join(comments + [",".join(strikes.COLUMNS)] + body) + "\n")
    strikes.read_table(TABLE)
    print(f"qcrit: wrote {TABLE} in {time.monotonic() - started:.0f} s")
    if failed:
        print("qcrit: failures included, see the note column and the logs under build/qcrit", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="Critical charge of every storage node and node pair of the rhbd10t cell at every corner.")
    commands = parser.add_subparsers(dest="mode")
    every = commands.add_parser("all", help="search every corner through signoff and write the table")
    every.add_argument("--corners", default=",".join(strikes.CORNERS))
    one = commands.add_parser("corner", help="search the corner that signoff runs (the command bench)")
    one.add_argument("rows", help="folder for the corner's rows")
    arguments = parser.parse_args()
    if arguments.mode == "corner":
        return search_corner(arguments.rows)
    if arguments.mode == "all":
        corners = arguments.corners.split(",")
        unknown = [corner for corner in corners if corner not in strikes.CORNERS]
        if unknown:
            raise SystemExit(f"qcrit: unknown corner {', '.join(unknown)}; corners are {', '.join(strikes.CORNERS)}")
        return search_all(corners)
    parser.error("name a mode: all or corner")


if __name__ == "__main__":
    sys.exit(main())
