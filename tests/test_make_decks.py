import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "qcrit"))
import make_decks  # noqa: E402
import model  # noqa: E402
import strikes  # noqa: E402

CELL = (ROOT / "cells" / "rhbd10t.spice").read_text()
TOP = (ROOT / "cells" / "baolatch.spice").read_text()
CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


# MARCH ORDER
def test_march_order():
    accesses = make_decks.march()
    assert len(accesses) == 64
    assert [kind for kind, _, _ in accesses[:16]] == ["w"] * 16
    assert [row for _, row, _ in accesses[:16]] == list(range(16))
    assert accesses[16] == ("r", 0, make_decks.checkerboard(0))
    assert accesses[17] == ("w", 0, make_decks.checkerboard(0, inverse=True))
    assert [row for _, row, _ in accesses[48:]] == list(reversed(range(16)))
    assert all(kind == "r" for kind, _, _ in accesses[48:])


def test_checkerboard_alternates_by_row_and_column():
    assert make_decks.checkerboard(0)[:4] == [0, 1, 0, 1]
    assert make_decks.checkerboard(1)[:4] == [1, 0, 1, 0]
    assert make_decks.checkerboard(1, inverse=True)[:4] == [0, 1, 0, 1]


# WAVEFORMS
def test_pwl_rising_and_falling_edges():
    rise = make_decks.pwl([(0.0, 0), (10.0, 1)], 20.0)
    assert rise == "pwl(0n 0 10n 0 10.05n {vdd} 20n {vdd})"
    fall = make_decks.pwl([(0.0, 1), (10.0, 0)], 20.0)
    assert fall == "pwl(0n {vdd} 10n {vdd} 10.05n 0 20n 0)"


def test_pwl_needs_a_start():
    with pytest.raises(ValueError):
        make_decks.pwl([], 20.0)
    with pytest.raises(ValueError):
        make_decks.pwl([(5.0, 1)], 20.0)


def test_inputs_change_setup_before_the_edge():
    lines, final = make_decks.stimulus([("r", 5, [0] * 16)], setup=9.5)
    ce = next(line for line in lines if line.startswith("VCE "))
    a0 = next(line for line in lines if line.startswith("VA0 "))
    a1 = next(line for line in lines if line.startswith("VA1 "))
    change = make_decks.FIRST - 9.5
    assert f"{change:g}n 0 {change + make_decks.EDGE:g}n {{vdd}}" in ce
    assert f"{change + make_decks.EDGE:g}n {{vdd}}" in a0
    assert "{vdd}" not in a1
    assert final == make_decks.FIRST + 2 * make_decks.CYCLE


# NOISE MARGIN CELL
def gate_sources(stored):
    lines = make_decks.noisy_cell(CELL, stored)
    return {line.split()[0]: line.split()[-1] for line in lines if line.startswith("E")}


def test_noise_pushes_each_gate_away_from_its_level():
    one = gate_sources(1)
    assert one["EXP1"] == "1"    # gate on I4, low when storing 1
    assert one["EXP2"] == "-1"   # gate on I1, high when storing 1
    zero = gate_sources(0)
    assert zero["EXP1"] == "-1"
    assert zero["EXP2"] == "1"


def test_noise_leaves_the_access_gates_alone():
    lines = make_decks.noisy_cell(CELL, 1)
    access = [line for line in lines if line.startswith(("XN5", "XN6"))]
    assert len(access) == 2 and all(line.split()[2] == "WL" for line in access)


def test_garbled_cell_fails():
    with pytest.raises(ValueError):
        make_decks.noisy_cell(CELL.replace("XP1 I1 I4", "XP1 I1 VDD"), 1)
    with pytest.raises(ValueError):
        make_decks.noisy_cell("", 1)


