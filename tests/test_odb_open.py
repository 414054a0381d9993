"""Every block script that opens a database: databases that read but hold no usable block, and a file name that is not UTF-8."""
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

ENV = dict(os.environ, PDK="ihp-sg13g2")
SPEF = os.path.join(ROOT, "tests", "cases", "block", "pad_hand_spef.txt")


def openers(odb, out):
    """(command after 'openroad -python -exit', the script's own words on stderr) of each opener."""
    return {
        "vbias_check": (["block/vbias_check.py", odb], "VBIAS check: cannot read"),
        "pad_check": (["block/pad_check.py", odb], "pad check: cannot read"),
        "lanes_tree": (["block/lanes_tree.py", odb, SPEF, os.path.join(out, "lanes.sp")], "lanes tree: "),
        "lvs_odb": (["block/lvs_odb.py", odb, "cells", os.path.join(out, "block.cdl"), os.path.join(out, "block.json")],
                    "lvs_odb: database "),
        "die_area": (["block/die_area.py", odb], "die area: "),
    }


def run(args):
    command = [os.fsencode(word) for word in ["openroad", "-python", "-exit"] + args]
    return subprocess.run(command, cwd=ROOT, env=ENV, capture_output=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """{kind: path} of the small databases of tests/cases/block/odb_case.py."""
    folder = tmp_path_factory.mktemp("odb")
    found = {}
    for kind in ("no_chip", "no_units", "no_die", "die"):
        out = folder / f"{kind}.odb"
        result = run(["tests/cases/block/odb_case.py", kind, str(out)])
        assert result.returncode == 0 and out.is_file(), result.stderr.decode(errors="replace")[-2000:]
        found[kind] = out
    return found


def refused(result, own, says):
    """Exit 2 with the script's own message and the reason, no Traceback."""
    stderr = result.stderr.decode(errors="replace")
    assert result.returncode == 2, result.stdout.decode(errors="replace")[-2000:] + stderr[-2000:]
    assert own in stderr and says in stderr, stderr[-2000:]
    assert "Traceback" not in stderr + result.stdout.decode(errors="replace")
    return True


SCRIPTS = ["vbias_check", "pad_check", "lanes_tree", "lvs_odb", "die_area"]


@pytest.mark.parametrize("script", SCRIPTS)
def test_database_without_a_chip_fails(tmp_path, cases, script):
    odb = cases["no_chip"]
    args, own = openers(str(odb), str(tmp_path))[script]
    assert refused(run(args), own, f"{odb} holds no block")


@pytest.mark.parametrize("script", SCRIPTS)
def test_block_without_database_units_fails(tmp_path, cases, script):
    odb = cases["no_units"]
    args, own = openers(str(odb), str(tmp_path))[script]
    assert refused(run(args), own, f"{odb} holds a block without database units")


@pytest.mark.parametrize("script", SCRIPTS)
def test_file_name_not_utf8_fails(tmp_path, cases, script):
    # a whole database, so that only its name is wrong
    odb = os.path.join(os.fsencode(tmp_path), b"rx\xff.odb")
    shutil.copy(cases["die"], odb)
    args, own = openers(os.fsdecode(odb), str(tmp_path))[script]
    assert refused(run(args), own, "the file name is not UTF-8")


def test_die_of_a_block_without_one_fails(cases):
    odb = cases["no_die"]
    assert refused(run(["block/die_area.py", str(odb)]), "die area: ", "holds a block without a die")


def test_die_in_microns(cases):
    result = run(["block/die_area.py", str(cases["die"])])
    assert result.returncode == 0, result.stderr.decode(errors="replace")[-2000:]
    assert "die: 1.0000 2.0000 64.3600 56.6000 um" in result.stdout.decode().splitlines()
