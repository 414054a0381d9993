"""A Magic failure fails the build and leaves no stale GDS behind."""
import os
import subprocess

from conftest import ROOT, apply_patch

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")


def draw(repo, cell, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run(["bash", "layout/run_magic.sh", cell], cwd=repo, env=e,
                          capture_output=True, text=True)


def test_good_build_then_missing_tech_removes_gds(repo_copy):
    gds = repo_copy / "build" / "gds" / "bu_fill1.gds"
    r = draw(repo_copy, "bu_fill1")
    assert r.returncode == 0, r.stderr
    assert gds.is_file()
    r = draw(repo_copy, "bu_fill1", {"MAGICRC": str(repo_copy / "nokit.magicrc")})
    assert r.returncode != 0
    assert "no magicrc" in r.stderr
    assert not gds.exists()


def test_wrong_technology_fails(repo_copy, tmp_path):
    # a magicrc that loads Magic's own default technology, not ihp-sg13g2
    rc = tmp_path / "other.magicrc"
    rc.write_text("tech load minimum\n")
    gds = repo_copy / "build" / "gds" / "bu_inv1.gds"
    assert draw(repo_copy, "bu_inv1").returncode == 0 and gds.is_file()
    r = draw(repo_copy, "bu_inv1", {"MAGICRC": str(rc)})
    assert r.returncode != 0
    assert "not ihp-sg13g2" in r.stderr, r.stderr
    assert not gds.exists()


def test_tcl_error_fails_and_leaves_no_gds(repo_copy):
    gds = repo_copy / "build" / "gds" / "bu_tap.gds"
    assert draw(repo_copy, "bu_tap").returncode == 0 and gds.is_file()
    apply_patch(repo_copy, "tests/cases/faults/magic_tcl_error.patch")
    r = draw(repo_copy, "bu_tap")
    assert r.returncode != 0
    assert "Magic failed on bu_tap" in r.stderr
    assert not gds.exists()


def test_make_names_this_kit_whatever_the_shell_says():
    env = dict(os.environ, PDK="nokit")
    r = subprocess.run(["make", "-s", "--no-print-directory", "--eval", "show-pdk: ; @echo $$PDK",
                        "show-pdk"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "ihp-sg13g2"
