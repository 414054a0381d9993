"""char/liberty_read.py: pin figures, template indices, tables of one and no variables, arcs, power and the kit."""
import os
import sys

import pytest

from conftest import KIT, ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
from liberty_read import LibertyReadError, read_liberty  # noqa: E402

HAND = os.path.join(ROOT, "tests", "cases", "liberty", "hand.lib")
KIT_TYP = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def hand():
    return read_liberty(HAND)


def hand_with(tmp_path, old, new):
    with open(HAND) as f:
        text = f.read()
    assert text.count(old) == 1
    (tmp_path / "hand.lib").write_text(text.replace(old, new))
    return read_liberty(str(tmp_path / "hand.lib"))


# Pin figures

def test_pin_figures_and_ranges():
    cells = hand()
    assert cells["inv"]["figures"]["A"] == {
        "capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019,
        "rise_capacitance_range": (0.0018, 0.0024), "fall_capacitance_range": (0.0017, 0.0022)}
    assert cells["inv"]["pins"] == {"A": 0.002}
    assert cells["dff"]["figures"]["CLK"] == {"capacitance": 0.0015}
    assert cells["inv"]["figures"]["Y"] == {}


@pytest.mark.parametrize("old, new, message", [
    ("(0.0018, 0.0024)", "(0.0018, 0.0021, 0.0024)", "inv/A rise_capacitance_range: 3 values, not 2"),
    ("(0.0018, 0.0024)", "(0.0018)", "inv/A rise_capacitance_range: 1 values, not 2"),
    ("(0.0017, 0.0022)", "(0.0017, 0.0o22)", "inv/A fall_capacitance_range: '0.0017, 0.0o22' is not a list"),
    ("capacitance : 0.002;", "capacitance : 0.0o2;", "inv/A capacitance: '0.0o2' is not a list of numbers"),
])
def test_unusable_pin_figure_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyReadError, match=message):
        hand_with(tmp_path, old, new)


@pytest.mark.parametrize("value", ['""', '"0.002 0.003"'])
def test_capacitance_of_other_than_one_number_fails(tmp_path, value):
    with pytest.raises(LibertyReadError, match="inv/A capacitance"):
        hand_with(tmp_path, "capacitance : 0.002;", f"capacitance : {value};")


def test_range_greatest_first_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="inv/A rise_capacitance_range"):
        hand_with(tmp_path, "(0.0018, 0.0024)", "(0.0024, 0.0018)")


# Tables

def test_table_takes_the_template_indices_unless_it_has_its_own():
    arc = hand()["inv"]["arcs"]["A", "Y"]
    assert arc["cell_rise"] == ([0.01, 0.02], [0.001, 0.011], [[0.010, 0.020], [0.012, 0.022]])
    assert arc["cell_fall"] == ([0.05, 0.06], [0.003, 0.013], [[0.005, 0.015], [0.007, 0.017]])


def test_power_template_gives_the_indices():
    rise = hand()["inv"]["power"]["A", "Y"]["rise_power"]
    assert rise == ([0.01, 0.02], [0.002, 0.022], [[0.1, 0.2], [0.3, 0.4]])


def test_table_of_one_variable_and_scalar():
    cells = hand()
    constraints = cells["dff"]["constraints"]
    assert constraints["CLK", "CLK", "min_pulse_width"]["rise_constraint"] == ([0.01, 0.02, 0.04], [], [[0.1, 0.2, 0.3]])
    assert constraints["CLK", "D", "setup_rising"]["rise_constraint"] == ([], [], [[0.03]])


@pytest.mark.parametrize("old, new, message", [
    ('    index_1 ("0.01, 0.02, 0.04");\n', "", "rise_constraint lacks an index, and its template pulse_3 gives none"),
    ("cell_rise (delay_2x2)", "cell_rise (nokit)", "cell_rise lacks an index, and its template nokit gives none"),
    ('"0.1, 0.2, 0.3"', '"0.1, 0.2"', "CLK rise_constraint is 1 rows for one of 3"),
    ('"0.1, 0.2, 0.3"', '"0.1, 0.2, 0.3, 0.4"', "CLK rise_constraint is 1 rows for one of 3"),
    ('"0.1, 0.2, 0.3"', '"0.1, 0.2, 0.3", "0.1, 0.2, 0.3"', "CLK rise_constraint is 2 rows for one of 3"),
    ('values ("0.03")', 'values ("0.03, 0.04")', "D rise_constraint is a scalar of 2 values"),
    ('values ("0.03")', 'values ("0.03", "0.04")', "D rise_constraint is a scalar of 2 values"),
    ('"0.012, 0.022"', '"0.012"', "inv/Y cell_rise is 2 rows for 2 x 2"),
    ('"0.012, 0.022"', '"0.012, 0.0x2"', "inv/Y cell_rise: '0.012, 0.0x2' is not a list of numbers"),
])
def test_unusable_table_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyReadError, match=message):
        hand_with(tmp_path, old, new)