# SUPPLY CHARGE BY BLOCK
NESTED = """
.subckt inner A Y SUP VSS
XP Y A SUP SUP sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt top A Y VDD VLOCAL VSS
XHEAD VLOCAL A VDD VDD sg13_lv_pmos w=2u l=0.13u
XONE A Y VDD VSS inner
XTWO A Y VLOCAL VSS inner
XFLIP Y A VSS VDD sg13_lv_pmos w=1u l=0.13u ; source on VSS, never counted
.ends top
"""


def test_supply_pmos_follows_the_port_through_subcircuits():
    library = make_decks.subcircuits(NESTED)
    assert make_decks.supply_pmos(library, "top") == ["xhead", "xone.xp"]
    assert make_decks.supply_pmos(library, "top", port="VLOCAL") == ["xtwo.xp"]


def test_supply_pmos_refuses_a_missing_or_miswired_cell():
    with pytest.raises(ValueError):
        make_decks.supply_pmos(make_decks.subcircuits(NESTED), "nocell")
    with pytest.raises(ValueError):
        miswired = NESTED.replace("XONE A Y VDD VSS inner", "XONE A Y VDD inner")
        make_decks.supply_pmos(make_decks.subcircuits(miswired), "top")


def test_power_groups_cover_the_macro():
    cells = CELLS
    kit = (Path(make_decks.os.environ.get("PDK_ROOT", "/opt/pdk")) / make_decks.KIT_CELLS)
    if not kit.exists():
        pytest.fail(f"the kit's cell netlist is missing: {kit}")
    groups = make_decks.supply_groups(cells, kit.read_text())
    assert len(groups["rail"]) == 16 and all(path.endswith(".xph") for path in groups["rail"])
    assert len(groups["precharge"]) == 32
    # The dummy bitline's precharge has all three devices on VDD, since its BLB side is VDD.
    assert sum(path.startswith("xrpre.") for path in groups["replica"]) == 3
    assert all(path.startswith(("xrpre.", "xrstop.")) for path in groups["replica"])
    assert all(path.startswith("xsa") for path in groups["senseamps"])
    assert not any(path.startswith(("xcol", "xr15", "xrcol")) for group in groups.values() for path in group)


# UPSET CASES
def test_upset_cases_strike_away_from_the_stored_level():
    cases = make_decks.upset_cases()
    assert len(cases) == 24
    assert cases[0] == ("single", 1, {1: 30})      # I1 holds 1, so it is drained
    assert cases[4] == ("single", 0, {1: -30})     # I1 holds 0, so it is charged
    protected = [case for case in cases if case[0] == "protected"]
    assert protected[2] == ("protected", 0, {1: -15, 2: 15})
    assert [case[2] for case in cases if case[0] == "protected18"][0] == {1: 18, 4: -18}


def test_mismatch_upset_deck_keeps_only_the_judged_cases():
    lines = make_decks.upset_deck(judged_only=True)
    cases = [line for line in lines if line.startswith("X") and "strikerow" in line]
    assert len(cases) == 12
    assert any(line.startswith("print late_cases") for line in lines)
    assert not any("dnu18" in line for line in lines if line.startswith("print"))


def test_rowwrite_deck_judges_every_cell_in_both_directions():
    lines = make_decks.rowwrite_deck()
    assert sum(line.startswith("let flip") for line in lines) == 32
    assert sum(line.startswith("XC") and line.endswith("rhbd10t") for line in lines) == 16


def test_upset_neighbours_are_repeated_cells():
    lines = make_decks.upset_deck()
    body = lines[lines.index(".subckt strikerow VDD VSS PRE_B WEN WL D q1=0 q2=0 q3=0 q4=0"):lines.index(".ends strikerow")]
    neighbours = [line for line in body if line.startswith("XL")]
    assert len(neighbours) == 15 and all(line.endswith("rhbd10t") for line in neighbours)
    assert sum(line.startswith(".ic v(x0.xl") for line in lines) == 15


# NO M ON OUR OWN SUBCIRCUITS
def model_decks():
    common = (TOP, CELLS, "header.lib", "cells.spice", "/opt/pdk")
    lines, _ = model.sense_deck(*common, 1.2)
    return {"control": model.control_deck(*common), "column": model.column_deck(*common), "sense": lines,
            "reference": model.reference_deck(*common)}


