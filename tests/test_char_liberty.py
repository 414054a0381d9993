"""char/liberty_text.py: lookup tables, ranges, pg_pins and cell groups."""
import math
import os
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
import liberty_text  # noqa: E402
from liberty_text import CellFigures, Corner, LibertyError, Thresholds  # noqa: E402

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CORNER = Corner("typ_1p20V_27C", "tt", 1.2, 27, 0.68)


def grid(scale=1.0):
    return [[scale * (1 + i) * (1 + 10 * j) for j in range(7)] for i in range(7)]


def table_rows(lines):
    return [[float(word) for word in row.split(",")]
            for row in re.findall(r'^\s+"([^"]*)",? \\$', "\n".join(lines), re.M)]


def logic_cell(rise_capacitance=(0.003, 0.004), leakage=(("!A", 40.0), ("A", 80.0))):
    tables = {name: grid() for name in liberty_text.TIMING_TABLES + liberty_text.POWER_TABLES}
    return CellFigures("bu_inv1", 6.048, "logic", "A", "Y", "!A", "negative_unate", SLEWS, LOADS, tables,
                       list(rise_capacitance), [0.0031, 0.0032], list(leakage))


def library(cells):
    return liberty_text.library("bulkrow", CORNER, Thresholds(), SLEWS, LOADS, cells, "test")


# Tables

def test_table_holds_every_value_in_place():
    values = grid()
    lines = liberty_text.table("cell_rise", "delay_7x7", SLEWS, LOADS, values, 8)
    assert lines[0] == "        cell_rise (delay_7x7) {"
    assert lines[1] == '          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");'
    assert lines[2] == '          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");'
    assert table_rows(lines) == values
    assert lines[-2:] == ["          );", "        }"]
    assert lines[-3].endswith('" \\')


@pytest.mark.parametrize("garble, message", [
    (lambda v: v[3].__setitem__(4, None), "row 3: None is not a number"),
    (lambda v: v[0].__setitem__(0, "0.02"), "'0.02' is not a number"),
    (lambda v: v[6].__setitem__(6, math.nan), "nan is not a finite number"),
    (lambda v: v[2].__setitem__(1, math.inf), "inf is not a finite number"),
    (lambda v: v[1].__setitem__(1, True), "True is not a number"),
    (lambda v: v[5].pop(), "row 5 holds 6 values for 7"),
    (lambda v: v[5].append(1.0), "row 5 holds 8 values for 7"),
    (lambda v: v.pop(), "6 rows for 7"),
    (lambda v: v.append([1.0] * 7), "8 rows for 7"),
])
def test_garbled_or_missing_value_fails(garble, message):
    values = grid()
    garble(values)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty_text.table("cell_rise", "delay_7x7", SLEWS, LOADS, values, 8)


@pytest.mark.parametrize("index", [(0.1, 0.1, 0.3), (0.3, 0.2, 0.1), (0.1,)])
def test_index_that_does_not_increase_fails(index):
    values = [[1.0] * 3 for _ in index]
    with pytest.raises(LibertyError):
        liberty_text.table("cell_rise", "delay_7x7", index, (0.1, 0.2, 0.3), values, 8)


def test_negative_zero_is_written_as_zero():
    assert liberty_text.number(-0.0) == "0"
    assert liberty_text.number(-1e-9) == "-1e-09"


# Least, greatest and mean

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_span_in_both_orders(values):
    assert liberty_text.span(values) == (1.0, 2.0)


@pytest.mark.parametrize("values", [[40.0, 80.0], [80.0, 40.0]])
def test_mean_in_both_orders(values):
    assert liberty_text.mean(values) == 60.0


def test_empty_span_or_mean_fails():
    with pytest.raises(LibertyError):
        liberty_text.span([])
    with pytest.raises(LibertyError):
        liberty_text.mean([])


@pytest.mark.parametrize("capacitances", [(0.003, 0.004), (0.004, 0.003)])
def test_capacitance_range_in_both_orders(capacitances):
    text = library([logic_cell(rise_capacitance=capacitances)])
    assert "rise_capacitance : 0.0035;" in text
    assert "rise_capacitance_range (0.003, 0.004);" in text
    assert "      capacitance : 0.003325;" in text


@pytest.mark.parametrize("leakage", [(("!A", 40.0), ("A", 80.0)), (("A", 80.0), ("!A", 40.0))])
def test_cell_leakage_in_both_orders(leakage):
    text = library([logic_cell(leakage=leakage)])
    assert "cell_leakage_power : 60;" in text
    assert re.search(r'when : "!A";\s+value : 40;', text)
    assert re.search(r'when : "A";\s+value : 80;', text)


# Cells and header

def test_physical_cell_has_area_and_pg_pins_only():
    text = library([CellFigures("bu_fill1", 2.016, "physical")])
    cell = text[text.index("cell (bu_fill1)"):]
    assert "area : 2.016;" in cell
    assert "pin (" not in cell.replace("pg_pin (", "")
    assert "leakage" not in cell
    for name, kind in (("VBIAS", "primary_power"), ("VDD", "primary_power"), ("VSS", "primary_ground")):
        assert re.search(rf"pg_pin \({name}\) {{\s+pg_type : {kind};\s+voltage_name : {name};", cell)


def test_header_declares_thresholds_and_vbias():
    text = library([CellFigures("bu_fill1", 2.016, "physical")])
    assert text.startswith("/* test */\nlibrary (bulkrow_typ_1p20V_27C) {")
    for edge in ("rise", "fall"):
        assert f"input_threshold_pct_{edge} : 50;" in text
        assert f"output_threshold_pct_{edge} : 50;" in text
        assert f"slew_lower_threshold_pct_{edge} : 20;" in text
        assert f"slew_upper_threshold_pct_{edge} : 80;" in text
    assert "voltage_map (VBIAS, 0.68);" in text
    assert "voltage_map (VDD, 1.2);" in text
    assert "nom_temperature : 27;" in text


def test_tie_cell_has_a_constant_function():
    tie = CellFigures("bu_tiehi", 8.064, "tie", output="HI", function="1", leakage=[("", 5.0)])
    text = library([tie])
    assert re.search(r'pin \(HI\) {\s+direction : output;\s+function : "1";', text)
    assert "timing ()" not in text
    assert "when :" not in text


def test_logic_cell_arc_and_energy():
    text = library([logic_cell()])
    assert 'related_pin : "A";' in text
    assert "timing_sense : negative_unate;" in text
    for name in liberty_text.TIMING_TABLES:
        assert f"{name} (delay_7x7)" in text
    for name in liberty_text.POWER_TABLES:
        assert f"{name} (energy_7x7)" in text
    assert "max_capacitance : 0.3;" in text
    assert "max_transition : 2.5074;" in text


def test_missing_table_fails():
    cell = logic_cell()
    del cell.tables["fall_power"]
    with pytest.raises(LibertyError, match="no fall_power table"):
        library([cell])


def test_cell_without_leakage_fails():
    with pytest.raises(LibertyError, match="no leakage state"):
        library([logic_cell(leakage=())])


@pytest.mark.parametrize("area", [0, -1.0, math.nan])
def test_cell_without_area_fails(area):
    with pytest.raises(LibertyError, match="area"):
        library([CellFigures("bu_fill1", area, "physical")])


def test_unknown_kind_fails():
    with pytest.raises(LibertyError, match="unknown kind"):
        library([CellFigures("bu_fill1", 2.016, "filler")])
