"""bu_esdin_diff's Liberty entry: its pads' capacitance from the extracted netlist, and its text."""
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import liberty_text  # noqa: E402
from characterise import CharError  # noqa: E402
from liberty_text import CellFigures, Corner, LibertyError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "block")
PEX = os.path.join(ROOT, "build", "pex", "bu_esdin_diff.spice")
TYP = Corner("typ_1p20V_27C", "tt", 1.2, 27, math.nan)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, math.nan)


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def case(name):
    return os.path.join(CASES, name)


def committed(corner, pin):
    with open(os.path.join(ROOT, "lib", f"bulkrow_{corner}.lib")) as f:
        text = f.read()
    cell = text[text.index("cell (bu_esdin_diff)"):]
    return float(re.search(rf"pin \({pin}\) \{{.*?capacitance : (\S+);", cell, re.S).group(1))


def reported(corner, temp, column):
    """A figure of reports/esd.md, by corner, temperature and column."""
    with open(os.path.join(ROOT, "reports", "esd.md")) as f:
        lines = [line.split("|")[1:-1] for line in f if line.startswith(f"| {corner} | {temp} |")]
    header = ["corner", "T (C)", "leak_p_na", "leak_n_na", "cadd_p_ff", "cadd_n_ff"]
    return float(lines[0][header.index(column)])


# ports and AC points

def test_ports_of_the_extracted_netlist():
    assert characterise.esd_ports(PEX) == ["VDD", "PADP", "PADN", "VSS"]


def test_ports_in_another_order_are_read_as_they_stand():
    assert characterise.esd_ports(case("pad_esd_ports_swapped.spice")) == ["PADN", "VSS", "PADP", "VDD"]


@pytest.mark.parametrize("path, message", [
    (os.path.join(CASES, "pad_esd_extra_port.spice"), "not PADP PADN VDD VSS"),
    (os.path.join(ROOT, "tests", "cases", "char", "bu_inv1_no_vbias.spice"), "no .subckt bu_esdin_diff"),
    (os.path.join(CASES, "nokit.spice"), "No such file"),
])
def test_unusable_netlist_fails(path, message):
    with pytest.raises(CharError, match=message):
        characterise.esd_ports(path)


def test_ac_point_takes_the_real_column_of_each_vector():
    assert characterise.read_ac_point(case("pad_esd_ac.txt"), ["c_padp", "c_padn"]) == \
        {"c_padp": 7.71080994e-14, "c_padn": 8.0454e-14}


@pytest.mark.parametrize("name, names, message", [
    ("pad_esd_ac_garbled.txt", ["c_padp"], "is not a number"),
    ("pad_esd_ac_two_rows.txt", ["c_padp"], "2 data rows"),
    ("pad_esd_ac_zero.txt", ["c_padp"], "c_padp = 0"),
    ("pad_esd_ac.txt", ["c_padq"], "no c_padq"),
])
def test_unusable_ac_point_fails(name, names, message):
    with pytest.raises(CharError, match=message):
        characterise.read_ac_point(case(name), names)


def test_diode_models_of_every_process():
    assert characterise.DIODE_CORNERS == {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt",
                                          "fs": "dio_tt"}
    assert set(characterise.DIODE_CORNERS) == set(characterise.PROCESSES)


def test_unknown_process_fails(tmp_path):
    corner = Corner("odd", "nokit", 1.2, 27, math.nan)
    with pytest.raises(CharError, match="no diode models for process 'nokit'"):
        characterise.esd_job(str(tmp_path), corner, PEX, characterise.esd_ports(PEX))


# ngspice

def test_each_pad_gets_its_own_capacitance_in_either_port_order(tmp_path):
    path = case("pad_esd_ports_swapped.spice")
    found = characterise.esd_job(str(tmp_path), TYP, path, characterise.esd_ports(path))
    assert found["PADP"] == pytest.approx(70e-15, rel=1e-4)
    assert found["PADN"] == pytest.approx(90e-15, rel=1e-4)


@pytest.mark.parametrize("corner, temp", [(TYP, 27), (SLOW, 125)])
def test_extracted_pads_match_the_committed_liberty_and_the_bench(tmp_path, corner, temp):
    found = characterise.esd_job(str(tmp_path), corner, PEX, characterise.esd_ports(PEX))
    for pad, column in (("PADP", "cadd_p_ff"), ("PADN", "cadd_n_ff")):
        assert liberty_text.number(found[pad] * 1e12) == liberty_text.number(committed(corner.name, pad))
        assert found[pad] * 1e15 == pytest.approx(reported(corner.name, temp, column), abs=0.05)


# Liberty text

def esd_cell(capacitance):
    return CellFigures("bu_esdin_diff", 1895.04, "pads", pad_capacitance=capacitance)


def test_pad_cell_has_its_pins_capacitance_and_no_arc():
    lines = liberty_text.cell_lines(esd_cell({"PADP": 0.0771, "PADN": 0.0805}), 2.5)
    text = "\n".join(lines)
    assert "    pin (PADP) {\n      direction : inout;" in text
    assert re.search(r"pin \(PADP\).*?capacitance : 0.0771;", text, re.S)
    assert re.search(r"pin \(PADN\).*?capacitance : 0.0805;", text, re.S)
    assert re.findall(r"pg_pin \((\w+)\)", text) == ["VDD", "VSS"]
    assert "timing" not in text and "VBIAS" not in text


@pytest.mark.parametrize("capacitance, message", [
    ({}, "no pad capacitance"),
    ({"PADP": 0.0}, "capacitance 0"),
    ({"PADP": -0.07}, "capacitance -0.07"),
    ({"PADP": math.nan}, "not a finite number"),
])
def test_pad_cell_without_a_usable_capacitance_fails(capacitance, message):
    with pytest.raises(LibertyError, match=message):
        liberty_text.cell_lines(esd_cell(capacitance), 2.5)


def test_committed_liberty_reads_in_opensta_without_a_warning(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {os.path.join(ROOT, 'lib', name)}\n"
                              for name in sorted(os.listdir(os.path.join(ROOT, "lib")))))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Warning" not in result.stdout + result.stderr