def strike_decks():
    trials = [(case, 20.0) for case in strikes.all_cases()[:3]]
    return {"strikes": strikes.strike_deck(trials, "header.lib", "cells.spice", "strike check")}


def test_no_deck_multiplies_a_subcircuit_of_ours(tmp_path):
    make_decks.main(tmp_path)
    decks = {path.name: path.read_text() for path in sorted(tmp_path.glob("*.sp"))}
    assert {"macro.sp", "access.sp", "deselect.sp", "upset.sp", "upsetmc.sp"} <= set(decks)
    decks.update({name: "\n".join(lines) for name, lines in {**model_decks(), **strike_decks()}.items()})
    for name, text in decks.items():
        assert make_decks.multiplied_instances(text, CELLS) == [], name


@pytest.mark.parametrize("line", ["X1 a b c rhbd10t m=2", "X1 a b c RHBD10T M = 2", "X1 a b c rhbd10t\n+ m=2",
                                  "XROW WL VDDC VSS row_load m=15", "XT a b local_part m=3"])
def test_planted_multiplier_is_found(line):
    deck = "title\n.subckt local_part A B\nR1 A B 1k\n.ends local_part\n" + line + "\n.end\n"
    assert make_decks.multiplied_instances(deck, CELLS) == [line.replace("\n+", "")]


def test_kit_cells_may_carry_a_multiplier():
    deck = "title\nXI a b VDRV 0 sg13g2_buf_2 m=15\nXN d g s b sg13_lv_nmos w=1u l=0.13u m=2\n.end\n"
    assert make_decks.multiplied_instances(deck, CELLS) == []


def test_a_deck_with_a_multiplier_is_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(make_decks, "standby_deck", lambda: ["title", "X1 a b c rhbd10t m=2", ".end"])
    with pytest.raises(make_decks.DeckError, match="standby.sp"):
        make_decks.main(tmp_path)


# REDUCED TOP LEVEL
def test_reduced_top_keeps_column_15_and_loads_the_rest():
    lines = make_decks.reduced_top(TOP, CELLS)
    assert lines[0] == ".subckt access_macro CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD VSS"
    names = [line.split()[0] for line in lines[1:-1] if not line.startswith("*")]
    assert {"XSEQ", "XDEC", "XCOL15", "XPRE15", "XWD15", "XSA15", "XRS15", "XROW15", "XRCOL", "XRSTOP"} <= set(names)
    assert sum(bool(re.fullmatch(r"XRS\d+", name)) for name in names) == 16
    assert sum(name.startswith("XRL") for name in names) == 15
    assert "XCG0 PRE_COL SAE_COL WEN_COL VDD VSS column_gates" in lines
    assert sum(line.endswith("column_gates") for line in lines) == 15
    nets = {word.upper() for line in lines[1:] for word in line.split()}
    assert not nets & {f"{net}{column}" for net in ("BL", "BLB", "D", "Q") for column in range(15)}
    assert "XCWL15" not in names and "XCVC15" not in names


def test_reduced_top_refuses_a_stray_column_net():
    stray = TOP.replace(".ends baolatch", "XCX BL4 VSS cparasitic c=1f\n.ends baolatch")
    with pytest.raises(make_decks.DeckError, match="XCX"):
        make_decks.reduced_top(stray, CELLS)
    with pytest.raises(make_decks.DeckError, match="XSA3"):
        make_decks.reduced_top(TOP.replace("XSA3 BL3 BLB3 SAE_COL Q3 VDD VSS senseamp\n", ""), CELLS)


