"""layout/area_table.py: kit sizes read from the LEF; a missing counterpart or a garbled LEF fails."""
import subprocess
import sys

import pytest

import area_table as A
from conftest import ROOT, STD_LEF


def test_kit_sizes_from_the_kit_lef():
    sizes = A.kit_sizes(STD_LEF)
    w, h = sizes["sg13g2_inv_1"]
    assert (w, h) == (1.44, 3.78)
    table = {r[0]: r for r in A.rows(sizes)}
    assert table["bu_inv1"][2] == pytest.approx(6.048)
    assert table["bu_inv1"][4] == pytest.approx(5.4432)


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