# Arcs and power

def test_constraint_arcs_have_no_sense():
    cell = hand()["dff"]
    assert cell["constraints"]["CLK", "D", "setup_rising"]["sense"] is None
    assert cell["constraints"]["CLK", "CLK", "min_pulse_width"]["sense"] is None
    assert (cell["arcs"]["CLK", "Q"]["type"], cell["arcs"]["CLK", "Q"]["sense"]) == ("rising_edge", "non_unate")
    assert set(cell["arcs"]) == {("CLK", "Q")}


@pytest.mark.parametrize("new", ["", "timing_type : combinational;"])
def test_combinational_arc_without_sense_fails(tmp_path, new):
    with pytest.raises(LibertyReadError, match="inv/Y has a timing group without related_pin or timing_sense"):
        hand_with(tmp_path, "timing_sense : negative_unate;", new)


def test_power_keyed_by_related_pin_and_pin():
    cells = hand()
    assert list(cells["inv"]["power"]) == [("A", "Y")]
    assert cells["inv"]["power"]["A", "Y"]["fall_power"] == ([], [], [[0.5]])
    assert cells["dff"]["power"] == {}


# The kit

@pytest.fixture(scope="module")
def kit():
    return read_liberty(KIT_TYP)


def test_kit_reads_whole(kit):
    assert len(kit) == 84


def test_kit_inverter_pin(kit):
    assert kit["sg13g2_inv_1"]["pins"] == {"A": 0.00286745}
    assert kit["sg13g2_inv_1"]["figures"]["A"]["rise_capacitance_range"] == (0.00257641, 0.00326597)
    assert kit["sg13g2_inv_1"]["figures"]["A"]["fall_capacitance"] == 0.00281571


def test_kit_inverter_tables(kit):
    arc, power = kit["sg13g2_inv_1"]["arcs"]["A", "Y"], kit["sg13g2_inv_1"]["power"]["A", "Y"]
    assert arc["sense"] == "negative_unate"
    assert arc["cell_rise"][:2] == (SLEWS, LOADS)
    assert (arc["cell_rise"][2][0][0], arc["cell_rise"][2][6][6]) == (0.0205647, 2.05537)
    assert arc["fall_transition"][2][3][2] == 0.189243
    assert power["rise_power"][2][0][1] == 0.00195253


def test_missing_file_fails():
    with pytest.raises(LibertyReadError, match="nokit.lib: No such file"):
        read_liberty(os.path.join(ROOT, "tests", "cases", "liberty", "nokit.lib"))


def test_pin_pair_with_two_arcs_has_none(tmp_path):
    """A second group from A to Y, as a state-dependent arc would give, leaves the pair out."""
    second = ('      timing () {\n        related_pin : "A";\n        timing_sense : negative_unate;\n'
              '        when : "B";\n        cell_rise (scalar) {\n          values ("0.9");\n        }\n      }\n'
              '      internal_power () {\n        related_pin : "A";\n        rise_power (scalar) {\n'
              '          values ("0.9");\n        }\n      }\n')
    cells = hand_with(tmp_path, "      internal_power () {\n        related_pin : \"A\";",
                      second + "      internal_power () {\n        related_pin : \"A\";")
    assert ("A", "Y") not in cells["inv"]["arcs"]
    assert ("A", "Y") not in cells["inv"]["power"]


# Units

@pytest.mark.parametrize("units", ['time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n',
                                   'time_unit : "1ns";\n', "capacitive_load_unit (1, pf);\n"])
def test_library_in_ns_and_pf_reads(tmp_path, units):
    cells = hand_with(tmp_path, "library (hand) {\n", "library (hand) {\n  " + units)
    assert cells["inv"]["pins"]["A"] == pytest.approx(0.002)


@pytest.mark.parametrize("units, message", [
    ('time_unit : "1ps";\n', "time_unit 1ps, not 1ns"),
    ("capacitive_load_unit (1, ff);\n", "capacitive_load_unit \\(1,ff\\), not \\(1, pf\\)"),
    ("capacitive_load_unit (10, pf);\n", "capacitive_load_unit \\(10,pf\\)"),
])
def test_library_in_other_units_fails(tmp_path, units, message):
    with pytest.raises(LibertyReadError, match=message):
        hand_with(tmp_path, "library (hand) {\n", "library (hand) {\n  " + units)
