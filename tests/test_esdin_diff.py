"""bu_esdin_diff as built: symmetry, wiring widths and the generator's refusals."""
import os
import subprocess

import klayout.db as db
import pytest

import esdcells as E
from conftest import ROOT, load_module

GDS = os.path.join(ROOT, "build", "gds", "bu_esdin_diff.gds")
PCELLS = os.path.join(ROOT, "build", "pcells")
METAL2, VIA2, METAL3 = (10, 0), (29, 0), (30, 0)
METAL3_TEXT = (30, 25)


@pytest.fixture(scope="module")
def built():
    layout = db.Layout()
    layout.read(GDS)
    return layout, layout.top_cell()


def region(layout, cell, spec, flat=True):
    index = layout.find_layer(*spec)
    assert index is not None, f"no layer {spec}"
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def test_legs_are_mirror_images(built):
    layout, top = built
    width = round(E.build(PCELLS).width / layout.dbu)
    mirror = db.Trans(db.Trans.M90, width, 0)
    for index in layout.layer_indexes():
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layout.get_info(index)

    labels = {s.text.string: s.text.trans.disp.x for s in top.shapes(layout.find_layer(*METAL3_TEXT)).each()}
    assert set(labels) == set(E.PORTS)
    assert labels["PADP"] + labels["PADN"] == width
    assert labels["PADP"] < width / 2


def test_own_discharge_path_is_no_narrower_than_the_device_terminals(built):
    layout, top = built
    least = round(E.TERMINAL_WIDTH / layout.dbu)
    for spec in (METAL2, METAL3):
        own = region(layout, top, spec, flat=False)
        assert not own.is_empty()
        assert own.width_check(least).is_empty(), f"{spec} narrower than {E.TERMINAL_WIDTH} um"
        # just past the bound: a check at one grid step more finds the 3.60 um wires
        assert not own.width_check(least + 5).is_empty()


def test_each_pad_has_the_same_via2_field(built):
    layout, top = built
    cuts = region(layout, top, VIA2)
    metal3 = region(layout, top, METAL3)
    pads = {}
    for text in top.shapes(layout.find_layer(*METAL3_TEXT)).each():
        if text.text.string.startswith("PAD"):
            piece = metal3.interacting(db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1)))
            pads[text.text.string] = (cuts & piece).count()
    assert pads["PADP"] == pads["PADN"] > 3 * 8 * 3


def test_the_kit_devices_are_the_only_subcells(built):
    layout, top = built
    names = sorted(layout.cell(i).name for i in top.each_child_cell())
    assert names == ["diodevdd_2kv", "diodevss_2kv"]
    assert sum(1 for _ in top.each_inst()) == 4


def test_too_few_rows_leave_no_room_for_the_buses(monkeypatch):
    monkeypatch.setattr(E, "HEIGHT_ROWS", 9)
    with pytest.raises(ValueError, match="no room"):
        E.build(PCELLS)
    monkeypatch.setattr(E, "HEIGHT_ROWS", 10)
    assert E.build(PCELLS).height == pytest.approx(42.0)


def test_pad_terminals_that_do_not_meet_are_refused(monkeypatch):
    # the two 3.6 um terminals overhang their devices by 2.12 and 2.08 um
    monkeypatch.setattr(E, "PAD_GAP", 4.25)
    monkeypatch.setattr(E, "EDGE", 0.40 - 3.25)
    with pytest.raises(ValueError, match="do not meet"):
        E.build(PCELLS)
    monkeypatch.setattr(E, "PAD_GAP", 4.20)
    monkeypatch.setattr(E, "EDGE", 0.40 - 3.20)
    assert E.build(PCELLS).width == pytest.approx(45.12)


def test_legs_off_centre_are_refused(monkeypatch):
    monkeypatch.setattr(E, "WIDTH_SITES", 95)
    with pytest.raises(ValueError, match="do not centre"):
        E.build(PCELLS)


