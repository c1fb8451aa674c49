import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / model.KIT_VERILOG
SOURCES = [str(ROOT / "rtl" / "baolatch_model.sv"), str(ROOT / "rtl" / "sequencer.sv"),
           str(KIT / "sg13g2_stdcell.v"), str(KIT / "sg13g2_udp.v")]
TABLE = str(ROOT / "tests" / "cases" / "model_qcrit.csv")

CELL = """
.subckt inputs A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN Y A MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNL MID A VSS VSS sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XOTHER Y Y VSS VSS sg13_lv_nmos w=9u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends inputs
"""


# LOG FIGURES
def test_read_figures_known_answer():
    text = "noise = here\nsae_ns = 4.3336e-01\nwl_ns = 0.5\n  other line\n"
    assert model.read_figures(text, ["sae_ns", "wl_ns"]) == {"sae_ns": 0.43336, "wl_ns": 0.5}


def test_read_figures_missing_repeated_or_garbled_fail():
    with pytest.raises(model.BenchError, match="no value for wl_ns"):
        model.read_figures("sae_ns = 1\n", ["sae_ns", "wl_ns"])
    with pytest.raises(model.BenchError, match="twice"):
        model.read_figures("sae_ns = 1\nsae_ns = 2\n", ["sae_ns"])
    with pytest.raises(model.BenchError, match="no value"):
        model.read_figures("sae_ns = nan\n", ["sae_ns"])
    with pytest.raises(model.BenchError, match="no value"):
        model.read_figures("", ["sae_ns"])


def test_si_value():
    assert model.si_value("1.5u") == pytest.approx(1.5e-6)
    assert model.si_value("19.2f") == pytest.approx(19.2e-15)
    assert model.si_value("3") == 3.0
    with pytest.raises(model.BenchError):
        model.si_value("wide")


# AGREEMENT
def test_error_pct_known_answer():
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(model.BenchError):
        model.error_pct(3.0, 0.0)


@pytest.mark.parametrize("slow", ["0", "1"])
def test_agreement_takes_the_worse_read_either_way(slow):
    fast = "1" if slow == "0" else "0"
    found = {f"model_read{slow}_ns": 4.4, f"model_read{fast}_ns": 3.0}
    reference = {f"transistor_read{slow}_ns": 4.0, f"transistor_read{fast}_ns": 3.03}
    figures = model.agreement(found, reference)
    assert figures["error_pct"] == pytest.approx(10.0)
    assert figures["model_read_ns"] == 4.4
    assert figures["transistor_read_ns"] == 4.0


# NETLIST PIECES
def test_gate_widths_sum_by_model_and_length():
    widths = model.gate_widths(CELL, "inputs", "A")
    found = {(name, round(length * 1e9)): round(width * 1e9) for (name, length), width in widths.items()}
    assert found == {("sg13_lv_pmos", 130): 1000, ("sg13_lv_nmos", 130): 500, ("sg13_lv_nmos", 300): 2000}


def test_gate_widths_bad_port_or_no_gate_fails():
    with pytest.raises(model.BenchError, match="no port"):
        model.gate_widths(CELL, "inputs", "B")
    with pytest.raises(model.BenchError, match="no MOS gate"):
        model.gate_widths(CELL, "inputs", "VDD")
    with pytest.raises(model.BenchError, match="no complete subcircuit"):
        model.gate_widths(CELL, "outputs", "A")


def test_gate_load_scales_and_ties_channels_to_their_rail():
    lines = model.gate_load("L", "NET", {("sg13_lv_nmos", 0.13e-6): 1e-6, ("sg13_lv_pmos", 0.13e-6): 0.5e-6}, 15)
    assert lines == ["XL0 VSS NET VSS VSS sg13_lv_nmos w=15u l=0.13u ad=0 as=0 pd=0 ps=0",
                     "XL1 VDD NET VDD VDD sg13_lv_pmos w=7.5u l=0.13u ad=0 as=0 pd=0 ps=0"]


def test_top_lines_missing_instance_fails():
    top = (ROOT / "cells" / "baolatch.spice").read_text()
    with pytest.raises(model.BenchError, match="XNOPE"):
        model.top_lines(top, ["XSEQ", "XNOPE"])


