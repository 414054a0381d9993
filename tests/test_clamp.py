"""bu_clamp as built: the device, our buses against the strike rule, the substrate tie and the LEF."""
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

import clampcell as C
from conftest import ROOT, load_module

GDS = os.path.join(ROOT, "build", "gds", "bu_clamp.gds")
PCELLS = os.path.join(ROOT, "build", "pcells")
LEF = os.path.join(ROOT, "lef", "bu_clamp.lef")
RULE = os.path.join(ROOT, "block", "esd_rule.py")
ACTIV, PSD, NWELL, METAL3 = (1, 0), (14, 0), (31, 0), (30, 0)

esd_rule = load_module(os.path.join("block", "esd_rule.py"))


def rule(*args):
    return subprocess.run([sys.executable, RULE, *args], capture_output=True, text=True, cwd=ROOT)


def region(layout, cell, spec, flat=True):
    index = layout.find_layer(*spec)
    assert index is not None, f"no layer {spec}"
    return db.Region(cell.begin_shapes_rec(index) if flat else cell.shapes(index)).merged()


@pytest.fixture(scope="module")
def built():
    layout = db.Layout()
    layout.read(GDS)
    return layout, layout.top_cell()


# The cell

def test_one_nmoscl_2_is_the_only_subcell(built):
    layout, top = built
    assert [inst.cell.name for inst in top.each_inst()] == ["nmoscl_2"]


def test_size_is_whole_sites_and_rows(built):
    layout, top = built
    cell = C.build(PCELLS)
    assert (cell.width, cell.height) == (pytest.approx(38.40), pytest.approx(25.20))
    assert top.dbbox() == db.DBox(0, 0, cell.width, cell.height)


def test_lef_pins_are_the_buses():
    cell = C.build(PCELLS)
    text = open(LEF).read()
    for net, _typ, bus in cell.labels:
        pin = re.search(rf"PIN {net}\b.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", text, re.S)
        assert pin, net
        assert [float(v) for v in pin.groups()] == pytest.approx([bus.left, bus.bottom, bus.right, bus.top])


def test_substrate_tie_lies_outside_the_well(built):
    layout, top = built
    tap = region(layout, top, ACTIV, flat=False) & region(layout, top, PSD)
    assert not tap.is_empty()
    assert (tap & region(layout, top, NWELL)).is_empty()


def test_extracted_netlist_has_no_floating_substrate():
    text = open(os.path.join(ROOT, "build", "pex", "bu_clamp.spice")).read()
    assert re.search(r"^\.SUBCKT bu_clamp VDD VSS\s*$", text, re.M | re.I), "the substrate is a port of its own"


@pytest.mark.parametrize("drop, says", [("all", "no Metal3 pins"), ("VDD", "0 Metal3 pins labelled VDD")])
def test_device_without_pins_is_refused(tmp_path, drop, says):
    layout = db.Layout()
    layout.read(os.path.join(PCELLS, "nmoscl_2.gds"))
    index = layout.find_layer(*C.METAL3_PIN)
    if drop == "all":
        layout.clear_layer(index)
    else:
        cell = layout.cell("nmoscl_2")
        upper = max(cell.shapes(index).each(), key=lambda shape: shape.dbbox().top)
        cell.shapes(index).erase(upper)
    layout.write(str(tmp_path / "nmoscl_2.gds"))
    with pytest.raises(ValueError, match=says):
        C.build(str(tmp_path))


def test_tie_that_reaches_the_device_is_refused(monkeypatch):
    monkeypatch.setattr(C, "TAP", 2.0)
    with pytest.raises(ValueError, match="substrate tie reaches"):
        C.build(PCELLS)


# Our wiring against the strike rule

def test_bus_narrower_than_the_rule_is_refused(monkeypatch):
    C.check_bus(2.52)
    with pytest.raises(ValueError, match="narrower than the strike rule"):
        C.check_bus(2.515)
    monkeypatch.setattr(C, "BUS", 2.515)
    with pytest.raises(ValueError, match="narrower than the strike rule"):
        C.build(PCELLS)


def test_strike_path_of_the_built_cell():
    rows = esd_rule.clamp_path(GDS, "bu_clamp")
    assert [(net, bus, via2, via1) for net, _device, _x, bus, via2, via1 in rows] == [
        ("VDD", 4.51, 360, 590), ("VSS", 4.0, 420, 420)]
    assert esd_rule.short_clamp_rows(rows) == []


@pytest.mark.parametrize("bus, via2, via1, short", [
    (2.52, 342, 342, False), (2.515, 342, 342, True), (2.52, 341, 342, True), (2.52, 342, 341, True)])
def test_one_step_short_of_the_rule_fails(bus, via2, via1, short):
    row = ("VSS", "nmoscl_2", 0.0, bus, via2, via1)
    assert esd_rule.short_clamp_rows([row]) == ([row] if short else [])


@pytest.mark.parametrize("rows", [[("VSS", "nmoscl_2", 0.0, 4.0, 420)], [("VSS", "nmoscl_2", 0.0, 4.0, 420, -1)]])
def test_garbled_clamp_row_fails(rows):
    with pytest.raises(esd_rule.RuleError, match="garbled"):
        esd_rule.short_clamp_rows(rows)


def narrowed(tmp_path, net, height_um):
    """A copy of the built cell whose bus of net is cut to height_um from its outer edge."""
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    index = layout.find_layer(*METAL3)
    bus = next(b for n, _typ, b in C.build(PCELLS).labels if n == net)
    for shape in list(top.shapes(index).each()):
        box = shape.dbbox()
        if box == bus:
            keep = db.DBox(box.left, box.top - height_um, box.right, box.top) if net == "VSS" else \
                db.DBox(box.left, box.bottom, box.right, box.bottom + height_um)
            shape.box = keep.to_itype(layout.dbu)
    path = str(tmp_path / "bu_clamp.gds")
    layout.write(path)
    return path


def test_command_line_passes_the_built_cell():
    result = rule("--clamp", GDS, "--name", "bu_clamp")
    assert result.returncode == 0, result.stderr
    assert "VSS terminal: our Metal3 4 um (rule 2.52), Via2 420 and Via1 420 (rule 342)" in result.stdout


def test_command_line_fails_a_bus_one_step_too_narrow(tmp_path):
    # The PCell's own VDD bar lies under ours, so only the VSS bus can be narrowed
    result = rule("--clamp", narrowed(tmp_path, "VSS", 2.515), "--name", "bu_clamp")
    assert result.returncode == 1
    assert re.search(r"VSS terminal: our Metal3 2\.515 um .* SHORT", result.stdout)


@pytest.mark.parametrize("what", ["missing", "garbled", "no clamp"])
def test_command_line_cannot_judge(tmp_path, what):
    path = tmp_path / "bu_clamp.gds"
    if what == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbled")
    elif what == "no clamp":
        path = os.path.join(ROOT, "build", "gds", "bu_inv1.gds")
    result = rule("--clamp", str(path), "--name", "bu_inv1" if what == "no clamp" else "bu_clamp")
    assert result.returncode == 2
    assert "esd rule:" in result.stderr
