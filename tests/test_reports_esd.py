"""reports/esd.py: its parsing, the kit netlist it reads, and the committed report."""
import os

import pytest

from conftest import ROOT, load_module

ESD = load_module(os.path.join("reports", "esd.py"))
KIT_IO = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_io", "spice",
                      "sg13g2_io.spi")


def test_parse_sim_reads_each_bench_corner_and_temperature():
    text = ("esd tt temp=-40: leak_p_na=4.1e-08, cadd_p_ff=74.7\n"
            "esd_rx tt temp=150: delay_add_ps=3.9520..3.9521\n"
            "row esd_leak_p, met: 0.04 nA\n")
    assert ESD.parse_sim(text) == {("esd", "tt", -40.0): {"leak_p_na": [4.1e-08], "cadd_p_ff": [74.7]},
                                   ("esd_rx", "tt", 150.0): {"delay_add_ps": [3.952, 3.9521]}}


@pytest.mark.parametrize("line", ["esd tt temp=27: leak_p_na", "esd tt temp=27: leak_p_na=garbled"])
def test_parse_sim_refuses_a_garbled_figure(line):
    with pytest.raises(ValueError):
        ESD.parse_sim(line + "\n")


def test_kit_cells_read_from_the_kit_netlist(tmp_path):
    lines = ESD.kit_subcircuits(KIT_IO).splitlines()
    assert lines[0].startswith(".subckt sg13g2_DCPDiode")
    assert sum("dpantenna" in line for line in lines) == 2
    assert sum(" dantenna " in line for line in lines) == 2
    assert not any("[" in line for line in lines)
    other = tmp_path / "io.spi"
    other.write_text(".subckt sg13g2_DCPDiode a c g\n.ends sg13g2_DCPDiode\n")
    with pytest.raises(ValueError, match="sg13g2_DCNDiode"):
        ESD.kit_subcircuits(str(other))


@pytest.mark.parametrize("edges", [[3.9, 4.1], [4.1, 3.9]])
def test_table_takes_the_greater_of_the_printed_values(edges):
    found = {}
    for temp in ESD.TEMPS:
        found[("esd", "tt", float(temp))] = {name: [1.0] for name in ESD.FIGURES if name != "delay_add_ps"}
        found[("esd_rx", "tt", float(temp))] = {"delay_add_ps": list(edges)}
    assert ESD.table_from(found, "tt")[27]["delay_add_ps"] == 4.1
    del found[("esd_rx", "tt", 150.0)]["delay_add_ps"]
    with pytest.raises(ValueError, match="no delay_add_ps at tt, 150 C"):
        ESD.table_from(found, "tt")
    del found[("esd", "tt", -40.0)]
    with pytest.raises(ValueError, match="no esd figures at tt, -40 C"):
        ESD.table_from(found, "tt")


def test_report_row_format():
    row = {name: 1.0 for name in ESD.FIGURES}
    kit = {"kit_leak_na": 0.1, "kit_c_ff": 61.0}
    hand = {"leak_hand_na": 0.04, "cadd_hand_ff": 79.7}
    ours = {corner: {temp: dict(row) for temp in ESD.TEMPS} for corner in ESD.CORNERS}
    ours["typ_1p20V_27C"][27]["delay_add_ps"] = 4.25
    each = lambda value: {corner: {temp: value for temp in ESD.TEMPS} for corner in ESD.CORNERS}  # noqa: E731
    text = ESD.report(ours, each(kit), each(hand))
    assert "| typ_1p20V_27C | 27 | 1 | 1 | 1.0 | 1.0 | 1.00 | 4.25 | 0.04 | 79.7 | 0.1 | 61.0 |" in text


def test_gmin_is_read_from_the_bench(tmp_path):
    assert ESD.deck_gmin() == 1e-18
    deck = tmp_path / "esd.sp"
    for text, times in (("* no option\n", 0), (".option gmin=1e-18\n.option gmin=1e-15\n", 2)):
        deck.write_text(text)
        with pytest.raises(ValueError, match=f"gmin {times} times"):
            ESD.deck_gmin(str(deck))


def test_committed_report_is_the_generated_one(tmp_path):
    out = tmp_path / "esd.md"
    assert ESD.main(["esd.py", str(out)]) == 0
    assert out.read_text() == open(os.path.join(ROOT, "reports", "esd.md")).read()
