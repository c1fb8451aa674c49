#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "qcrit"))
import strikes  # noqa: E402

MARGIN_FC = 1.0  # each side of the recorded charge, twice the search's resolution


def plan(rows, corner, temp):
    """(case, charge, expected upset) trials for the corner, from the table's rows."""
    here = {row["case"].key(): row for row in rows if row["corner"] == corner}
    if not here:
        raise ValueError(f"the table has no rows for corner {corner}")
    trials, recorded = [], []
    checked = [case for case in strikes.all_cases() if case.single or case.protected]
    for case in checked:
        row = here.get(case.key())
        if row is None:
            raise ValueError(f"the table has no row for {case} at {corner}")
        if row["temp"] != temp:
            raise ValueError(f"the table's {corner} rows are at {row['temp']:g} C, this run at {temp:g} C")
        if strikes.FAILED in row["note"]:
            raise ValueError(f"the table's row for {case} at {corner} has {strikes.FAILED}; search it again")
        charge = row["qcrit_fc"]
        if charge is None:
            trials.append((case, strikes.TOP_FC, False))
        else:
            recorded.append(charge)
            trials.append((case, max(charge - MARGIN_FC, 0.0), False))
            trials.append((case, charge + MARGIN_FC, True))
    return trials, recorded


def main():
    parser = argparse.ArgumentParser(description="Strikes each single node and protected pair just below and just above its critical charge in the table.")
    parser.add_argument("--table", default=str(strikes.ROOT / "qcrit" / "qcrit.csv"))
    arguments = parser.parse_args()
    corner, temp, folder = (os.environ.get(name) for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR"))
    if not corner or temp is None or not folder:
        print("qcrit check: SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_DIR must be set; run it under signoff",
              file=sys.stderr)
        return 2
    try:
        trials, recorded = plan(strikes.read_table(arguments.table), corner, float(temp))
    except ValueError as error:
        print(f"qcrit check: {error}", file=sys.stderr)
        return 2

    started = time.monotonic()
    outcomes = strikes.run_deck([(case, charge) for case, charge, _ in trials], folder, "check",
                                f"critical-charge check at {corner}, each case either side of its table entry")
    print(f"{len(trials)} rows in {time.monotonic() - started:.0f} s")

    disagreements = failures = 0
    for (case, charge, expected), outcome in zip(trials, outcomes):
        if outcome.kind == "failed":
            failures += 1
            verdict = "FAILED"
        elif outcome.upset != expected:
            disagreements += 1
            verdict = "DISAGREES"
        else:
            verdict = "agrees"
        print(f"{case} at {charge:g} fC: {outcome}, expected {'upset' if expected else 'held'}, {verdict}")
    if failures:
        print(f"qcrit check: {failures} rows failed to simulate or classify", file=sys.stderr)
        return 1

    print(f"disagreements = {disagreements}")
    if recorded:
        print(f"largest_fc = {max(recorded):g}")
        print(f"smallest_fc = {min(recorded):g}")
    else:
        print(f"no case of corner {corner} upset up to {strikes.TOP_FC:g} fC, so no charge is recorded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