def test_column_path_feeds_idle_rails_from_one_header():
    top = (ROOT / "cells" / "baolatch.spice").read_text()
    cells = "\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                      for name in ("precharge", "senseamp", "writedrv", "rowsupply"))
    lines = model.column_path(top, cells)
    column = next(line for line in lines if line.startswith("XCOL15"))
    assert "VDDC0 " not in column and "VDDC14 " not in column
    assert column.split().count("VDDC_IDLE") == 15 and "VDDC15" in column.split()
    assert any(line.startswith("XRSIDLE WL0 WEN_COL VDDC_IDLE") for line in lines)
    assert not any(line.startswith("XSEQ") for line in lines)
    assert any(line.startswith("XSEQ") for line in model.access_path(top, cells))


def test_sense_deck_lowers_the_bitline_that_a_read_discharges():
    top = (ROOT / "cells" / "baolatch.spice").read_text()
    senseamp = (ROOT / "cells" / "senseamp.spice").read_text()
    lines, splits = model.sense_deck(top, senseamp, "header", "netlist", "/pdk", 1.2)
    assert splits == model.SENSE_SPLITS + [1.2]
    assert "VBL1_1 BL_SRC1_1 0 {vdd - 0.12}" in lines and "VBLB1_1 BLB_SRC1_1 0 {vdd}" in lines
    assert "VBL0_1 BL_SRC0_1 0 {vdd}" in lines and "VBLB0_1 BLB_SRC0_1 0 {vdd - 0.12}" in lines
    assert "VBL1_4 BL_SRC1_4 0 0" in lines
    assert ".ic v(xsa1_0.latch)=0 v(xsa1_0.latch_b)={vdd}" in lines


# MODEL IN ICARUS
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binaries = {}
    for top, source in (("read_tb", "read_tb.sv"), ("check_tb", "check_tb.sv")):
        binary = folder / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", top, "-o", str(binary),
                        str(Path(__file__).resolve().parent / source)] + SOURCES, check=True, capture_output=True)
        binaries[top] = binary
    return folder, binaries


def run_vvp(binary, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary)] + list(arguments), capture_output=True, text=True,
                            cwd=ROOT, timeout=60)
    return result.stdout + result.stderr


# Written here rather than by model.write_timing, so that the corner line can be left out or changed.
def known_timing(path, vdd_mv=1200.0, corner="tt"):
    parameters = {"wlen_ns": 0.4, "wl_ns": 0.5, "sae_ns": 0.6}
    for index, offset in enumerate(model.SPLIT_OFFSETS):
        parameters[f"split_ns_{index}"] = offset
        parameters[f"split1_mv_{index}"] = min(vdd_mv, offset * 600)
        parameters[f"split0_mv_{index}"] = min(vdd_mv, offset * 500)
    for index, split in enumerate(model.SENSE_SPLITS + [vdd_mv / 1e3]):
        parameters[f"sense_mv_{index}"] = split * 1e3
        parameters[f"sense1_ns_{index}"] = 0.3 - 0.02 * index
        parameters[f"sense0_ns_{index}"] = 0.25 - 0.02 * index
    parameters.update(out1_ns=0.2, out0_ns=0.15, write1_ns=0.4, write0_ns=0.35)
    lines = [f"corner {corner}"] if corner else []
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def test_model_read_time_known_answer(icarus):
    folder, binaries = icarus
    known_timing(folder / "timing.txt")
    text = run_vvp(binaries["read_tb"], f"+timing={folder / 'timing.txt'}")
    assert "ERROR" not in text
    figures = model.read_figures(text, ["model_read0_ns", "model_read1_ns", "read_errors"])
    # SAE 2.2 ns after the wordline: reading 1 the split is full (1200 mV), reading 0 it is 1080 mV.
    assert figures["model_read1_ns"] == pytest.approx(2.5 + 0.6 + 0.22 + 0.2, abs=1e-3)
    assert figures["model_read0_ns"] == pytest.approx(2.5 + 0.6 + (0.19 - 0.02 * 580 / 700) + 0.15, abs=1e-3)
    assert figures["read_errors"] == 0


