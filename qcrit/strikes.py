import csv
import io
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_decks  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
NODES = (1, 2, 3, 4)
PAIRS = [(1, 2), (1, 3), (1, 4), (2, 3), (2, 4), (3, 4)]
PROTECTED = {((1, 4), 1), ((2, 3), 1), ((1, 2), 0), ((3, 4), 0)}
LEVELS = {1: {1: 1, 2: 0, 3: 1, 4: 0}, 0: {1: 0, 2: 1, 3: 0, 4: 1}}
TOP_FC = 128.0
COLUMNS = ["corner", "temp", "nodes", "stored", "qcrit_fc", "above", "steps", "note"]
FAILED = "failures included"
BAND = 0.1  # share of VDD, as in the upset bench


# CASES
class Case:
    def __init__(self, nodes, stored):
        if stored not in (0, 1) or not nodes or len(nodes) > 2 or any(node not in NODES for node in nodes):
            raise ValueError(f"no such strike case: nodes {nodes}, stored {stored}")
        self.nodes = tuple(sorted(nodes))
        self.stored = stored

    @property
    def name(self):
        return "+".join(f"I{node}" for node in self.nodes)

    @property
    def protected(self):
        return (self.nodes, self.stored) in PROTECTED

    @property
    def single(self):
        return len(self.nodes) == 1

    def key(self):
        return (self.name, self.stored)

    def charges(self, charge):
        """Signed charge a node in fC; a node at 1 is drained, one at 0 is charged."""
        return {node: charge if LEVELS[self.stored][node] else -charge for node in self.nodes}

    def __repr__(self):
        return f"{self.name} storing {self.stored}"


def all_cases():
    cases = [Case((node,), stored) for node in NODES for stored in (1, 0)]
    cases += [Case(pair, stored) for pair in PAIRS for stored in (1, 0)]
    return cases


def parse_nodes(text):
    match = re.fullmatch(r"I([1-4])(?:\+I([1-4]))?", text)
    if not match:
        raise ValueError(f"bad nodes {text!r}, expected I1 to I4 or a pair such as I1+I4")
    nodes = tuple(int(group) for group in match.groups() if group)
    if len(nodes) == 2 and nodes[0] >= nodes[1]:
        raise ValueError(f"bad nodes {text!r}, a pair names its lower index first")
    return nodes


# DECK
def strike_deck(trials, header, netlist, title):
    """A deck with one strikerow of the upset bench for each (case, charge in fC) of trials."""
    upset = make_decks.upset_deck()
    if "* CASES" not in upset:
        raise RuntimeError("the upset deck from benches/make_decks.py has no '* CASES' line to cut at")
    body = upset[2:upset.index("* CASES") + 1]
    if not any(line.startswith(".subckt strikerow") for line in body):
        raise RuntimeError("the upset deck from benches/make_decks.py has no strikerow")
    lines = [title, "* Written by qcrit/search.py at run time.", "",
             f".include {header}", f".include {netlist}", ""] + body
    for index, (case, charge) in enumerate(trials):
        params = " ".join(f"q{node}={value:g}" for node, value in sorted(case.charges(charge).items()))
        lines.append(f"X{index} VDD 0 PRE_B WEN WL D strikerow {params}  ; {case} at {charge:g} fC")

    lines += ["", "* STORED DATA"]
    for index, (case, _) in enumerate(trials):
        lines += make_decks.stored_row(index, case.stored)

    saves = " ".join(f"v(x{index}.xcell.i{node})" for index in range(len(trials)) for node in NODES)
    neighbour = make_decks.NEIGHBOURS[0]
    saves += " " + " ".join(f"v(x{index}.{neighbour}.i1)" for index in range(len(trials)))
    lines += ["", make_decks.TIGHT_GEAR, ".control", f"save v(VDD) {saves}",
              "tran 1p 23n 0 50p uic", "let last = length(time)-1", "let supply = v(VDD)[last]",
              "let tstrike = 3n", "echo strike_supply $&supply", "",
              "* END STATE PER ROW",
              "* A row that was out of band in the 0.5 ns before its strike never held its data."]
    for index, (case, _) in enumerate(trials):
        cell = f"x{index}.xcell"
        level = LEVELS[case.stored]
        lines += [f"let out = abs(v({cell}.i1) - {level[1]}*supply) gt {BAND}*supply",
                  f"let out = out or (abs(v({cell}.i2) - {level[2]}*supply) gt {BAND}*supply)",
                  f"let out = out or (abs(v({cell}.i3) - {level[3]}*supply) gt {BAND}*supply)",
                  f"let out = out or (abs(v({cell}.i4) - {level[4]}*supply) gt {BAND}*supply)",
                  f"let out = out or (abs(v(x{index}.{neighbour}.i1) - {level[1]}*supply) gt {BAND}*supply)",
                  "let before = vecmax(out*(time gt tstrike-0.5n)*(time lt tstrike))"]
        for node in NODES:
            lines.append(f"let end{node} = v({cell}.i{node})[last]")
        lines += [f"let neighbour = v(x{index}.{neighbour}.i1)[last]",
                  f"echo strike_row {index} $&before $&end1 $&end2 $&end3 $&end4 $&neighbour"]
    lines += ["echo strike_done", ".endc", ".end"]
    return lines


