"""layout/area_table.py against the kit's standard-cell LEF."""
import subprocess
import sys

import pytest

import area_table as A
import template as T
from conftest import ROOT, STD_LEF


def test_kit_sizes_from_the_kit_lef():
    sizes = A.kit_sizes(STD_LEF)
    w, h = sizes["sg13g2_inv_1"]
    assert (w, h) == (1.44, 3.78)
    table = {r[0]: r for r in A.rows(sizes)}
    assert table["bu_inv1"][2] == pytest.approx(6.048)
    assert table["bu_inv1"][4] == pytest.approx(5.4432)


@pytest.mark.parametrize("args", [[STD_LEF], []], ids=["lef_given", "lef_from_pdk_root"])
def test_table_on_the_kit_lef_has_every_row(args):
    r = subprocess.run([sys.executable, f"{ROOT}/layout/area_table.py", *args],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    cells, blocks = r.stdout.split("\n\n")
    lines = cells.splitlines()
    assert lines[0] == "| cell | sites | area_um2 | kit cell | kit_area_um2 | ratio |"
    assert lines[1] == "|---|---|---|---|---|---|"
    assert [line.split("|")[1].strip() for line in lines[2:]] == T.ROW_CELLS
    assert "| bu_tap | 2 | 4.032 | - | - | - |" in lines
    assert "| bu_inv1 | 3 | 6.048 | sg13g2_inv_1 | 5.4432 | 1.11 |" in lines
    assert blocks.splitlines()[2] == "| bu_esdin_diff | 1895.040 | sg13g2_IOPadIn | 14400.0 | 0.13 |"


def test_block_without_its_kit_counterpart_fails(tmp_path):
    io = tmp_path / "io.lef"
    io.write_text("MACRO sg13g2_IOPadVdd\n  SIZE 80 BY 180 ;\nEND sg13g2_IOPadVdd\n")
    r = subprocess.run([sys.executable, f"{ROOT}/layout/area_table.py", "--io-lef", str(io)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "sg13g2_IOPadIn" in r.stderr and "not in the kit IO LEF" in r.stderr


def test_missing_counterpart_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n")
    with pytest.raises(KeyError, match="sg13g2_tiehi"):
        A.rows(A.kit_sizes(str(lef)))
    r = subprocess.run([sys.executable, f"{ROOT}/layout/area_table.py", str(lef)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "not in the kit LEF" in r.stderr


def test_garbled_or_missing_lef_fails(tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  SIZE one BY two ;\nEND x\n")
    with pytest.raises(ValueError, match="no MACRO with a SIZE"):
        A.kit_sizes(str(bad))
    r = subprocess.run([sys.executable, f"{ROOT}/layout/area_table.py", str(tmp_path / "nokit.lef")],
                       capture_output=True, text=True)
    assert r.returncode == 1


def test_macro_area_of_one_cell(tmp_path):
    assert A.macro_area_um2(STD_LEF, "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)
    lef = tmp_path / "cell.lef"
    for size, words in (("", "has no SIZE"), ("SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;", "2 SIZE lines"),
                        ("SIZE 1 2 ;", "unreadable SIZE"), ("SIZE 1 BY 0 ;", "SIZE 1.0 BY 0.0")):
        lef.write_text(f"MACRO bu_inv1\n  {size}\nEND bu_inv1\n")
        with pytest.raises(ValueError, match=words):
            A.macro_area_um2(str(lef), "bu_inv1")
    with pytest.raises(ValueError, match="no MACRO bu_buf2"):
        A.macro_area_um2(str(lef), "bu_buf2")
    with pytest.raises(OSError):
        A.macro_area_um2(str(tmp_path / "nokit.lef"), "bu_inv1")
