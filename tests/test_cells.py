"""Row cells as built by make: rails, bands and pin access."""
import os

import klayout.db as db
import pytest

import template as T
import rowcells as R
from conftest import ROOT, TECH_LEF, write_lef_module

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0),
          "Activ": (1, 0), "GatPoly": (5, 0)}


def region(cell, layer):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    assert os.path.isfile(path), f"{path} is missing: run make first"
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    li = ly.find_layer(*LAYERS[layer])
    reg = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    return reg.merged(), ly.dbu


def box(dbu, x1, y1, x2, y2):
    return db.Region(db.Box(*(int(round(v / dbu)) for v in (x1, y1, x2, y2))))


def covers(reg, dbu, x1, y1, x2, y2):
    return (box(dbu, x1, y1, x2, y2) - reg).is_empty()


@pytest.mark.parametrize("cell", T.ROW_CELLS)
def test_rails_and_vbias_run_edge_to_edge(cell):
    w = T.width(cell)
    m1, dbu = region(cell, "Metal1")
    m2, _ = region(cell, "Metal2")
    nw, _ = region(cell, "NWell")
    assert covers(m1, dbu, 0, T.VSS_Y[0], w, T.VSS_Y[1]), "VSS rail"
    assert covers(m1, dbu, 0, T.VDD_Y[0], w, T.VDD_Y[1]), "VDD rail"
    assert covers(m2, dbu, 0, T.VBIAS_Y[0], w, T.VBIAS_Y[1]), "VBIAS rail"
    assert covers(nw, dbu, 0, T.NWELL_Y[0], w, T.NWELL_Y[1]), "NWell band"
    # nothing on Metal2 but the VBIAS rail
    assert (m2 - db.Region(db.Box(0, int(T.VBIAS_Y[0] / dbu), int(w / dbu),
                                  int(T.VBIAS_Y[1] / dbu)))).is_empty()


@pytest.mark.parametrize("cell", [c for c in T.ROW_CELLS if c != "bu_tap"])
def test_psd_band_edge_to_edge(cell):
    psd, dbu = region(cell, "pSD")
    w = T.width(cell)
    assert covers(psd, dbu, 0, T.PSD_Y[0], w, T.PSD_Y[1])
    assert psd.bbox() == db.Box(0, int(round(T.PSD_Y[0] / dbu)), int(round(w / dbu)),
                                int(round(T.PSD_Y[1] / dbu)))


def test_covers_is_strict():
    # a rail that stops 5 nm short of the edge is not edge to edge
    dbu = 0.001
    reg = db.Region(db.Box(0, -220, 1435, 220))
    assert not covers(reg, dbu, 0, -0.22, 1.44, 0.22)
    assert covers(reg, dbu, 0, -0.22, 1.435, 0.22)


