"""measure/tap_ties.py: the kit's KLayout LVS deck sees both ties of bu_tap.

| test                    | input                                        | expected             |
| ----------------------- | -------------------------------------------- | -------------------- |
| fresh_build_passes      | bu_tap built by make, cells/bu_tap.spice     | exit 0, 1 and 1, yes |
| no_ntap_fails           | copy patched with tap_no_ntap.patch, rebuilt | exit 1, ntap1 = 0    |
| missing_gds_fails       | a GDS that does not exist                    | exit 2               |
| missing_schematic_fails | a schematic that does not exist              | exit 2               |
| not_a_gds_fails         | a text file named .gds (run_lvs.py crashes)  | exit 2               |
| made_up_kit_fails       | PDK_ROOT pointing at a made-up `nokit` path  | exit 2               |
| no_outputs_fails        | stand-in run_lvs.py: exits 0, writes nothing | exit 2               |
| good_lines_parse        | parse_netlist() on two well-formed tie lines | 1 ntap1, 1 ptap1     |
| garbled_line_fails      | parse_netlist() on a garbled extracted line  | ValueError           |

Each kit LVS run on this cell takes seconds; the patched copy is built by Magic
in its own folder.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch, load_module

ROOT = Path(__file__).resolve().parents[1]
CELL = "bu_tap"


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


def test_no_outputs_fails(tmp_path):
    script = tmp_path / "fakekit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    script = script / "run_lvs.py"
    script.parent.mkdir(parents=True)
    script.write_text("import sys\nsys.exit(0)\n")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "fakekit"))
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"x")
    r = check(ROOT, gds, ROOT / "cells" / f"{CELL}.spice", env=env)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "extracted netlist" in r.stderr and "does not exist" in r.stderr
    assert "match = " not in r.stdout


GOOD = """* Extracted by KLayout with SG13G2 LVS runset

.SUBCKT bu_tap VDD VSS
R$1 VDD \\$4 ntap1 A=0.435p P=3.5u
R$2 VSS \\$5 ptap1 A=0.435p P=3.5u
.ENDS bu_tap
"""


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
    text = GOOD.replace("R$1 VDD \\$4 ntap1 A=0.435p P=3.5u", line)
    assert line in text
    with pytest.raises(ValueError):
        mod.parse_netlist(text)
