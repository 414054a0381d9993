"""measure/junction_area.py on synthetic pad cells written with klayout.db."""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "junction_area.py"
TOP = "bu_esdin_diff"

# Layer numbers as the kit's sg13g2.map and layers_definitions.lvs give them,
# written out here so that a wrong number read by the script shows.
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "recog_esd": (99, 30),
    "thickgateox": (44, 0), "salblock": (28, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
    "metal1_text": (8, 25), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "metal3_text": (30, 25), "text": (63, 0),
}

# The documented stripe, 27.78 x 1.26 um
LENGTH = 27.78
WIDTH = 1.26
DOCUMENTED = "35.0028"
KEYS = [("p", "vdd"), ("p", "vss"), ("n", "vdd"), ("n", "vss")]
NAMES = [f"junction_{leg}_{kind}_um2" for leg, kind in KEYS]
LINE = re.compile(r"^(junction_[pn]_v(?:dd|ss)_um2) = (\d+\.\d{4})$")


class Sketch:
    """A pad cell drawn in um."""

    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def diode(sketch, kind, x, y, length=LENGTH, cell=None, recog=True):
    """One stripe from (x, y) along x, with its contact and a Metal1 wire to the leg's bus."""
    sketch.box("activ", x, y, x + length, y + WIDTH, cell)
    if kind in ("vdd", "ntap"):
        sketch.box("nwell", x - 1, y - 1, x + length + 1, y + WIDTH + 1, cell)
    if kind in ("vdd", "ptap"):
        sketch.box("psd", x - 0.2, y - 0.2, x + length + 0.2, y + WIDTH + 0.2, cell)
    if recog:
        sketch.box("recog_esd", x - 2, y - 2, x + length + 2, y + WIDTH + 2, cell)
    sketch.box("cont", x + 0.5, y + 0.55, x + 0.66, y + 0.71, cell)
    sketch.box("metal1", x - 4, y + 0.4, x + 0.8, y + 0.86, cell)


def leg(sketch, pad, x, y, lengths=None, order=("vdd", "vss"), cell=None, label=True):
    """Bus at x - 4 with its label, diodevdd at (x, y), diodevss at (x, y + 10)."""
    lengths = lengths or {}
    sketch.box("metal1", x - 4, y - 1, x - 3, y + 12.5, cell)
    for kind in order:
        diode(sketch, kind, x, y + (0 if kind == "vdd" else 10), lengths.get(kind, LENGTH), cell)
    if label:
        sketch.label("metal1_text", pad, x - 3.5, y + 5, cell)


def both_legs(sketch, lengths=None, swap=False, reverse=False, skip=()):
    """PADP leg at x = 0 and PADN leg at x = 40, or the other way round."""
    lengths = lengths or {}
    places = {"PADP": 0, "PADN": 40} if not swap else {"PADP": 40, "PADN": 0}
    pads = ["PADP", "PADN"]
    order = ["vdd", "vss"]
    if reverse:
        pads.reverse()
        order.reverse()
    for pad in pads:
        name = pad[-1].lower()
        kinds = [kind for kind in order if (name, kind) not in skip]
        leg(sketch, pad, places[pad], 0,
            {kind: lengths.get((name, kind), LENGTH) for kind in kinds}, kinds)
    return sketch