def test_column_gates_hold_every_control_gate_of_a_column():
    lines = make_decks.column_gates(CELLS)
    devices = [line.split() for line in lines if line.startswith("X")]
    by_gate = {}
    for words in devices:
        by_gate.setdefault(words[2], []).append(words)
        rail = "VSS" if words[5] == "sg13_lv_nmos" else "VDD"
        assert words[1] == words[3] == words[4] == rail
        assert {"ad", "as", "pd", "ps"} <= {word.split("=")[0] for word in words[6:]}
    assert len(by_gate["PRE_B"]) == 1 and len(by_gate["SAE"]) == 2 and len(by_gate["WEN"]) == 2
    assert "w=2.5u" in by_gate["PRE_B"][0]    # XP1, XP2 and XP3 of the precharge
    assert sorted(words[6] for words in by_gate["WEN"]) == ["w=1u", "w=2.4u"]


def test_column_gates_refuse_a_parameter_they_would_drop():
    with pytest.raises(make_decks.DeckError, match="XP3"):
        make_decks.column_gates(CELLS.replace("XP3 BL PRE_B BLB VDD sg13_lv_pmos w=0.5u", "XP3 BL PRE_B BLB VDD sg13_lv_pmos ng=2 w=0.5u"))


# LAGGED ACCESSES
def test_second_group_runs_at_the_later_lag():
    cycles = make_decks.lagged_cycles([("lag0", make_decks.ACCESSES), ("lag07", make_decks.ACCESSES)])
    assert [edge for edge, _, _, _ in cycles[:4]] == [40.0, 60.0, 80.0, 100.0]
    assert [round(edge, 3) for edge, _, _, _ in cycles[4:]] == [120.7, 140.7, 160.7, 180.7]
    lines = make_decks.lagged_stimulus(cycles, 200.0)
    clock = next(line for line in lines if line.startswith("VCLK50 "))
    assert "120.7n 0 120.75n {vdd}" in clock and "100n 0 100.05n {vdd}" in clock
    we = next(line for line in lines if line.startswith("VWE "))
    assert "112.7n 0 112.75n {vdd}" in we


def test_access_deck_prints_both_lags():
    lines = make_decks.access_deck(TOP, CELLS)
    printed = next(line for line in lines if line.startswith("print read_ns")).split()[1:]
    for name in ("read_ns", "split_mv", "write_ns", "read_lag0_ns", "read_lag07_ns", "split_lag0_mv",
                 "split_lag07_mv", "write_lag0_ns", "write_lag07_ns"):
        assert name in printed
    assert sum(line.startswith("meas tran q_lag07_") for line in lines) == 2
    assert any("xdut.xcol15.xc15_i1" in line for line in lines if line.startswith("meas"))


def test_deselect_deck_watches_every_ce_low_cycle():
    lines = make_decks.deselect_deck(TOP, CELLS)
    windows = [line for line in lines if line.startswith("let window")]
    assert len(windows) == 4
    assert sum("v(xdut.wl" in line for line in lines if line.startswith("let above")) == 16 * 4
    printed = next(line for line in lines if line.startswith("print deselect_pulses")).split()[1:]
    assert {"deselect_errors", "deselect_wl_max_mv", "deselect_pre_max_mv"} <= set(printed)


# AIMS AND FLOORS
def test_power_floors_follow_the_netlist():
    lines = make_decks.power_floors(CELLS, 100.0)
    floors = {line.split()[1]: line.split("=", 1)[1].strip() for line in lines if line.startswith("let floor_")}
    assert {f"floor_{name}_pc" for name in make_decks.POWER_AIMS} <= set(floors)
    # 32 access gates of 3 um at 0.6 fF an um and 16 fF of wire, and two predecode lines, for each access.
    decoder = float(floors["floor_decoder_pc"].split("*")[0])
    assert abs(decoder - 2 * (32 * 3 * 0.6e-3 + 0.016 + 2 * (0.016 + 4 * 3.5 * 0.6e-3))) < 1e-3
    assert floors["floor_precharge_pc"].startswith("16*bitline_pc_per_v")


def test_power_floors_refuse_a_missing_device():
    cells = CELLS.replace("XND BL PULL_BL VSS VSS", "XNDX BL PULL_BL VSS VSS")
    with pytest.raises(make_decks.DeckError):
        make_decks.power_floors(cells, 100.0)
