"""The Verilog models against their truth tables in Icarus."""
import glob
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, apply_patch

BENCH = os.path.join(ROOT, "tests", "verilog", "tb_cells.v")


def icarus(verilog_dir, tmp_path, *defines):
    models = sorted(glob.glob(os.path.join(verilog_dir, "*.v")))
    assert models, f"no models in {verilog_dir}"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "tb"), BENCH, *models],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(tmp_path / "tb")], capture_output=True, text=True)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic", "power_pins"])
def test_models_follow_their_truth_tables(tmp_path, defines):
    run = icarus(os.path.join(ROOT, "verilog"), tmp_path, *defines)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS 4 cells, 10 checks" in run.stdout


def test_every_row_cell_has_a_model_with_its_rails():
    for schematic in glob.glob(os.path.join(ROOT, "cells", "bu_*.spice")):
        ports = next(line.split()[2:] for line in open(schematic) if line.lower().startswith(".subckt"))
        if "VBIAS" not in ports:
            continue
        cell = os.path.basename(schematic)[:-len(".spice")]
        model = open(os.path.join(ROOT, "verilog", f"{cell}.v")).read()
        for rail in ("VBIAS", "VDD", "VSS"):
            assert f"inout {rail};" in model, (cell, rail)


def test_a_model_with_the_wrong_function_fails(tmp_path):
    copy = tmp_path / "repo"
    shutil.copytree(os.path.join(ROOT, "verilog"), copy / "verilog")
    apply_patch(copy, os.path.join("tests", "cases", "faults", "verilog_inv_buffers.patch"))
    run = icarus(str(copy / "verilog"), tmp_path)
    assert run.returncode != 0
    assert "FAIL bu_inv1: A=0 gives 0, want 1" in run.stdout
