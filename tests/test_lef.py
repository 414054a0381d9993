"""Antenna gate and diffusion areas that lef/write_lef.py writes."""
import os
import re
import subprocess
import sys

import pytest

import template as T
import rowcells as R
from conftest import ROOT, write_lef_module

W = write_lef_module()


def pins(text):
    """{pin: the lines between its USE and its PORT}."""
    blocks = re.findall(r"^  PIN (\S+)\n(.*?)^    PORT\n", text, re.S | re.M)
    assert blocks, "no PIN found"
    heads = ("DIRECTION", "USE", "SHAPE")
    return {name: [line for line in body.splitlines() if not line.lstrip().startswith(heads)]
            for name, body in blocks}


def made_up():
    """An empty frame under a name no row cell has."""
    c = R.Cell("bu_fill4")
    c.name = "bu_madeup"
    R.frame(c)
    return c


def reordered(cell):
    copy = made_up()
    copy.shapes = list(reversed(cell.shapes))
    copy.ports = list(reversed(cell.ports))
    return copy


# hand values, nm and nm2

GATE_A = (740 + 1120) * 130     # one gate over the NMOS (W 0.74) and PMOS (W 1.12) rows, L 0.13


@pytest.mark.parametrize("cell", ["bu_inv1", "bu_buf2"])
def test_gate_area_of_a(cell):
    assert GATE_A == 241800
    assert W.antenna_areas(R.build(cell))["A"] == (GATE_A, 0)
    assert pins(W.macro_lef(R.build(cell)))["A"] == [
        "    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"]


def test_drain_area_of_inv1_y():
    # gate at x 0.720, drain column at 0.975: Activ from the gate edge 0.720 + 0.065
    # to the column's enclosure 0.975 + 0.080 + 0.070, over both rows
    drain = (1125 - 785) * (740 + 1120)
    assert drain == 632400
    assert W.antenna_areas(R.build("bu_inv1"))["Y"] == (0, drain)
    assert pins(W.macro_lef(R.build("bu_inv1")))["Y"] == [
        "    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;"]


def test_drain_area_of_buf2_x():
    # X column at x 1.355 between the stage-2 gates at 1.100 and 1.610:
    # Activ from 1.100 + 0.065 to 1.610 - 0.065, over both rows
    drain = (1545 - 1165) * (740 + 1120)
    assert drain == 706800
    assert W.antenna_areas(R.build("bu_buf2"))["X"] == (0, drain)
    assert pins(W.macro_lef(R.build("bu_buf2")))["X"] == [
        "    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;"]


