"""The nmoscl_4 netlist line of the IHP SG13G2 process documentation, section 4.7.10, against the kit's LVS deck."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import KIT, load_module

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "kit_findings"
CASES = ROOT / "tests" / "cases" / "kit_findings"
DOCUMENTED = CASES / "nmoscl4_documented.spice"
NAMED = CASES / "nmoscl4_named.spice"

sys.path.insert(0, str(ROOT / "measure"))
import tap_ties  # noqa: E402

deck_lvs = load_module("measure/deck_lvs.py")
labeller = load_module("measure/kit_nmoscl4_line.py")


def devices(path):
    return tap_ties.parse_netlist(Path(path).read_text())


def verdict(name):
    return tap_ties.log_verdict((FIXTURES / f"{name}.log").read_text())


def subckt_line(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.upper().startswith(".SUBCKT")]
    assert len(lines) == 1, lines
    return lines[0].split()


# Verdicts of the kept runs

def test_documented_line_fails():
    assert verdict("documented") is False
    assert deck_lvs.kinds(devices(FIXTURES / "documented_extracted.cir")) == {"nmoscl_4": 1}
    assert deck_lvs.kinds(devices(DOCUMENTED)) == {"nmoscl_2": 1}


def test_named_line_matches():
    assert verdict("named") is True
    assert deck_lvs.kinds(devices(FIXTURES / "named_extracted.cir")) == {"nmoscl_4": 1}
    assert deck_lvs.kinds(devices(NAMED)) == {"nmoscl_4": 1}


def test_labelled_pcell_has_both_pins():
    for name in ("documented", "named"):
        assert subckt_line(FIXTURES / f"{name}_extracted.cir") == [".SUBCKT", "nmoscl_4", "VDD", "VSS"]


def test_extracted_line_writes_anode_first():
    # The deck reads a schematic nmoscl line as C then A and writes its own as A then C.
    (_, _, schematic_nets, _, _), = devices(NAMED)
    (_, _, layout_nets, model, _), = devices(FIXTURES / "named_extracted.cir")
    assert schematic_nets == ["VDD", "VSS"]
    assert layout_nets == ["VSS", "VDD"]
    assert model == "nmoscl_4"


def test_unlabelled_pcell_fails_on_ports():
    assert verdict("unlabelled") is False
    assert subckt_line(FIXTURES / "unlabelled_extracted.cir") == [".SUBCKT", "nmoscl_4"]
    assert deck_lvs.kinds(devices(FIXTURES / "unlabelled_extracted.cir")) == deck_lvs.kinds(devices(NAMED))


# Garbled copies of the fixtures

def test_log_with_both_verdicts_fails():
    text = (FIXTURES / "documented.log").read_text() + (FIXTURES / "named.log").read_text()
    with pytest.raises(ValueError, match="no single comparison verdict"):
        tap_ties.log_verdict(text)


def test_log_without_verdict_fails():
    text = (FIXTURES / "named.log").read_text()
    cut = "".join(line for line in text.splitlines(True) if tap_ties.MATCH_LINE not in line)
    assert cut != text
    with pytest.raises(ValueError, match="no single comparison verdict"):
        tap_ties.log_verdict(cut)


def test_extracted_without_subckt_fails():
    text = (FIXTURES / "named_extracted.cir").read_text()
    cut = "".join(line for line in text.splitlines(True) if not line.startswith(".SUBCKT"))
    with pytest.raises(ValueError, match="no .SUBCKT"):
        tap_ties.parse_netlist(cut)


def test_extracted_line_without_model_fails():
    text = (FIXTURES / "named_extracted.cir").read_text().replace(" nmoscl_4 m=1", " m=1")
    with pytest.raises(ValueError, match="two or more nets and a model"):
        tap_ties.parse_netlist(text)


def test_multiplicity_limits():
    text = (FIXTURES / "named_extracted.cir").read_text()
    assert deck_lvs.kinds(tap_ties.parse_netlist(text.replace("m=1", "m=2"))) == {"nmoscl_4": 2}
    for bad in ("m=0", "m=1.5"):
        with pytest.raises(ValueError, match="whole number"):
            deck_lvs.kinds(tap_ties.parse_netlist(text.replace("m=1", bad)))


# Pin labels of measure/kit_nmoscl4_line.py

def pcell_stub(path, vdd_at=(1000, 19000), vss_at=(1000, -1000), extra=()):
    """A cell nmoscl_4 with two Metal3 pins and TEXT labels at the given points (dbu)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nmoscl_4")
    cell.shapes(layout.layer(30, 2)).insert(db.Box(0, 18000, 20000, 20000))
    cell.shapes(layout.layer(30, 2)).insert(db.Box(0, -2000, 20000, 0))
    text = layout.layer(63, 0)
    for name, at in (("VDD", vdd_at), ("VSS", vss_at), *extra):
        cell.shapes(text).insert(db.Text(name, db.Trans(*at)))
    layout.write(str(path))
    return path