def measure(gds, *options, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(result):
    """The four figures; every line of stdout must be one of them."""
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = match.group(2)
    assert list(found) == NAMES, result.stdout
    return found


def fails(result, code, words):
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout == "", result.stdout
    assert words in result.stderr, result.stderr


def area(length, width=WIDTH):
    return f"{round(length * 1000) * round(width * 1000) / 1e6:.4f}"


# documented stripe

def test_documented_stripe(tmp_path):
    gds = both_legs(Sketch()).write(tmp_path / "cell.gds")
    assert figures(measure(gds)) == dict.fromkeys(NAMES, DOCUMENTED)


@pytest.mark.parametrize("key", KEYS, ids=NAMES)
def test_stripe_5nm_shorter(tmp_path, key):
    gds = both_legs(Sketch(), {key: LENGTH - 0.005}).write(tmp_path / "cell.gds")
    expected = dict.fromkeys(NAMES, DOCUMENTED)
    expected[f"junction_{key[0]}_{key[1]}_um2"] = "34.9965"
    assert figures(measure(gds)) == expected


def test_other_database_unit(tmp_path):
    gds = both_legs(Sketch(dbu=0.0005)).write(tmp_path / "cell.gds")
    assert figures(measure(gds)) == dict.fromkeys(NAMES, DOCUMENTED)


def test_help():
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True)
    assert result.returncode == 0 and "junction_p_vdd_um2" in result.stdout


# unequal diodes, each reported as its own

@pytest.mark.parametrize("reverse", [False, True], ids=["drawn_p_first", "drawn_n_first"])
@pytest.mark.parametrize("swap", [False, True], ids=["p_left", "p_right"])
@pytest.mark.parametrize("smaller", ["p", "n"], ids=["p_smaller", "n_smaller"])
def test_unequal_diodes(tmp_path, smaller, swap, reverse):
    larger = "n" if smaller == "p" else "p"
    lengths = {(smaller, "vdd"): 26.0, (smaller, "vss"): 26.5,
               (larger, "vdd"): 27.5, (larger, "vss"): 27.0}
    gds = both_legs(Sketch(), lengths, swap, reverse).write(tmp_path / "cell.gds")
    expected = {f"junction_{leg}_{kind}_um2": area(lengths[(leg, kind)]) for leg, kind in KEYS}
    assert figures(measure(gds)) == expected


# junction shapes

def test_touching_boxes_are_one_junction(tmp_path):
    sketch = both_legs(Sketch(), skip={("p", "vdd")})
    half = LENGTH / 2
    diode(sketch, "vdd", 0, 0, half)
    sketch.box("activ", half, 0, LENGTH, WIDTH)
    sketch.box("psd", half, -0.2, LENGTH + 0.2, WIDTH + 0.2)
    sketch.box("nwell", half, -1, LENGTH + 1, WIDTH + 1)
    sketch.box("recog_esd", half, -2, LENGTH + 2, WIDTH + 2)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


def test_boxes_5nm_apart_are_two_junctions(tmp_path):
    sketch = both_legs(Sketch(), skip={("p", "vdd")})
    half = LENGTH / 2
    diode(sketch, "vdd", 0, 0, half)
    diode(sketch, "vdd", half + 0.005, 0, half)
    sketch.box("metal1", -4, 0.4, half + 1, 0.86)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "PADP reaches 2 diodevdd_2kv junctions")


def test_recog_esd_5nm_short_of_the_stripe(tmp_path):
    sketch = both_legs(Sketch(), skip={("p", "vdd")})
    diode(sketch, "vdd", 0, 0, recog=False)
    sketch.box("recog_esd", 0.005, -2, LENGTH + 2, WIDTH + 2)
    expected = dict.fromkeys(NAMES, DOCUMENTED)
    expected["junction_p_vdd_um2"] = "34.9965"
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == expected


def test_stripe_outside_recog_esd_ignored(tmp_path):
    sketch = both_legs(Sketch())
    sketch.box("metal1", -4, 12, -3, 25)
    diode(sketch, "vdd", 0, 20, 20.0, recog=False)
    diode(sketch, "vss", 0, 24, 20.0, recog=False)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


def test_taps_in_recog_esd_ignored(tmp_path):
    sketch = both_legs(Sketch())
    sketch.box("metal1", -4, 12, -3, 25)
    diode(sketch, "ntap", 0, 20, 20.0)
    diode(sketch, "ptap", 0, 24, 20.0)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


def test_thick_oxide_excludes_the_junction(tmp_path):
    sketch = both_legs(Sketch())
    sketch.box("thickgateox", -1, -1, LENGTH + 1, WIDTH + 1)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "PADP reaches 0 diodevdd_2kv junctions")


