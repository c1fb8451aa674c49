import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_decks  # noqa: E402

CELL = (ROOT / "cells" / "rhbd10t.spice").read_text()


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


# COLUMNS 0 TO 14 AS ONE
TOP = (ROOT / "cells" / "baolatch.spice").read_text()
CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
ONE_GROUP = {"G": list(range(15))}


def test_grouped_top_keeps_column_15_and_merges_the_rest():
    lines = make_decks.grouped_top(TOP, CELLS, ONE_GROUP, "access_macro")
    assert lines[0].split()[1:] == (["access_macro", "CLK400", "CLK50", "RST_N", "CE", "WE", "A0", "A1", "A2", "A3",
                                     "DG", "D15", "QG", "Q15", "VDD", "VDDD", "VSS"])
    assert "XR15CG BLG BLBG WL15 VDDC15 VDD VSS rhbd10t m=15" in lines
    assert "XSAG BLG BLBG SAE_COL QG VDD VSS senseamp m=15" in lines
    assert "XWDG BLG BLBG DG WEN_COL VDD VSS writedrv m=15" in lines
    # bitline_load holds the kit's cparasitic, which takes no m, so it is repeated.
    assert sum(line.startswith("XBLLG") and line.endswith("bitline_load") for line in lines) == 15
    assert any(line.startswith("XSA15 BL15 BLB15") for line in lines)
    nets = {word for line in lines[1:] for word in line.split()}
    assert not nets & {f"{net}{column}" for net in ("BL", "BLB", "D", "Q") for column in range(15)}


def test_grouped_top_refuses_columns_that_differ():
    with pytest.raises(make_decks.DeckError, match="differ"):
        make_decks.grouped_top(TOP.replace("XSA3 BL3 BLB3 SAE_COL Q3", "XSA3 BL3 BLB3 PRE_COL Q3"), CELLS, ONE_GROUP, "top")
    with pytest.raises(make_decks.DeckError, match="another column"):
        make_decks.grouped_top(TOP.replace("XSA3 BL3 BLB3 SAE_COL Q3", "XSA3 BL3 BLB4 SAE_COL Q3"), CELLS, ONE_GROUP, "top")
    with pytest.raises(make_decks.DeckError, match="every column"):
        make_decks.grouped_top(TOP.replace("XSA3 BL3 BLB3 SAE_COL Q3 VDD VSS senseamp\n", ""), CELLS, ONE_GROUP, "top")


def test_grouped_top_refuses_a_stray_column_net():
    stray = TOP.replace(".ends baolatch", "XCX BL4 VSS cparasitic c=1f\n.ends baolatch")
    with pytest.raises(make_decks.DeckError, match="not one of its parts"):
        make_decks.grouped_top(stray, CELLS, ONE_GROUP, "top")


def test_grouped_top_by_parity_keeps_each_group_apart():
    lines = make_decks.grouped_top(TOP, CELLS, {"E": list(range(0, 15, 2)), "O": list(range(1, 15, 2))}, "top")
    assert lines[0].split()[11:18] == ["DE", "DO", "D15", "QE", "QO", "Q15", "VDD"]
    assert "XR15CE BLE BLBE WL15 VDDC15 VDD VSS rhbd10t m=8" in lines
    assert "XSAO BLO BLBO SAE_COL QO VDD VSS senseamp m=7" in lines
    assert sum(line.startswith("XBLLO_") for line in lines) == 7


def test_idle_rows_share_one_supply_and_rail():
    lines = make_decks.merged_idle_rows(make_decks.grouped_top(TOP, CELLS, ONE_GROUP, "top"), list(range(15)))
    assert "XRSI VSS WEN_COL VDDCI VDD VSS rowsupply m=15" in lines
    assert not any(line.startswith("XRS") and line.split()[0] not in ("XRSI", "XRS15") for line in lines)
    column = next(line for line in lines if line.startswith("XCOL15")).split()
    assert column[19:34] == ["VDDCI"] * 15 and column[34] == "VDDC15"
    assert lines[-1] == ".ends top"
    with pytest.raises(make_decks.DeckError, match="differ"):
        make_decks.merged_idle_rows([line.replace("XRS3 WL3 WEN_COL", "XRS3 WL3 PRE_COL") for line in lines[:1]]
                                    + make_decks.grouped_top(TOP.replace("XRS3 WL3 WEN_COL", "XRS3 WL3 PRE_COL"),
                                                             CELLS, ONE_GROUP, "top")[1:], list(range(15)))


def test_takes_m_only_where_every_element_does():
    assert make_decks.takes_m(CELLS, "senseamp")
    assert not make_decks.takes_m(CELLS, "bitline_load")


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
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    kit = (Path(make_decks.os.environ.get("PDK_ROOT", "/opt/pdk")) / make_decks.KIT_CELLS)
    if not kit.exists():
        pytest.fail(f"the kit's cell netlist is missing: {kit}")
    groups = make_decks.supply_groups(cells, kit.read_text())
    assert len(groups["rail"]) == 16 and all(path.endswith(".xph") for path in groups["rail"])
    assert len(groups["precharge"]) == 32
    assert all(path.startswith("xsa") for path in groups["senseamps"])
    assert not any(path.startswith(("xcol", "xr15")) for group in groups.values() for path in group)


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