def metal3_texts(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("nmoscl_4")
    shapes = cell.shapes(layout.layer(30, 25))
    return sorted((s.text_string, s.text_pos.x, s.text_pos.y) for s in shapes.each() if s.is_text())


def test_labels_copied_to_metal3_text(tmp_path):
    out = tmp_path / "out" / "nmoscl_4.gds"
    assert labeller.main([str(pcell_stub(tmp_path / "in.gds")), str(out)]) == 0
    assert metal3_texts(out) == [("VDD", 1000, 19000), ("VSS", 1000, -1000)]


def test_label_on_pin_edge_is_taken(tmp_path):
    out = tmp_path / "nmoscl_4.gds"
    assert labeller.main([str(pcell_stub(tmp_path / "in.gds", vdd_at=(1000, 18000))), str(out)]) == 0
    assert ("VDD", 1000, 18000) in metal3_texts(out)


def test_label_just_off_pin_fails(tmp_path, capsys):
    out = tmp_path / "nmoscl_4.gds"
    assert labeller.main([str(pcell_stub(tmp_path / "in.gds", vdd_at=(1000, 17999))), str(out)]) == 2
    assert "0 TEXT labels VDD" in capsys.readouterr().err
    assert not out.exists()


def test_two_labels_on_pins_fail(tmp_path, capsys):
    stub = pcell_stub(tmp_path / "in.gds", extra=(("VSS", (5000, -500)),))
    assert labeller.main([str(stub), str(tmp_path / "nmoscl_4.gds")]) == 2
    assert "2 TEXT labels VSS" in capsys.readouterr().err


def test_missing_pcell_fails(tmp_path, capsys):
    assert labeller.main([str(tmp_path / "none.gds"), str(tmp_path / "nmoscl_4.gds")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_not_a_gds_fails(tmp_path, capsys):
    bad = tmp_path / "in.gds"
    bad.write_text("not a GDS stream\n")
    assert labeller.main([str(bad), str(tmp_path / "nmoscl_4.gds")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_other_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("nmoscl_2")
    layout.write(str(tmp_path / "in.gds"))
    assert labeller.main([str(tmp_path / "in.gds"), str(tmp_path / "nmoscl_4.gds")]) == 2
    assert "no cell nmoscl_4" in capsys.readouterr().err


# Live run of the kit's deck

def draw_pcell(folder):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"out={folder}",
                           "-rd", "models=nmoscl_4"], cwd=ROOT, env=env, capture_output=True, text=True)
    gds = folder / "nmoscl_4.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    return gds


def test_deck_live(tmp_path, monkeypatch, capsys):
    pcell = draw_pcell(tmp_path / "pcells")
    labelled = tmp_path / "labelled" / "nmoscl_4.gds"
    assert labeller.main([str(pcell), str(labelled)]) == 0
    capsys.readouterr()
    monkeypatch.setattr(deck_lvs, "RUN_BASE", str(tmp_path / "deck"))

    assert deck_lvs.main([str(labelled), str(DOCUMENTED)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert {"layout nmoscl_4 = 1", "schematic nmoscl_2 = 1", "match = no"} <= set(out), out
    run, = (tmp_path / "deck").glob("nmoscl_4.*")
    assert subckt_line(run / "nmoscl_4_extracted.cir") == [".SUBCKT", "nmoscl_4", "VDD", "VSS"]
    assert tap_ties.report_match(str(run / "nmoscl_4.lvsdb")) is False

    # same layout, model named nmoscl_4, as the control
    assert deck_lvs.main([str(labelled), str(NAMED)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert {"layout nmoscl_4 = 1", "schematic nmoscl_4 = 1", "match = yes"} <= set(out), out
