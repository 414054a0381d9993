"""block/vbias_grid.tcl on small floorplans of its own (tests/cases/block/grid_case.tcl)."""
import os
import subprocess

from conftest import ROOT


def grid_case(case, tmp_path):
    env = dict(os.environ, PDK="ihp-sg13g2", GRID_CASE=case, GRID_OUT=str(tmp_path / "grid.odb"))
    return subprocess.run(["openroad", "-no_init", "-exit", "tests/cases/block/grid_case.tcl"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_segments_without_a_midway_strap_get_their_own(tmp_path):
    result = grid_case("added", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    # both TopMetal1 straps lie over the macro, so the midway strap would too:
    # the full rows and each column get an added strap, cut around the macro
    assert "VBIAS grid: 3 straps (0 midway, 3 added), 4 strap pieces, 26 stacks, 26 landing taps" in result.stdout
    check = subprocess.run(["openroad", "-python", "-exit", "block/vbias_check.py", str(tmp_path / "grid.odb")],
                           cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
    assert "VBIAS check: 0 opens, 0 shorts" in check.stdout


def test_grid_without_topmetal_straps_fails(tmp_path):
    result = grid_case("no_straps", tmp_path)
    assert result.returncode != 0
    assert "no TopMetal1 strap found" in result.stdout + result.stderr
    assert not (tmp_path / "grid.odb").exists()