@pytest.mark.parametrize("cell", T.ROW_CELLS)
def test_signal_pins_reach_an_access_point(cell):
    c = R.build(cell)
    m1, dbu = region(cell, "Metal1")
    cols = [T.m2_track(i) for i in range(T.SITES[cell])]
    rows = [T.m1_track(i) for i in T.PIN_TRACKS]
    for (name, typ, x1, y1, x2, y2, direction, use) in c.ports:
        if use != "SIGNAL":
            continue
        points = [(x, y) for x in cols for y in rows if x1 <= x <= x2 and y1 <= y <= y2]
        assert points, f"{cell} pin {name} covers no (site centre, pin track) point"
        x, y = points[0]
        assert covers(m1, dbu, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


@pytest.mark.parametrize("cell", T.ROW_CELLS)
def test_committed_lef_matches_the_shapes(cell):
    mod = write_lef_module()
    with open(os.path.join(ROOT, "lef", f"{cell}.lef")) as fh:
        assert fh.read() == mod.macro_lef(R.build(cell)), "run make views"


def test_lef_writer_refuses_a_port_without_metal():
    mod = write_lef_module()
    c = R.build("bu_fill1")
    c.port("Z", "m1", 0.1, 1.6, 0.3, 2.0, "OUTPUT", "SIGNAL")
    with pytest.raises(ValueError, match="port Z has no metal"):
        mod.macro_lef(c)


def test_cell_refuses_unknown_type_and_off_grid_edge():
    c = R.Cell("bu_fill1")
    with pytest.raises(ValueError, match="unknown Magic type"):
        c.rect("metal9", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        c.rect("m1", 0, 0, 0.4801, 1)
    with pytest.raises(KeyError):
        R.build("bu_nosuchcell")


def via1_m1_pad(lef_path, name="Via1_XX"):
    text = open(lef_path).read()
    body = text.split(f"Via  {name} ")[1].split(f"END {name}")[0]
    rect = body.split("LAYER Metal1 ;")[1].split(";")[0].split()[1:]
    x1, y1, x2, y2 = (float(v) for v in rect)
    return (x2 - x1) / 2, (y2 - y1) / 2


def test_via1_pad_is_the_kits():
    assert T.VIA1_M1_HALF == pytest.approx(via1_m1_pad(TECH_LEF, "Via1_XX"))
    assert T.VIA1_M1_HALF[::-1] == pytest.approx(via1_m1_pad(TECH_LEF, "Via1_YY"))


def whole_pads(cell, reg, dbu):
    """Access points of a cell where a whole Via1 Metal1 pad, either way round, lies on reg."""
    found = []
    for x in (T.m2_track(i) for i in range(T.SITES[cell])):
        for y in (T.m1_track(i) for i in T.PIN_TRACKS):
            for hx, hy in (T.VIA1_M1_HALF, T.VIA1_M1_HALF[::-1]):
                if covers(reg, dbu, x - hx, y - hy, x + hx, y + hy):
                    found.append((x, y, hx, hy))
    return found


@pytest.mark.parametrize("cell", T.ROW_CELLS)
def test_every_signal_pin_holds_a_whole_via1_pad(cell):
    m1, dbu = region(cell, "Metal1")
    for (name, typ, x1, y1, x2, y2, direction, use) in R.build(cell).ports:
        if use != "SIGNAL":
            continue
        net = m1.interacting(box(dbu, x1, y1, x2, y2))
        assert whole_pads(cell, net, dbu), f"{cell} pin {name}: no Via1 pad fits on a band track"


def test_a_pad_off_the_metal_is_not_found():
    dbu = 0.001
    hx, hy = T.VIA1_M1_HALF
    x, y = T.m2_track(0), T.m1_track(T.PIN_TRACKS[0])
    assert whole_pads("bu_inv1", box(dbu, x - hx, y - hy, x + hx, y + hy), dbu)
    assert not whole_pads("bu_inv1", box(dbu, x - hx + T.GRID, y - hy, x + hx, y + hy), dbu)


@pytest.mark.parametrize("cell", ["bu_inv1", "bu_buf2"])
def test_input_pin_is_no_larger_than_access_needs(cell):
    # One Via1 pad and the poly contact's Metal1, at least M1.d, on the 5 nm grid
    m1, dbu = region(cell, "Metal1")
    built = R.build(cell)
    pin = next(p for p in built.ports if p[0] == "A")
    net = m1.interacting(box(dbu, *pin[2:6]))
    x, y, hx, hy = whole_pads(cell, net, dbu)[0]
    _, cx1, cy1, cx2, cy2, _ = next(s for s in built.shapes if s[0] == "pc" and s[5] == "A")
    # the contact's end-of-line enclosure may lie either way
    needed = min((box(dbu, x - hx, y - hy, x + hx, y + hy)
                  + box(dbu, cx1 - ex, cy1 - ey, cx2 + ex, cy2 + ey)).bbox().area()
                 for ex, ey in ((R.M1_END, 0), (0, R.M1_END))) * dbu * dbu
    slack = T.GRID * 2 * max(hx, hy)
    assert net.area() * dbu * dbu <= max(R.M1_AREA, needed) + slack