# esd_derivations.lvs takes SalBlock out of every ESD junction, as it does thick oxide
@pytest.mark.parametrize("y, says", [(0, "PADP reaches 0 diodevdd_2kv junctions"),
                                     (10, "PADP reaches 0 diodevss_2kv junctions")], ids=["vdd", "vss"])
def test_salblock_excludes_the_junction(tmp_path, y, says):
    sketch = both_legs(Sketch())
    sketch.box("salblock", -1, y - 1, LENGTH + 1, y + WIDTH + 1)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, says)


@pytest.mark.parametrize("start, measured", [(LENGTH, DOCUMENTED), (LENGTH - 0.005, "34.9965"),
                                             (LENGTH - 5, area(LENGTH - 5))], ids=["beside", "5nm", "5um"])
def test_salblock_over_the_end_of_a_stripe(tmp_path, start, measured):
    sketch = both_legs(Sketch())
    sketch.box("salblock", start, 9, LENGTH + 1, 10 + WIDTH + 1)
    expected = dict.fromkeys(NAMES, DOCUMENTED)
    expected["junction_p_vss_um2"] = measured
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == expected


def test_diodes_placed_as_subcells(tmp_path):
    sketch = Sketch()
    cell = sketch.layout.create_cell("leg")
    leg(sketch, None, 0, 0, cell=cell, label=False)
    for pad, x in (("PADP", 0), ("PADN", 40)):
        sketch.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        sketch.label("metal1_text", pad, x - 3.5, 5)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


def test_kit_pcells(tmp_path, monkeypatch):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    monkeypatch.syspath_prepend(str(kit / "pycell4klayout-api" / "source" / "python"))
    monkeypatch.syspath_prepend(str(kit))
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

    # Every esd PCell brings its PAD terminal out on a Metal2 comb at x -2.1 ... 1.5 um.
    sketch = Sketch()
    for pad, y in (("PADP", 0), ("PADN", 50)):
        for x, model in ((0, "diodevdd_2kv"), (20, "diodevss_2kv")):
            cell = sketch.layout.create_cell("esd", "SG13_dev", {"model": model})
            assert cell is not None, f"the kit's PCell esd {model} was not made"
            sketch.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
            sketch.box("metal2", x - 2.0, y - 3, x - 1.0, y + 9)
        sketch.box("metal2", -2.0, y - 3, 19.0, y - 2)
        sketch.label("metal3_text", pad, 8.0, y - 2.5)
        sketch.box("via2", 7.9, y - 2.6, 8.1, y - 2.4)
        sketch.box("metal3", 7.5, y - 3, 8.5, y - 2)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


# pad labels and wiring

def metal3_pad(sketch, with_via2=True):
    """The PADP label moved to Metal3, reached from the Metal1 bus through Via1 and Via2."""
    for shape in list(sketch.top.shapes(sketch.layout.layer(*LAYERS["metal1_text"])).each()):
        if shape.text_string == "PADP":
            shape.delete()
    sketch.box("via1", -3.6, 11.5, -3.4, 11.7)
    sketch.box("metal2", -4, 11.2, 0, 12)
    if with_via2:
        sketch.box("via2", -0.5, 11.5, -0.3, 11.7)
    sketch.box("metal3", -1, 11.2, 2, 12)
    sketch.label("metal3_text", "PADP", 1.5, 11.6)


def test_label_on_metal3(tmp_path):
    sketch = both_legs(Sketch())
    metal3_pad(sketch)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


def test_label_on_metal3_without_via2(tmp_path):
    sketch = both_legs(Sketch())
    metal3_pad(sketch, with_via2=False)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "reaches no PADP or PADN label")