@pytest.mark.parametrize("corner, arguments, message", [
    ("ss", ["+corner=tt"], "was measured at corner ss, but +corner=tt"),
    (None, ["+corner=tt"], "names no corner"),
    ("typical", [], "names corner typical, which is not one of"),
])
def test_model_rejects_a_timing_file_of_another_or_no_corner(icarus, corner, arguments, message):
    folder, binaries = icarus
    known_timing(folder / "corner.txt", corner=corner)
    text = run_vvp(binaries["read_tb"], f"+timing={folder / 'corner.txt'}", *arguments)
    assert "ERROR" in text and message in text
    assert "every delay is zero" in text


@pytest.mark.parametrize("arguments", [["+corner=ss"], []])
def test_model_takes_a_timing_file_of_its_corner(icarus, arguments):
    folder, binaries = icarus
    known_timing(folder / "ss.txt", corner="ss")
    text = run_vvp(binaries["read_tb"], f"+timing={folder / 'ss.txt'}", *arguments)
    assert "ERROR" not in text
    assert model.read_figures(text, ["read_errors"])["read_errors"] == 0


def test_model_without_timing_reads_at_the_phase_edge(icarus):
    _, binaries = icarus
    text = run_vvp(binaries["read_tb"])
    assert "every delay is zero" in text
    assert model.read_figures(text, ["model_read1_ns"])["model_read1_ns"] == pytest.approx(2.5)


def test_model_rejects_a_short_timing_file(icarus):
    _, binaries = icarus
    text = run_vvp(binaries["read_tb"], f"+timing={ROOT / 'tests' / 'cases' / 'model_timing_short.txt'}")
    assert "is not 'name value': sae_ns zero" in text
    assert "has no out1_ns" in text


def test_upsets_follow_the_table(icarus):
    _, binaries = icarus
    text = run_vvp(binaries["check_tb"], "+case=good", f"+qcrit={TABLE}")
    assert "ERROR" not in text
    assert model.read_figures(text, ["check_failures"])["check_failures"] == 0


@pytest.mark.parametrize("case, arguments, message", [
    ("x_address", [], "A is xxxx at the CLK50 edge"),
    ("x_ce", [], "CE is x at the CLK50 edge"),
    ("x_we", [], "WE is x at the CLK50 edge at 100.000 ns"),
    ("late_address", [], "A changed 0.500 ns before the CLK50 edge"),
    ("late_data", [], "D changed 0.500 ns before the CLK50 edge"),
    ("address_in_window", [], "A changed to 0100 at 105.000 ns, inside the hold window"),
    ("data_in_window", [], "D changed at 105.000 ns, inside the hold window"),
    ("misaligned", [], "1.000 ns after the CLK400 rising edge at 60.000 ns"),
    ("negative_charge", [], "UPSET_FC = -1"),
    ("nan_charge", [], "UPSET_FC = nan"),
    ("infinite_charge", [], "UPSET_FC = inf"),
    ("no_nodes", [], "UPSET_NODES = 0000"),
    ("three_nodes", [], "UPSET_NODES = 0111"),
    ("missing_case", [], "has no case I2 storing 1 at tt"),
    ("failed_case", [], "its search failed"),
    ("upset_from_x", [], "UPSET rose from x"),
    ("table", ["+qcrit=tests/cases/absent.csv"], "can't be read"),
    ("table", ["+corner=ff"], "has no row for corner ff"),
    ("table", ["+corner=typical"], "+corner=typical is not one of"),
    ("table", ["+qcrit=tests/cases/model_qcrit_garbled.csv"], "pairs charge '20.5' with above 'none'"),
])
def test_bad_input_gets_an_error(icarus, case, arguments, message):
    _, binaries = icarus
    if not any(argument.startswith("+qcrit") for argument in arguments):
        arguments = arguments + [f"+qcrit={TABLE}"]
    text = run_vvp(binaries["check_tb"], f"+case={case}", *arguments)
    assert "ERROR" in text and message in text
