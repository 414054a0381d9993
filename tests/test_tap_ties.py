"""measure/tap_ties.py: the kit's KLayout LVS deck sees both ties of bu_tap."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch, load_module

ROOT = Path(__file__).resolve().parents[1]
CELL = "bu_tap"
FIXTURES = ROOT / "tests" / "fixtures"
GOOD = (FIXTURES / f"{CELL}_extracted.cir").read_text()
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
GOOD_LINE = "R$1 VDD \\$4 ntap1 A=0.435p P=3.5u"


def build(root):
    r = subprocess.run(["bash", str(root / "layout" / "run_magic.sh"), CELL], cwd=root,
                       capture_output=True, text=True)
    gds = root / "build" / "gds" / f"{CELL}.gds"
    assert r.returncode == 0 and gds.is_file(), f"build of {CELL} failed:\n{r.stdout}{r.stderr}"
    return gds


def check(root, gds, schematic, env=None):
    cmd = [sys.executable, str(root / "measure" / "tap_ties.py"), str(gds), str(schematic)]
    return subprocess.run(cmd, cwd=root, capture_output=True, text=True, env=env)


def load_tap_ties():
    return load_module("measure/tap_ties.py")


def test_fresh_build_passes():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing: run make first"
    r = check(ROOT, gds, ROOT / "cells" / f"{CELL}.spice")
    out = r.stdout.splitlines()
    assert "ntap1 = 1" in out, r.stdout + r.stderr
    assert "ptap1 = 1" in out, r.stdout + r.stderr
    assert "match = yes" in out, r.stdout + r.stderr
    assert r.returncode == 0, r.stdout + r.stderr


def test_no_ntap_fails(repo_copy):
    apply_patch(repo_copy, "tests/cases/faults/tap_no_ntap.patch")
    rowcells = (repo_copy / "layout" / "rowcells.py").read_text()
    tap_src = rowcells.split("def tap():")[1].split("\ndef ")[0]
    assert '"nsd"' not in tap_src and '"ptap"' in tap_src
    gds = build(repo_copy)
    r = check(repo_copy, gds, repo_copy / "cells" / f"{CELL}.spice")
    assert r.returncode == 1, r.stdout + r.stderr
    out = r.stdout.splitlines()
    assert "ntap1 = 0" in out, r.stdout + r.stderr
    assert "ptap1 = 1" in out, r.stdout + r.stderr
    assert "FAIL" in r.stderr


def test_missing_gds_fails():
    missing = ROOT / "build" / "tap_ties" / "no_such_cell.gds"
    r = check(ROOT, missing, ROOT / "cells" / f"{CELL}.spice")
    assert r.returncode == 2
    assert "GDS" in r.stderr and "does not exist" in r.stderr
    assert "match = yes" not in r.stdout


def test_missing_schematic_fails(tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"x")
    r = check(ROOT, gds, tmp_path / "no_such_cell.spice")
    assert r.returncode == 2
    assert "schematic" in r.stderr and "does not exist" in r.stderr


def test_not_a_gds_fails(tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_text("not a GDS stream\n")
    r = check(ROOT, gds, ROOT / "cells" / f"{CELL}.spice")
    assert r.returncode == 2, r.stdout + r.stderr
    assert "run_lvs.py exited" in r.stderr
    assert "match = " not in r.stdout


def test_made_up_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"x")
    r = check(ROOT, gds, ROOT / "cells" / f"{CELL}.spice", env=env)
    assert r.returncode == 2
    assert "nokit" in r.stderr and "run_lvs.py" in r.stderr


def fake_kit(tmp_path, outputs):
    """A PDK_ROOT whose run_lvs.py exits 0 and copies `outputs` ({name: bytes}) into --run_dir."""
    source = tmp_path / "outputs"
    source.mkdir()
    for name, data in outputs.items():
        (source / name).write_bytes(data)
    script = tmp_path / "fakekit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    script = script / "run_lvs.py"
    script.parent.mkdir(parents=True)
    script.write_text(
        "import shutil, sys\n"
        "from pathlib import Path\n"
        "run = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
        f"for f in Path({str(source)!r}).iterdir():\n"
        "    shutil.copy(f, run)\n")
    return dict(os.environ, PDK_ROOT=str(tmp_path / "fakekit"), PYTHON_EXE=sys.executable)


def deck_outputs(cir="bu_tap_extracted.cir", lvsdb="bu_tap_match.lvsdb", log="bu_tap_match.log"):
    """What the deck writes for bu_tap, each from a fixture; a name of None writes 0 bytes."""
    names = {f"{CELL}_extracted.cir": cir, f"{CELL}.lvsdb": lvsdb, f"{CELL}.log": log}
    return {out: (FIXTURES / src).read_bytes() if src else b"" for out, src in names.items()}


def check_fake(tmp_path, outputs, gds_data=b"x", schematic=None):
    env = fake_kit(tmp_path, outputs)
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(gds_data)
    return check(ROOT, gds, schematic or SCHEMATIC, env=env)


def test_no_outputs_fails(tmp_path):
    r = check_fake(tmp_path, {})
    assert r.returncode == 2, r.stdout + r.stderr
    assert "extracted netlist" in r.stderr and "does not exist" in r.stderr
    assert "match = " not in r.stdout


def test_fake_kit_with_matching_outputs_passes(tmp_path):
    r = check_fake(tmp_path, deck_outputs())
    assert r.returncode == 0, r.stdout + r.stderr
    assert "match = yes" in r.stdout.splitlines()


@pytest.mark.parametrize("lvsdb, log", [
    ("bu_tap_match.lvsdb", "bu_tap_mismatch.log"),
    ("bu_tap_mismatch.lvsdb", "bu_tap_match.log"),
])
def test_report_and_log_disagree_fails(tmp_path, lvsdb, log):
    r = check_fake(tmp_path, deck_outputs(lvsdb=lvsdb, log=log))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "match = no" in r.stdout.splitlines()
    assert "do not match" in r.stderr


@pytest.mark.parametrize("empty, what", [("gds", "GDS"), ("schematic", "schematic")])
def test_empty_input_fails(tmp_path, empty, what):
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_bytes(b"" if empty == "schematic" else SCHEMATIC.read_bytes())
    gds_data = b"" if empty == "gds" else b"x"
    r = check_fake(tmp_path, deck_outputs(), gds_data=gds_data, schematic=schematic)
    assert r.returncode == 2, r.stdout + r.stderr
    assert what in r.stderr and "is empty" in r.stderr


@pytest.mark.parametrize("output, what", [
    ("cir", "extracted netlist"),
    ("lvsdb", "LVS report"),
    ("log", "LVS log"),
])
def test_empty_deck_output_fails(tmp_path, output, what):
    r = check_fake(tmp_path, deck_outputs(**{output: None}))
    assert r.returncode == 2, r.stdout + r.stderr
    assert what in r.stderr and "is empty" in r.stderr
    assert "match = " not in r.stdout


def test_garbled_second_line_is_named(tmp_path):
    outputs = deck_outputs()
    lines = outputs[f"{CELL}_extracted.cir"].decode().splitlines(keepends=True)
    lines[1] = "R$0 VDD ntap1\n"
    outputs[f"{CELL}_extracted.cir"] = "".join(lines).encode()
    r = check_fake(tmp_path, outputs)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "line 2:" in r.stderr


@pytest.mark.parametrize("verdicts", ["none", "both"])
def test_log_without_a_single_verdict_fails(tmp_path, verdicts):
    match = (FIXTURES / "bu_tap_match.log").read_text()
    if verdicts == "none":
        log = "".join(line for line in match.splitlines(keepends=True) if "Netlists" not in line)
    else:
        log = match + (FIXTURES / "bu_tap_mismatch.log").read_text()
    outputs = deck_outputs()
    outputs[f"{CELL}.log"] = log.encode()
    r = check_fake(tmp_path, outputs)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "tap_ties: cannot check" in r.stderr and "no single comparison verdict" in r.stderr
    assert "Traceback" not in r.stderr


def test_wrong_arguments_fail():
    r = subprocess.run([sys.executable, str(ROOT / "measure" / "tap_ties.py"), "only.gds"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2
    assert "usage:" in r.stderr


def test_good_lines_parse():
    mod = load_tap_ties()
    devices = mod.parse_netlist(GOOD)
    assert mod.count_ties(devices) == {"ntap1": 1, "ptap1": 1}


@pytest.mark.parametrize("line", [
    "R$1 VDD \\$4 ntap1 A=0.435p P=",         # parameter without a value
    "R$1 VDD ntap1 A=0.435p P=3.5u",          # one net only
    "R$1 VDD \\$4 nt@p1 A=0.435p P=3.5u",     # not a model name
    "R$1 VDD A=0.435p \\$4 ntap1",            # parameter before the model
    "D$1 VDD \\$4 ntap1 A=0.435p P=3.5u",     # a tie that is not an R element
    "ntap1 = 1",                              # not a device line
    ".INCLUDE tie.spice",                     # a dot line the deck does not write
])
def test_garbled_line_fails(line):
    mod = load_tap_ties()
    text = GOOD.replace(GOOD_LINE, line)
    assert line in text
    with pytest.raises(ValueError):
        mod.parse_netlist(text)


@pytest.mark.parametrize("name, parses", [("R1", True), ("R", False)])
def test_device_name_length(name, parses):
    mod = load_tap_ties()
    text = GOOD.replace(GOOD_LINE, GOOD_LINE.replace("R$1", name, 1))
    assert f"\n{name} VDD" in text
    if parses:
        assert mod.count_ties(mod.parse_netlist(text)) == {"ntap1": 1, "ptap1": 1}
    else:
        with pytest.raises(ValueError, match="not a device line"):
            mod.parse_netlist(text)


def test_unsigned_exponent_parses():
    mod = load_tap_ties()
    text = GOOD.replace(GOOD_LINE, GOOD_LINE.replace("A=0.435p", "A=4.35e13"))
    devices = mod.parse_netlist(text)
    assert "A=4.35e13" in devices[0][4]
