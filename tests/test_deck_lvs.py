"""measure/deck_lvs.py: the kit's LVS deck on bu_clamp, the planted nmoscl_4 clamp, and inputs it must refuse."""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, apply_patch, copy_sources, load_module

SCRIPT = os.path.join(ROOT, "measure", "deck_lvs.py")
GDS = os.path.join(ROOT, "build", "gds", "bu_clamp.gds")
SCHEMATIC = os.path.join(ROOT, "cells", "bu_clamp.spice")
KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")

deck_lvs = load_module(os.path.join("measure", "deck_lvs.py"))
tap_ties = load_module(os.path.join("measure", "tap_ties.py"))


def run(gds, schematic, env=None):
    return subprocess.run([sys.executable, SCRIPT, str(gds), str(schematic)], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def schematic_of(tmp_path, model):
    path = tmp_path / f"{model}.spice"
    path.write_text(open(SCHEMATIC).read().replace("nmoscl_2 m=1", f"{model} m=1"))
    return path


# Kinds

def test_kinds_count_the_multiplier():
    devices = [("D", "D1", ["VDD", "VSS"], "nmoscl_2", ["m=2"]), ("D", "D2", ["VDD", "VSS"], "NMOSCL_2", []),
               ("M", "M1", ["a", "b", "c", "d"], "sg13_lv_nmos", ["w=1u", "l=0.13u"])]
    assert deck_lvs.kinds(devices) == {"nmoscl_2": 3, "sg13_lv_nmos": 1}


@pytest.mark.parametrize("m", ["m=1.5", "m=0"])
def test_kinds_refuse_a_broken_multiplier(m):
    with pytest.raises(ValueError, match="whole number"):
        deck_lvs.kinds([("D", "D1", ["VDD", "VSS"], "nmoscl_2", [m])])


# The built clamp

def test_built_clamp_matches():
    result = run(GDS, SCHEMATIC)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "layout nmoscl_2 = 1" in lines and "schematic nmoscl_2 = 1" in lines and "match = yes" in lines


def test_planted_nmoscl_4_is_told_by_its_kind_alone(tmp_path):
    repo = copy_sources(tmp_path / "repo", ("layout", "cells", "block"))
    shutil.copy(os.path.join(ROOT, "Makefile"), repo)
    apply_patch(repo, os.path.join("tests", "cases", "faults", "clamp_nmoscl4.patch"))
    env = dict(os.environ, KLAYOUT_PATH=KIT_KLAYOUT, PYTHON=sys.executable)
    subprocess.run(["klayout", "-zz", "-r", "layout/pcells.py", "-rd", "out=build/pcells", "-rd", "models=nmoscl_4"],
                   cwd=repo, env=env, check=True, capture_output=True)
    subprocess.run(["bash", "layout/run_magic.sh", "bu_clamp"], cwd=repo, env=env, check=True, capture_output=True)
    planted = repo / "build" / "gds" / "bu_clamp.gds"

    caught = run(planted, SCHEMATIC)
    assert caught.returncode == 1, caught.stderr
    assert {"layout nmoscl_4 = 1", "schematic nmoscl_2 = 1", "match = no"} <= set(caught.stdout.splitlines())

    # The same layout against a schematic that names nmoscl_4 matches, so the
    # kind is the only difference that the deck sees
    named = run(planted, schematic_of(tmp_path, "nmoscl_4"))
    assert named.returncode == 0, named.stderr
    assert "match = yes" in named.stdout.splitlines()


# Inputs that must be refused

def test_missing_gds_cannot_be_checked(tmp_path):
    result = run(tmp_path / "bu_clamp.gds", SCHEMATIC)
    assert result.returncode == 2
    assert "does not exist" in result.stderr and "match =" not in result.stdout


def test_garbled_schematic_cannot_be_checked(tmp_path):
    schematic = tmp_path / "bu_clamp.spice"
    schematic.write_text(".subckt bu_clamp VDD VSS\nD1 VDD m=1 VSS nmoscl_2\n.ends\n")
    result = run(GDS, schematic)
    assert result.returncode == 2
    assert "parameter" in result.stderr


def test_schematic_with_a_broken_multiplier_cannot_be_checked(tmp_path):
    schematic = tmp_path / "bu_clamp.spice"
    schematic.write_text(open(SCHEMATIC).read().replace("m=1", "m=1.5"))
    result = run(GDS, schematic)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "not a whole number" in result.stderr and "Traceback" not in result.stderr


def fake_kit(tmp_path, log):
    """A PDK_ROOT whose run_lvs.py writes the bu_tap fixtures as bu_clamp's outputs, with the given log."""
    outputs = tmp_path / "outputs"
    outputs.mkdir()
    shutil.copy(os.path.join(FIXTURES, "bu_tap_extracted.cir"), outputs / "bu_clamp_extracted.cir")
    shutil.copy(os.path.join(FIXTURES, "bu_tap_match.lvsdb"), outputs / "bu_clamp.lvsdb")
    (outputs / "bu_clamp.log").write_text(log)
    script = tmp_path / "fakekit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    script.parent.mkdir(parents=True)
    script.write_text(
        "import shutil, sys\n"
        "from pathlib import Path\n"
        "run = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
        f"for f in Path({str(outputs)!r}).iterdir():\n"
        "    shutil.copy(f, run)\n")
    return dict(os.environ, PDK_ROOT=str(tmp_path / "fakekit"), PYTHON_EXE=sys.executable)


@pytest.mark.parametrize("log, says", [
    ("", "is empty"), ("LVS done\n", "no single comparison verdict"),
    (f"{tap_ties.MATCH_LINE}\n{tap_ties.MISMATCH_LINE}\n", "no single comparison verdict")])
def test_log_without_one_verdict_cannot_be_checked(tmp_path, log, says):
    result = run(GDS, SCHEMATIC, env=fake_kit(tmp_path, log))
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr


def test_made_up_kit_cannot_be_checked(tmp_path):
    result = run(GDS, SCHEMATIC, env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 2
    assert "nokit" in result.stderr