def test_label_on_pin_datatype(tmp_path):
    sketch = Sketch()
    leg(sketch, "PADP", 0, 0)
    leg(sketch, "PADN", 40, 0, label=False)
    sketch.label("metal1_pin", "PADN", 36.5, 5)
    assert figures(measure(sketch.write(tmp_path / "cell.gds"))) == dict.fromkeys(NAMES, DOCUMENTED)


@pytest.mark.parametrize("place", ["nowhere", "text_layer", "subcell"])
def test_pad_label_missing(tmp_path, place):
    sketch = Sketch()
    leg(sketch, "PADP", 0, 0)
    leg(sketch, "PADN", 40, 0, label=False)
    if place == "text_layer":
        sketch.label("text", "PADN", 36.5, 5)
    elif place == "subcell":
        cell = sketch.layout.create_cell("pin")
        sketch.label("metal1_text", "PADN", 36.5, 5, cell)
        sketch.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, f"{TOP} has no label PADN")


def test_pad_label_beside_the_metal(tmp_path):
    sketch = Sketch()
    leg(sketch, "PADP", 0, 0)
    leg(sketch, "PADN", 40, 0, label=False)
    sketch.label("metal1_text", "PADN", 35.0, 5)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "label PADN at (35.000, 5.000)")


def test_junction_without_wire(tmp_path):
    sketch = both_legs(Sketch(), skip={("n", "vss")})
    sketch.box("activ", 40, 10, 40 + LENGTH, 10 + WIDTH)
    sketch.box("recog_esd", 38, 8, 42 + LENGTH, 12 + WIDTH)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1,
          f"diodevss_2kv junction at ({40 + LENGTH / 2:.3f}, {10 + WIDTH / 2:.3f}) reaches no PADP")


def test_pads_shorted(tmp_path):
    sketch = both_legs(Sketch())
    sketch.box("metal1", -4, 12, 37, 12.5)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "reaches both PADN and PADP")


# missing diodes and unreadable input

def test_no_recog_esd(tmp_path):
    sketch = Sketch()
    for pad, x in (("PADP", 0), ("PADN", 40)):
        sketch.box("metal1", x - 4, -1, x - 3, 12.5)
        sketch.label("metal1_text", pad, x - 3.5, 5)
        for kind, y in (("vdd", 0), ("vss", 10)):
            diode(sketch, kind, x, y, recog=False)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "has no Recog.esd shape (layer 99/30)")


@pytest.mark.parametrize("key", KEYS, ids=NAMES)
def test_one_diode_missing(tmp_path, key):
    gds = both_legs(Sketch(), skip={key}).write(tmp_path / "cell.gds")
    pad = {"p": "PADP", "n": "PADN"}[key[0]]
    fails(measure(gds), 1, f"{pad} reaches 0 diode{key[1]}_2kv junctions, expected 1")


def test_third_diode_on_a_leg(tmp_path):
    sketch = both_legs(Sketch())
    sketch.box("metal1", 36, 12, 37, 25)
    diode(sketch, "vss", 40, 20, 10.0)
    fails(measure(sketch.write(tmp_path / "cell.gds")), 1, "PADN reaches 2 diodevss_2kv junctions")


def test_missing_file(tmp_path):
    fails(measure(tmp_path / "absent.gds"), 2, "does not exist")


def test_garbled_file(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_text("this is no GDS stream\n" * 20)
    fails(measure(gds), 2, "cannot read")


def test_truncated_file(tmp_path):
    good = both_legs(Sketch()).write(tmp_path / "good.gds")
    gds = tmp_path / "cell.gds"
    gds.write_bytes(good.read_bytes()[:300])
    fails(measure(gds), 2, "cannot read")


def test_named_cell_missing(tmp_path):
    gds = both_legs(Sketch()).write(tmp_path / "cell.gds")
    fails(measure(gds, "--cell", "bu_other"), 2, "holds no cell bu_other")


def test_two_top_cells(tmp_path):
    sketch = both_legs(Sketch())
    sketch.layout.create_cell("bu_other").shapes(sketch.layout.layer(1, 0)).insert(db.Box(0, 0, 10, 10))
    gds = sketch.write(tmp_path / "cell.gds")
    fails(measure(gds), 2, "has 2 top cells")
    assert figures(measure(gds, "--cell", TOP)) == dict.fromkeys(NAMES, DOCUMENTED)


def test_no_cell(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "cell.gds"))
    fails(measure(tmp_path / "cell.gds"), 2, "has 0 top cells")


