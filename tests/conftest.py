import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
STD_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def copy_sources(dst, folders):
    """template.py and the named folders of the project, copied to dst."""
    dst.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "template.py"), dst)
    for d in folders:
        shutil.copytree(os.path.join(ROOT, d), dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


@pytest.fixture
def repo_copy(tmp_path):
    """A copy of the sources a cell build needs, with its own build/."""
    return copy_sources(tmp_path / "repo", ("layout", "lef", "cells", "measure", "block"))


def apply_patch(repo, patch):
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(ROOT, patch)], cwd=repo, check=True)


def load_module(relpath):
    """A project script as a module (its folder is no package)."""
    import importlib.util
    name = os.path.splitext(os.path.basename(relpath))[0]
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, relpath))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def write_lef_module():
    return load_module(os.path.join("lef", "write_lef.py"))
