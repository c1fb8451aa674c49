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