def test_kit_missing(tmp_path):
    gds = both_legs(Sketch()).write(tmp_path / "cell.gds")
    (tmp_path / "nokit").mkdir()
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    fails(measure(gds, env=env), 2, "layers_definitions.lvs does not exist")


# the netlist that signoff simulates

SCHEMATIC = """* pad cell
.subckt bu_esdin_diff PADP PADN VDD VSS
DVP VDD PADP VSS diodevdd_2kv m=1
DSP VDD PADP VSS diodevss_2kv m=1
DVN VDD PADN VSS diodevdd_2kv m=1
DSN VDD PADN VSS diodevss_2kv m=1
.ends bu_esdin_diff
"""


def with_netlist(tmp_path, text, *options):
    gds = both_legs(Sketch()).write(tmp_path / "cell.gds")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    return measure(gds, "--cell", TOP, "--netlist", str(netlist), *options)


def test_netlist_with_the_measured_diodes(tmp_path):
    assert figures(with_netlist(tmp_path, SCHEMATIC)) == dict.fromkeys(NAMES, DOCUMENTED)


def test_extracted_netlist_form(tmp_path):
    extracted = (SCHEMATIC.replace("DVP", "X$1").replace("DSP", "X$2").replace("DVN", "X$3")
                 .replace("DSN", "X$4").replace(".ends", "Cext_1 PADP VSS 9.1f\nCext_2 PADN VSS 9.1f\n.ends"))
    assert figures(with_netlist(tmp_path, extracted)) == dict.fromkeys(NAMES, DOCUMENTED)


@pytest.mark.parametrize("change, words", [
    (("DVP VDD PADP VSS diodevdd_2kv m=1", "DVP VDD PADP VSS diodevdd_2kv m=2"), "PADP diodevdd_2kv m=2"),
    (("DSN VDD PADN VSS diodevss_2kv m=1\n", ""), "PADN diodevss_2kv m=0"),
    (("DVP VDD PADP VSS diodevdd_2kv m=1", "DVP VDD PADP VSS diodevss_2kv m=1"), "PADP diodevdd_2kv m=0"),
    (("DVN VDD PADN VSS", "DVN VDD INP VSS"), "on INP, not PADP or PADN"),
], ids=["m2", "missing", "kind_exchanged", "other_net"])
def test_netlist_that_differs_fails(tmp_path, change, words):
    fails(with_netlist(tmp_path, SCHEMATIC.replace(*change)), 1, words)


@pytest.mark.parametrize("text, words", [
    (SCHEMATIC.replace("DSP VDD PADP VSS diodevss_2kv m=1", "DSP VDD PADP VSS diodevss_2kv"), "cell.spice:4"),
    (SCHEMATIC.replace(".ends", "M1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends"), "cell.spice:7"),
    (SCHEMATIC.replace("bu_esdin_diff PADP", "other PADP"), "no subcircuit bu_esdin_diff"),
], ids=["no_m", "other_device", "no_subckt"])
def test_netlist_that_cannot_be_read_fails(tmp_path, text, words):
    fails(with_netlist(tmp_path, text), 2, words)


def test_netlist_missing_or_without_cell(tmp_path):
    gds = both_legs(Sketch()).write(tmp_path / "cell.gds")
    fails(measure(gds, "--cell", TOP, "--netlist", str(tmp_path / "nokit.spice")), 2, "nokit.spice")
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    fails(measure(gds, "--netlist", str(tmp_path / "cell.spice")), 2, "--netlist needs --cell")