@pytest.mark.parametrize("cell, pin, gate, drain", [
    ("bu_tiehi", "HI", 130 * 740, 340 * 1120),     # drives the NMOS gate, is the PMOS drain
    ("bu_tielo", "LO", 130 * 1120, 340 * 740),     # drives the PMOS gate, is the NMOS drain
])
def test_tie_output_has_both_areas(cell, pin, gate, drain):
    assert W.antenna_areas(R.build(cell))[pin] == (gate, drain)
    assert pins(W.macro_lef(R.build(cell)))[pin] == [
        f"    ANTENNADIFFAREA {W.area_text(drain)} LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        f"      ANTENNAGATEAREA {W.area_text(gate)} LAYER Metal1 ;"]


@pytest.mark.parametrize("cell", T.ROW_CELLS)
def test_only_signal_pins_have_antenna_lines(cell):
    text = W.macro_lef(R.build(cell))
    for name, lines in pins(text).items():
        if name in ("VDD", "VSS", "VBIAS"):
            assert lines == [], name
        else:
            assert lines and all("ANTENNA" in line for line in lines), name


# made-up cells

def test_diode_input_has_only_diffusion_area():
    c = made_up()
    R.diff_row(c, "n", 0.30, 0.80, T.NMOS_Y)
    R.contact_column(c, "n", 0.55, T.NMOS_Y, "A")
    R.signal_pin(c, "A", (0.47, 1.00), (0.63, 2.00), "INPUT")
    assert pins(W.macro_lef(c))["A"] == ["    ANTENNADIFFAREA 0.3700 LAYER Metal1 ;"]


def test_pin_on_no_gate_and_no_diffusion_fails():
    c = made_up()
    R.signal_pin(c, "A", (0.47, 1.00), (0.63, 2.00), "INPUT")
    with pytest.raises(ValueError, match="bu_madeup: signal pin A is on no gate and no diffusion"):
        W.macro_lef(c)


def two_unequal_transistors():
    """Gates of W 0.74 and 0.40 on A, drains of 0.22 x 0.74 and 0.62 x 0.40 on Y."""
    c = made_up()
    c.rect("ndiff", 0.20, 0.42, 0.80, 1.16)
    c.rect("pdiff", 0.20, 2.50, 1.20, 2.90)
    c.rect("poly", 0.45, 0.24, 0.58, 1.34, "A")
    c.rect("poly", 0.45, 2.32, 0.58, 3.08, "A")
    c.rect("ndc", 0.245, 0.71, 0.405, 0.87, "VSS")
    c.rect("ndc", 0.61, 0.71, 0.77, 0.87, "Y")
    c.rect("pdc", 0.245, 2.62, 0.405, 2.78, "VDD")
    c.rect("pdc", 0.81, 2.62, 0.97, 2.78, "Y")
    return c


def test_sums_are_the_same_in_both_orders():
    c = two_unequal_transistors()
    for cell in (c, reordered(c)):
        areas = W.antenna_areas(cell)
        assert areas["A"] == (130 * 740 + 130 * 400, 0)
        assert areas["Y"] == (0, 220 * 740 + 620 * 400)


def test_diffusion_without_contact_belongs_to_no_pin():
    # two NMOS in series: the piece between the gates has no contact
    c = made_up()
    c.rect("ndiff", 0.20, 0.42, 1.20, 1.16)
    c.rect("poly", 0.45, 0.24, 0.58, 1.34, "A")
    c.rect("poly", 0.82, 0.24, 0.95, 1.34, "B")
    c.rect("ndc", 0.245, 0.71, 0.405, 0.87, "VSS")
    c.rect("ndc", 0.99, 0.71, 1.15, 0.87, "Y")
    areas = W.antenna_areas(c)
    assert areas == {"A": (130 * 740, 0), "B": (130 * 740, 0),
                     "VSS": (0, 250 * 740), "Y": (0, 250 * 740)}


@pytest.mark.parametrize("typ, under, box", [
    ("poly", None, (0.45, 0.24, 0.58, 1.34)),
    ("ndc", "ndiff", (0.61, 0.71, 0.77, 0.87)),
    ("pc", "poly", (0.61, 1.60, 0.77, 1.76)),
    ("m1", None, (0.61, 1.60, 0.77, 1.76)),
    ("m2", None, (0.61, 1.60, 0.77, 1.76)),
])
def test_shape_without_net_fails(typ, under, box):
    c = made_up()
    if under:
        c.rect(under, box[0] - 0.07, box[1] - 0.07, box[2] + 0.07, box[3] + 0.07, "A")
    c.rect(typ, *box)
    with pytest.raises(ValueError, match=f"bu_madeup: {typ} rectangle without a net"):
        W.macro_lef(c)


@pytest.mark.parametrize("typ, under", [
    ("ndc", "ndiff"), ("pdc", "pdiff"), ("nsc", "nsd"), ("ptapc", "ptap"), ("pc", "poly"),
])
def test_contact_just_past_its_layer_fails(typ, under):
    c = made_up()
    c.rect(under, 0.20, 1.50, 0.60, 1.90, "Y" if under == "poly" else None)
    c.rect(typ, 0.30, 1.60, 0.60, 1.76, "Y")
    W.antenna_areas(c)
    c.shapes[-1] = (typ, 0.30, 1.60, 0.605, 1.76, "Y")
    with pytest.raises(ValueError, match=f"bu_madeup: {typ} at \\(0.300, 1.600\\) lies on no {under}"):
        W.antenna_areas(c)


def test_contact_on_the_other_diffusion_fails():
    c = made_up()
    c.rect("pdiff", 0.20, 2.50, 0.80, 3.00)
    c.rect("ndc", 0.30, 2.60, 0.46, 2.76, "Y")
    with pytest.raises(ValueError, match="bu_madeup: ndc at .* lies on no ndiff"):
        W.antenna_areas(c)


def test_contact_across_poly_fails():
    c = made_up()
    c.rect("ndiff", 0.20, 0.42, 0.80, 1.16)
    c.rect("poly", 0.45, 0.24, 0.58, 1.34, "A")
    c.rect("ndc", 0.40, 0.71, 0.56, 0.87, "Y")
    with pytest.raises(ValueError, match="bu_madeup: ndc at \\(0.400, 0.710\\) lies across poly"):
        W.antenna_areas(c)


def test_diffusion_joining_two_nets_fails():
    c = made_up()
    c.rect("ndiff", 0.20, 0.42, 0.80, 1.16)
    c.rect("ndc", 0.245, 0.71, 0.405, 0.87, "VSS")
    c.rect("ndc", 0.61, 0.71, 0.77, 0.87, "Y")
    with pytest.raises(ValueError, match="bu_madeup: one diffusion joins nets VSS and Y"):
        W.antenna_areas(c)


def test_poly_of_two_nets_touching_fails():
    c = made_up()
    c.rect("poly", 0.45, 0.24, 0.58, 1.34, "A")
    c.rect("poly", 0.585, 0.24, 0.715, 1.34, "B")
    W.antenna_areas(c)
    c.shapes[-1] = ("poly", 0.58, 0.24, 0.71, 1.34, "B")
    with pytest.raises(ValueError, match="bu_madeup: poly of A touches poly of B"):
        W.antenna_areas(c)


def test_shape_off_the_grid_fails():
    c = made_up()
    c.shapes.append(("poly", 0.45, 0.24, 0.5825, 1.34, "A"))
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        W.antenna_areas(c)


@pytest.mark.parametrize("nm2, text", [
    (241800, "0.2418"), (100025, "0.1000"), (100050, "0.1001"), (100075, "0.1001"),
])
def test_area_text_rounds_half_up(nm2, text):
    assert W.area_text(nm2) == text


# command line

def run_writer(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "lef", "write_lef.py"), *args],
                          capture_output=True, text=True)


def test_command_writes_the_named_cells(tmp_path):
    assert run_writer(str(tmp_path), "bu_inv1").returncode == 0
    assert sorted(os.listdir(tmp_path)) == ["bu_inv1.lef", "bulkrow_site.lef"]
    assert (tmp_path / "bu_inv1.lef").read_text() == W.macro_lef(R.build("bu_inv1"))


def test_command_help_and_unknown_cell(tmp_path):
    shown = run_writer("--help")
    assert shown.returncode == 0 and "OUTDIR [CELL ...]" in shown.stdout
    refused = run_writer(str(tmp_path), "bu_nosuchcell")
    assert refused.returncode == 2 and "no row cell named bu_nosuchcell" in refused.stderr
