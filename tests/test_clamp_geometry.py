"""measure/clamp_geometry.py on the built bu_clamp, the bare nmoscl_2 PCell and edited copies."""
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_module

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "clamp_geometry.py"
CLAMP = ROOT / "build" / "gds" / "bu_clamp.gds"
PCELL = ROOT / "build" / "pcells" / "nmoscl_2.gds"
LIMITS = ROOT / "signoff" / "bulkrow.limits.toml"
ACTIV = (1, 0)
GATPOLY = (5, 0)
RECOG_ESD = (99, 30)
PITCH = 50.0    # um between two devices placed side by side

clamp_geometry = load_module("measure/clamp_geometry.py")


@pytest.fixture(scope="module", autouse=True)
def built():
    for path in (CLAMP, PCELL):
        assert path.is_file(), f"{path} is missing: run make build/gds/bu_clamp.gds first"


def run_cli(gds, cell=None, netlist=None):
    """The script as signoff's bench runs it: (exit status, `name = value` figures, stdout, stderr)."""
    cmd = [sys.executable, str(SCRIPT), str(gds)] + (["--cell", cell] if cell else []) + \
        (["--netlist", str(netlist)] if netlist else [])
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return r.returncode, figures(r.stdout), r.stdout, r.stderr


def run(gds, cell, capsys, *options):
    """main() in this process, to spare the start of klayout for the many small cases."""
    code = clamp_geometry.main(["clamp_geometry.py", str(gds), "--cell", cell, *options])
    out, err = capsys.readouterr()
    return code, figures(out), out, err


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def spec_row(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{LIMITS} has {len(rows)} rows {name}"
    return rows[0]


def passes(name, value):
    row = spec_row(name)
    return row["min"] <= value <= row["max"]


# edits of the PCell's own cell, where the fingers run in y


def layer(layout, cell, spec):
    return db.Region(cell.shapes(layout.layer(*spec)))


def replace(layout, cell, spec, region):
    shapes = cell.shapes(layout.layer(*spec))
    shapes.clear()
    shapes.insert(region)


def gates(layout, cell):
    found = sorted((layer(layout, cell, ACTIV) & layer(layout, cell, GATPOLY)).each(),
                   key=lambda polygon: polygon.bbox().left)
    assert found and all(g.bbox().height() > g.bbox().width() for g in found)
    return [g.bbox() for g in found]


def remove_finger(layout, cell, index):
    gate = gates(layout, cell)[index]
    gatpoly = layer(layout, cell, GATPOLY)
    stem = db.Box(gate.left, gate.bottom, gate.right, gatpoly.bbox().top)
    replace(layout, cell, GATPOLY, gatpoly - db.Region(stem))


def set_length(layout, cell, length_nm, indexes=None):
    """Move the right side of the chosen gates (all by default) to give length_nm over Activ."""
    gatpoly = layer(layout, cell, GATPOLY)
    for index, gate in enumerate(gates(layout, cell)):
        if indexes is not None and index not in indexes:
            continue
        right = gate.left + length_nm
        if right > gate.right:
            gatpoly += db.Region(db.Box(gate.right, gate.bottom, right, gate.top))
        else:
            gatpoly -= db.Region(db.Box(right, gate.bottom, gate.right, gate.top))
    replace(layout, cell, GATPOLY, gatpoly.merged())


def pcell():
    layout = db.Layout()
    layout.read(str(PCELL))
    return layout, layout.cell("nmoscl_2")


def edited(tmp_path, name, edit, source=CLAMP):
    """A copy of a GDS with edit(layout, nmoscl_2 cell) applied to its nmoscl_2 cell."""
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell("nmoscl_2"))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def pair(tmp_path, edits, left, first):
    """Two edited PCells side by side in cell pair: `left` at x = 0, `first` written first."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    cells = {}

    # The writer puts the later cell first, so create the one to come first last.
    for name in sorted(edits, key=lambda name: name == first):
        source, device = pcell()
        edits[name](source, device)
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(device)
    for name, cell in cells.items():
        x = 0 if name == left else round(PITCH / layout.dbu)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))

    path = tmp_path / f"pair_{left}_left_{first}_first.gds"
    layout.write(str(path))
    data = path.read_bytes()
    positions = {name: data.index(b"\x06\x06" + name.encode()) for name in edits}
    assert min(positions, key=positions.get) == first
    return path


def keep(layout, cell):
    pass


# the built cell and the bare PCell


def test_built_clamp_meets_the_spec_rows():
    code, found, out, err = run_cli(CLAMP)
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.36}, out
    assert passes("clamp_fingers", found["fingers"])
    assert passes("clamp_gate_l", found["gate_l_um"])
    assert "device 1: nmoscl_2 in Recog.esd" in out


def test_bare_pcell_gives_the_same():
    code, found, out, err = run_cli(PCELL, cell="nmoscl_2")
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.36}, out


def test_documented_values():
    # IHP SG13G2 process documentation, section 4.7.9 (nmoscl_2): 12 fingers,
    # gate length always 0.36 um.
    code, found, out, err = run_cli(CLAMP, cell="bu_clamp")
    assert code == 0, out + err
    assert found["fingers"] == 12
    assert found["gate_l_um"] == pytest.approx(0.36, abs=0.0005)


def test_rotated_pcell(tmp_path, capsys):
    layout, device = pcell()
    top = layout.create_cell("turned")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = tmp_path / "turned.gds"
    layout.write(str(path))
    code, found, out, err = run(path, "turned", capsys)
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.36}, out


# one device edited


def test_missing_finger(tmp_path):
    path = edited(tmp_path, "eleven", lambda layout, cell: remove_finger(layout, cell, 4))
    code, found, out, err = run_cli(path)
    assert code == 0, out + err
    assert found == {"fingers": 11, "gate_l_um": 0.36}, out
    assert not passes("clamp_fingers", 11)
    assert (spec_row("clamp_fingers")["min"], spec_row("clamp_fingers")["max"]) == (12, 12)


def test_one_gate_5nm_longer_is_reported_not_refused(tmp_path):
    path = edited(tmp_path, "longer", lambda layout, cell: set_length(layout, cell, 365, {7}))
    code, found, out, err = run_cli(path)
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.365}, out
    assert "unequal" in out and "finger 8 at" in out and "length 0.3650 um" in out
    assert not passes("clamp_gate_l", 0.365)
    assert (spec_row("clamp_gate_l")["min"], spec_row("clamp_gate_l")["max"]) == (0.359, 0.361)


@pytest.mark.parametrize("length_nm, value", [(359, 0.359), (361, 0.361), (358, 0.358), (362, 0.362)])
def test_just_inside_and_past_the_gate_row(tmp_path, capsys, length_nm, value):
    path = edited(tmp_path, f"l{length_nm}", lambda layout, cell: set_length(layout, cell, length_nm))
    code, found, out, err = run(path, "bu_clamp", capsys)
    assert code == 0, out + err
    assert found["gate_l_um"] == value
    assert passes("clamp_gate_l", value) == (length_nm in (359, 361))


# two devices: the worst of each figure, in every order


@pytest.mark.parametrize("left", ["clamp_a", "clamp_b"])
@pytest.mark.parametrize("first", ["clamp_a", "clamp_b"])
@pytest.mark.parametrize("lengths, worst", [((363, 358), 0.363), ((357, 362), 0.357)])
def test_two_devices_unequal_length(tmp_path, capsys, left, first, lengths, worst):
    edits = {name: (lambda layout, cell, nm=nm: set_length(layout, cell, nm))
             for name, nm in zip(("clamp_a", "clamp_b"), lengths)}
    path = pair(tmp_path, edits, left, first)
    code, found, out, err = run(path, "pair", capsys)
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": worst}, out
    assert out.count("12 fingers") == 2


@pytest.mark.parametrize("left", ["clamp_a", "clamp_b"])
@pytest.mark.parametrize("first", ["clamp_a", "clamp_b"])
def test_two_devices_unequal_fingers(tmp_path, capsys, left, first):
    edits = {"clamp_a": lambda layout, cell: remove_finger(layout, cell, 0), "clamp_b": keep}
    path = pair(tmp_path, edits, left, first)
    code, found, out, err = run(path, "pair", capsys)
    assert code == 0, out + err
    assert found == {"fingers": 11, "gate_l_um": 0.36}, out
    assert "11 fingers" in out and "12 fingers" in out


def test_two_devices_from_the_command_line(tmp_path):
    edits = {"clamp_a": lambda layout, cell: set_length(layout, cell, 365), "clamp_b": keep}
    code, found, out, err = run_cli(pair(tmp_path, edits, "clamp_b", "clamp_b"), cell="pair")
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.365}, out


# inputs that cannot be measured


def refused(code, found, out, err, *words):
    assert code == 2, out + err
    assert found == {}, out
    assert err.startswith("clamp_geometry: cannot measure:")
    for word in words:
        assert word in err
    assert "Traceback" not in err


def test_no_clamp_device(tmp_path):
    path = edited(tmp_path, "no_recog", lambda layout, cell: replace(layout, cell, RECOG_ESD, db.Region()))
    refused(*run_cli(path), "no Recog.esd shape (99/30)")


def test_device_without_gate(tmp_path, capsys):
    path = edited(tmp_path, "no_gate", lambda layout, cell: replace(layout, cell, GATPOLY, db.Region()))
    refused(*run(path, "bu_clamp", capsys), "nmoscl_2 in Recog.esd", "has no gate")


def test_gate_ending_inside_activ(tmp_path, capsys):
    def shorten(layout, cell):
        gate = gates(layout, cell)[2]
        cut = db.Box(gate.left, gate.center().y, gate.right, gate.top)
        replace(layout, cell, GATPOLY, layer(layout, cell, GATPOLY) - db.Region(cut))

    path = edited(tmp_path, "stub", shorten)
    refused(*run(path, "bu_clamp", capsys), "channel direction", "left, right, top")


def test_gate_not_a_rectangle(tmp_path, capsys):
    def notch(layout, cell):
        gate = gates(layout, cell)[2]
        cut = db.Box(gate.left, gate.center().y, gate.left + 100, gate.top)
        replace(layout, cell, GATPOLY, layer(layout, cell, GATPOLY) - db.Region(cut))

    path = edited(tmp_path, "notch", notch)
    refused(*run(path, "bu_clamp", capsys), "is not a rectangle")


def test_random_bytes(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    refused(*run_cli(path), "not a GDS stream")


def test_truncated_gds(tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(CLAMP.read_bytes()[:20000])
    refused(*run(path, "bu_clamp", capsys), "cannot read", "end-of-file")


def test_missing_file(tmp_path):
    refused(*run_cli(tmp_path / "no_such_cell.gds"), "does not exist")


def test_wrong_cell():
    refused(*run_cli(CLAMP, cell="bu_clmap"), "no cell bu_clmap", "bu_clamp, nmoscl_2")


def test_help_states_the_worst_choice():
    r = subprocess.run([sys.executable, str(SCRIPT), "--help"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0
    assert "the fewest fingers" in r.stdout and "farthest" in r.stdout


def test_gate_across_the_recog_edge(tmp_path, capsys):
    def halve(layout, cell):
        recog = layer(layout, cell, RECOG_ESD).bbox()
        replace(layout, cell, RECOG_ESD, db.Region(db.Box(recog.left, recog.bottom, recog.right,
                                                          recog.center().y)))

    path = edited(tmp_path, "half_recog", halve)
    refused(*run(path, "bu_clamp", capsys), "crosses the Recog.esd edge")


# the netlist that signoff simulates


def test_signoff_netlist_is_read():
    code, found, out, err = run_cli(CLAMP, netlist=ROOT / "cells" / "bu_clamp.spice")
    assert code == 0, out + err
    assert found == {"fingers": 12, "gate_l_um": 0.36}, out
    assert "subcircuit bu_clamp holds 1 nmoscl_2, as drawn" in out


EXTRACTED = """* extracted
.subckt bu_clamp VDD VSS
X$1 VDD VSS {model}
+ {m}
Cext_1 VDD VSS 41.749f
.ends bu_clamp
"""


@pytest.mark.parametrize("model, m, words", [
    ("nmoscl_2", "m=1", None),
    ("nmoscl_2", "", None),
    ("nmoscl_2", "m=2", "2 nmoscl_2 in subcircuit bu_clamp"),
    ("nmoscl_4", "m=1", "1 nmoscl_4 in subcircuit bu_clamp"),
    ("sg13_lv_nmos", "m=1", "none in subcircuit bu_clamp"),
])
def test_netlist_must_hold_the_drawn_devices(tmp_path, capsys, model, m, words):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.format(model=model, m=m))
    result = run(CLAMP, "bu_clamp", capsys, "--netlist", str(netlist))
    if words is None:
        assert result[0] == 0, result[2] + result[3]
        assert result[1] == {"fingers": 12, "gate_l_um": 0.36}
    else:
        refused(*result, "the layout's devices (1 nmoscl_2)", words)


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    (EXTRACTED.format(model="nmoscl_2", m="").replace("bu_clamp", "bu_clomp"), "no subcircuit bu_clamp"),
    (EXTRACTED.format(model="nmoscl_2", m="m=one"), "not a whole number"),
])
def test_unusable_netlist(tmp_path, capsys, text, words):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    refused(*run(CLAMP, "bu_clamp", capsys, "--netlist", str(netlist)), "netlist", words)