# RUN AND CLASSIFY
class Outcome:
    """held, flip or x for a row that ran and was read, else failed with a reason."""

    def __init__(self, kind, reason=""):
        self.kind = kind
        self.reason = reason

    @property
    def upset(self):
        return self.kind in ("flip", "x")

    def __repr__(self):
        return self.kind + (f" ({self.reason})" if self.reason else "")


def classify(case, before, ends, neighbour, supply):
    if before != 0:
        return Outcome("failed", "not in its stored state before the strike")
    level = LEVELS[case.stored]
    near = [abs(ends[node - 1] - level[node] * supply) <= BAND * supply for node in NODES]
    flipped = [abs(ends[node - 1] - (1 - level[node]) * supply) <= BAND * supply for node in NODES]
    # A neighbour that loses its data upsets the row, as in the upset bench, whatever the struck cell did.
    lost = "a neighbour on the rail lost its data" if abs(neighbour - level[1] * supply) > BAND * supply else ""
    if all(near):
        return Outcome("x", lost) if lost else Outcome("held")
    if all(flipped):
        return Outcome("flip", lost)
    return Outcome("x", lost)


def run_deck(trials, folder, name, title):
    """Runs one deck of strikerows and returns an Outcome for each trial."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this under signoff")
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(strike_deck(trials, header, netlist, title)) + "\n")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    return read_log(text, trials, result.returncode)


def read_log(text, trials, returncode=0):
    failure = None
    if returncode != 0:
        failure = f"ngspice exit {returncode}"
    elif "strike_done" not in text:
        failure = "ngspice stopped before the end"
    else:
        for sign in ("timestep too small", "simulation(s) aborted", "error:"):
            if sign in text.lower():
                failure = f"ngspice said '{sign}'"
                break
    supply = None
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["strike_supply"] and len(words) == 2:
            supply = float(words[1])
        elif words[:1] == ["strike_row"]:
            try:
                index = int(words[1])
                values = [float(word) for word in words[2:]]
            except (IndexError, ValueError):
                failure = failure or f"unparsed line '{line.strip()}'"
                continue
            if len(values) != 6 or any(value != value for value in values):
                failure = failure or f"unparsed line '{line.strip()}'"
                continue
            rows[index] = values
    if failure is None and (supply is None or supply <= 0):
        failure = "no supply level in the log"
    outcomes = []
    for index, (case, _) in enumerate(trials):
        if failure:
            outcomes.append(Outcome("failed", failure))
        elif index not in rows:
            outcomes.append(Outcome("failed", "no end state in the log"))
        else:
            before, *ends, neighbour = rows[index]
            outcomes.append(classify(case, before, ends, neighbour, supply))
    return outcomes


# TABLE
def format_rows(rows):
    """CSV text (no comment lines) of table rows given as dicts over COLUMNS."""
    stream = io.StringIO()
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        if "," in row["note"]:
            raise ValueError(f"a note holds a comma: {row['note']!r}")
        writer.writerow(row)
    return stream.getvalue()


def read_table(path):
    """Rows of a critical-charge table, checked. Raises ValueError on anything it can't read."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header line")
    if lines[0][1].split(",") != COLUMNS:
        raise ValueError(f"{path}: header is {lines[0][1]!r}, expected {','.join(COLUMNS)}")
    rows = []
    seen = set()
    for number, line in lines[1:]:
        fields = line.split(",")
        where = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["corner"] not in CORNERS:
            raise ValueError(f"{where}: unknown corner {row['corner']!r}")
        try:
            row["temp"] = float(row["temp"])
            row["steps"] = int(row["steps"])
            row["qcrit_fc"] = float(row["qcrit_fc"]) if row["qcrit_fc"] else None
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if row["stored"] not in ("0", "1"):
            raise ValueError(f"{where}: stored is {row['stored']!r}, expected 0 or 1")
        try:
            row["case"] = Case(parse_nodes(row["nodes"]), int(row["stored"]))
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if row["above"] not in ("flip", "x", "none"):
            raise ValueError(f"{where}: above is {row['above']!r}, expected flip, x or none")
        if (row["above"] == "none") != (row["qcrit_fc"] is None):
            raise ValueError(f"{where}: qcrit_fc must be empty exactly when above is none")
        if row["qcrit_fc"] is not None and not 0 < row["qcrit_fc"] <= TOP_FC:
            raise ValueError(f"{where}: qcrit_fc {row['qcrit_fc']} is outside 0 to {TOP_FC:g} fC")
        identity = (row["corner"], row["case"].key())
        if identity in seen:
            raise ValueError(f"{where}: a second row for {row['case']} at {row['corner']}")
        seen.add(identity)
        rows.append(row)
    return rows