def device_gds(path, pad_width=3.6, with_recog=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("diodevdd_2kv")
    um = lambda *v: db.DBox(*v)  # noqa: E731
    if with_recog:
        cell.shapes(layout.layer(99, 30)).insert(um(0, 0, 9.72, 37.05))
    cell.shapes(layout.layer(10, 2)).insert(um(-2.12, 7.755, -2.12 + pad_width, 29.315))
    cell.shapes(layout.layer(10, 2)).insert(um(7.34, 3.735, 10.94, 33.335))
    cell.shapes(layout.layer(8, 2)).insert(um(0, 0, 9.72, 1.35))
    # one contact stack from the pad terminal down to its Activ stripe
    cell.shapes(layout.layer(10, 0)).insert(um(-2.12, 7.755, 1.48, 29.315))
    cell.shapes(layout.layer(19, 0)).insert(um(0.5, 10.0, 0.69, 10.19))
    cell.shapes(layout.layer(8, 0)).insert(um(0.4, 4.43, 1.3, 32.78))
    cell.shapes(layout.layer(6, 0)).insert(um(0.6, 12.0, 0.76, 12.16))
    cell.shapes(layout.layer(1, 0)).insert(um(0.23, 4.73, 1.49, 32.51))
    layout.write(str(path))


def test_a_narrower_pad_terminal_is_refused(tmp_path):
    device_gds(tmp_path / "ok.gds")
    device = E.read_device(str(tmp_path / "ok.gds"), "diodevdd_2kv")
    assert device.pad.width() == pytest.approx(3.6)
    assert device.pad_diffusion_um2 == pytest.approx(1.26 * 27.78)
    device_gds(tmp_path / "narrow.gds", pad_width=3.595)
    with pytest.raises(ValueError, match="3.595 um wide"):
        E.read_device(str(tmp_path / "narrow.gds"), "diodevdd_2kv")


def test_a_device_without_recog_esd_or_missing_is_refused(tmp_path):
    device_gds(tmp_path / "bare.gds", with_recog=False)
    with pytest.raises(ValueError, match="one Recog.esd box"):
        E.read_device(str(tmp_path / "bare.gds"), "diodevdd_2kv")
    with pytest.raises(RuntimeError):
        E.read_device(str(tmp_path / "nokit.gds"), "diodevdd_2kv")


def test_finish_refuses_a_block_that_lost_a_device(tmp_path, built):
    finish = load_module(os.path.join("layout", "finish.py"))
    layout, top = built
    copy = db.Layout()
    copy.read(GDS)
    copy.delete_cell(copy.cell("diodevss_2kv").cell_index())
    copy.write(str(tmp_path / "lost.gds"))
    with pytest.raises(ValueError, match="holds"):
        finish.finish("bu_esdin_diff", str(tmp_path / "lost.gds"), str(tmp_path / "out.gds"))
    assert not (tmp_path / "out.gds").exists()


def test_pcells_refuses_a_model_the_kit_has_not(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    r = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py"),
                        "-rd", f"out={tmp_path}", "-rd", "models=diodevdd_2kv nokit_2kv"],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0
    assert "nokit_2kv" in r.stdout + r.stderr
    assert not (tmp_path / "nokit_2kv.gds").exists()


def devices(path):
    """(model, terminal nets, parameters) of each device, as the strict reader reads them."""
    reader = load_module(os.path.join("netlist", "reader.py"))
    netlist = reader.read(str(path))
    circuit = netlist.circuit_by_name("BU_ESDIN_DIFF")
    out = []
    for device in circuit.each_device():
        kind = device.device_class()
        nets = tuple(sorted((t.name, device.net_for_terminal(t.id()).name) for t in kind.terminal_definitions()))
        values = tuple((p.name, device.parameter(p.id())) for p in kind.parameter_definitions())
        out.append((kind.name, nets, values))
    return sorted(out)


def test_a_swap_inside_one_leg_is_the_same_circuit(tmp_path):
    schematic = os.path.join(ROOT, "cells", "bu_esdin_diff.spice")
    text = open(schematic).read()
    lines = text.splitlines(keepends=True)
    vdd = next(i for i, line in enumerate(lines) if line.startswith("DVP "))
    vss = next(i for i, line in enumerate(lines) if line.startswith("DSP "))
    lines[vdd] = lines[vdd].replace("diodevdd_2kv", "diodevss_2kv")
    lines[vss] = lines[vss].replace("diodevss_2kv", "diodevdd_2kv")
    swapped = "".join(lines)
    assert swapped.count("diodevdd_2kv") == text.count("diodevdd_2kv")
    (tmp_path / "swapped.spice").write_text(swapped)
    assert devices(tmp_path / "swapped.spice") == devices(schematic)


@pytest.mark.parametrize("fault", ["esd_schematic_m2", "esd_kinds_exchanged", "esd_pads_swapped"])
def test_each_fault_leaves_a_schematic_that_reads(repo_copy, fault):
    from conftest import apply_patch
    apply_patch(repo_copy, os.path.join("tests", "cases", "faults", f"{fault}.patch"))
    changed = repo_copy / "cells" / "bu_esdin_diff.spice"
    if fault == "esd_pads_swapped":
        assert devices(changed) == devices(os.path.join(ROOT, "cells", "bu_esdin_diff.spice"))
    else:
        assert devices(changed) != devices(os.path.join(ROOT, "cells", "bu_esdin_diff.spice"))


def strip(width, height, x=0.0, y=0.0):
    return db.Region(db.DBox(x, y, x + width, y + height).to_itype(0.001))


@pytest.mark.parametrize("width, cuts", [(0.29, 1), (0.285, 0), (0.77, 2), (0.765, 1)])
def test_own_via1_columns_keep_the_enclosure_and_array_space(width, cuts):
    # one row high: 0.19 um cut and 0.05 um on each side, columns 0.29 um apart
    metal = strip(width, 0.29)
    assert len(E.free_via1(metal, metal, db.Region(), 0.001)) == cuts


@pytest.mark.parametrize("height, cuts", [(0.70, 2), (0.695, 1)])
def test_own_via1_in_a_column_keep_the_cut_space(height, cuts):
    metal = strip(0.29, height)
    assert len(E.free_via1(metal, metal, db.Region(), 0.001)) == cuts


@pytest.mark.parametrize("gap, cuts", [(0.22, 2), (0.215, 1)])
def test_own_via1_keep_clear_of_the_pcell_cuts(gap, cuts):
    # room for two of ours below the PCell's cut at the top
    metal = strip(0.29, 0.70 + gap + 0.19)
    kit = strip(0.19, 0.19, 0.05, 0.65 + gap)
    assert len(E.free_via1(metal, metal, kit, 0.001)) == cuts


def test_own_via1_only_where_both_metals_are():
    assert E.free_via1(strip(0.29, 0.70), strip(0.29, 0.70, 0.005), db.Region(), 0.001) == \
        E.free_via1(strip(0.285, 0.70, 0.005), strip(0.285, 0.70, 0.005), db.Region(), 0.001) == []
