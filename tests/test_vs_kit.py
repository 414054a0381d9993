"""reports/vs_kit.py: ngspice output, LEF areas, the ratio table, the hand FO4 and the committed report."""
import os
import re

import pytest

from conftest import ROOT, STD_LEF, load_module

VS = load_module(os.path.join("reports", "vs_kit.py"))
CompareError = VS.CompareError
INV_NETLIST = ".subckt bu_inv1 A Y VBIAS VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends bu_inv1"
KIT_INV_NETLIST = (".subckt sg13g2_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                   ".ends sg13g2_inv_1")


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


# ngspice output

def test_parse_printed_reads_each_vector_and_skips_other_lines():
    text = ("fo4_rise_bu_inv1    =  6.4e-11 targ=  2.8e-10 trig=  2.2e-10\n"
            "fo4_rise_bu_inv1 = 6.420000e-11\n"
            "Note: Simulation executed from .control section\n"
            "leak_a0_bu_inv1 = 3.305e-11\n")
    assert VS.parse_printed(text, ["fo4_rise_bu_inv1", "leak_a0_bu_inv1"]) == {
        "fo4_rise_bu_inv1": 6.42e-11, "leak_a0_bu_inv1": 3.305e-11}


def test_parse_printed_refuses_a_missing_vector():
    with pytest.raises(CompareError, match="printed no leak_a1_bu_inv1"):
        VS.parse_printed("leak_a0_bu_inv1 = 3.3e-11\n", ["leak_a0_bu_inv1", "leak_a1_bu_inv1"])


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "-inf", "1.2.3", "6.4e-11,"])
def test_parse_printed_refuses_a_garbled_value(value):
    with pytest.raises(CompareError, match="fo4_fall_bu_inv1"):
        VS.parse_printed(f"fo4_fall_bu_inv1 = {value}\n", ["fo4_fall_bu_inv1"])


def test_parse_printed_refuses_an_empty_value():
    with pytest.raises(CompareError, match="printed no fo4_fall_bu_inv1"):
        VS.parse_printed("fo4_fall_bu_inv1 = \n", ["fo4_fall_bu_inv1"])


def test_parse_printed_refuses_a_vector_printed_twice():
    with pytest.raises(CompareError, match="twice"):
        VS.parse_printed("rn_bu_inv1 = 3270\nrn_bu_inv1 = 3270\n", ["rn_bu_inv1"])


@pytest.mark.parametrize("line", [" meas tran fo4_rise_bu_inv1 trig v(a) val=0.6 fall=1 failed!",
                                  "Error: measure  fo4_rise_bu_inv1  trig(TARG) : out of interval"])
def test_read_output_refuses_a_failed_measurement(line):
    with pytest.raises(CompareError, match="ngspice"):
        VS.read_output(f"{line}\nfo4_rise_bu_inv1 = 6.4e-11\n", ["fo4_rise_bu_inv1"])


TINY = """* RC step
V1 a 0 pulse(0 1 10p 10p 10p 100p 1n)
R1 a b 1k
C1 b 0 10f
.control
set num_threads=1
tran 1p 300p 0 1p
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val={level} rise=1
print delay
.endc
.end
"""


def test_ngspice_run_reads_a_measurement(tmp_path):
    found = VS.run_ngspice(str(tmp_path), TINY.format(level=0.5), ["delay"])
    assert found["delay"] == near(6.93e-12, rel=0.1)
    assert (tmp_path / "vs_kit.out").exists()


def test_ngspice_run_with_a_failed_measurement_fails(tmp_path):
    with pytest.raises(CompareError, match="failed|rror"):
        VS.run_ngspice(str(tmp_path), TINY.format(level=5), ["delay"])


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CompareError, match="cannot run ngspice"):
        VS.run_ngspice(str(tmp_path / "run"), TINY.format(level=0.5), ["delay"])
    with pytest.raises(CompareError, match="cannot run signoff"):
        VS.extract(str(tmp_path / "extracted"))


# Netlists and deck

def test_instance_follows_each_cell_port_order():
    assert VS.instance("d", "bu_inv1", INV_NETLIST, "a", "y", "vs") == "Xd a y 0 vs 0 bu_inv1"
    assert VS.instance("d", "sg13g2_inv_1", KIT_INV_NETLIST, "a", "y", "vs") == "Xd y a vs 0 sg13g2_inv_1"


@pytest.mark.parametrize("ports", ["A Y VBIAS VDD VSS VNW", "A VBIAS VDD VSS", "Y VBIAS VDD VSS"])
def test_instance_refuses_an_unknown_or_missing_port(ports):
    netlist = f".subckt bu_inv1 {ports}\n.ends bu_inv1"
    with pytest.raises(CompareError, match="bu_inv1"):
        VS.instance("d", "bu_inv1", netlist, "a", "y", "vdd")


def test_subckt_refuses_a_netlist_without_the_cell():
    assert VS.subckt("* x\n" + INV_NETLIST + "\n", "bu_inv1") == INV_NETLIST
    with pytest.raises(CompareError, match="no subcircuit sg13g2_inv_1"):
        VS.subckt(INV_NETLIST, "sg13g2_inv_1")


def test_deck_is_single_threaded_with_a_fixed_step():
    netlists = {cell: f".subckt {cell} {' '.join(pin for pin in VS.PINS[cell] if pin)} VDD VSS\n.ends {cell}"
                for cell in VS.CELLS}
    text = VS.deck("slow_1p08V_125C", netlists)
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", text, re.M)
    assert "\n.temp 125\n" in text and "\n.param vdd=1.08\n" in text
    assert text.count("set num_threads=1") == 1
    assert re.findall(r"^tran .*$", text, re.M) == ["tran 5e-13 2.05e-09 0 5e-13"]
    for cell in VS.CELLS:
        assert all(f"print {name}" in text for name in VS.vectors(cell))


# Figures

@pytest.mark.parametrize("first, second", [(-3.0e-15, 4.0e-15), (4.0e-15, -3.0e-15)])
def test_input_capacitance_and_energy_average_both_edges_in_either_order(first, second):
    values = {name: 1e-12 for name in VS.all_vectors()}
    values["qin_1_bu_inv1"], values["qin_2_bu_inv1"] = first, second
    values["qdd_1_bu_inv1"], values["qdd_2_bu_inv1"] = (-2e-14, -1e-15) if first < 0 else (-1e-15, -2e-14)
    row = VS.figures(values, "typ_1p20V_27C")["bu_inv1"]
    assert row["cin_ff"] == near(3.5 / 1.2)
    assert row["energy_fj"] == near(21e-15 / 2 * 1.2 * 1e15)


def test_figures_units():
    values = {name: 1e-12 for name in VS.all_vectors()}
    values.update(leak_a0_bu_inv1=3e-11, fo4_fall_bu_inv1=6.8e-11, leak_tie_sg13g2_tiehi=4e-11,
                  rn_bu_inv1=3270.0, cout_fall_bu_inv1=1.9e-15)
    table = VS.figures(values, "slow_1p08V_125C")
    assert table["bu_inv1"]["leak_a0_pw"] == near(3e-11 * 1.08 * 1e12)
    assert table["bu_inv1"]["fo4_fall_ps"] == near(68.0)
    assert table["bu_inv1"]["rn_ohm"] == 3270.0 and table["bu_inv1"]["cout_fall_ff"] == near(1.9)
    assert table["sg13g2_tiehi"] == {"leak_pw": near(4e-11 * 1.08 * 1e12)}
    assert "rn_ohm" not in table["bu_buf2"]


# Areas and the ratio table

LEF = "MACRO {cell}\n  CLASS CORE ;\n  {size}\nEND {cell}\n"


def test_lef_area_reads_the_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.format(cell="bu_inv1", size="SIZE 1.440 BY 4.200 ;"))
    assert VS.lef_area(str(path), "bu_inv1") == near(1.44 * 4.2)
    path.write_text(LEF.format(cell="bu_inv1", size="SIZE 0.001 BY 4.200 ;"))
    assert VS.lef_area(str(path), "bu_inv1") == near(0.0042)


@pytest.mark.parametrize("size", ["", "SIZE 1.44 BY 4.2 ;\n  SIZE 1.44 BY 4.2 ;", "SIZE 1.44 4.2 ;",
                                  "SIZE 1.44 BY x ;", "SIZE 0 BY 4.2 ;", "SIZE 1.44 BY -4.2 ;"])
def test_lef_area_refuses_a_missing_or_garbled_size(tmp_path, size):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.format(cell="bu_inv1", size=size))
    with pytest.raises(CompareError, match="bu_inv1"):
        VS.lef_area(str(path), "bu_inv1")


def test_lef_area_refuses_a_missing_file(tmp_path):
    with pytest.raises(CompareError, match="cannot read"):
        VS.lef_area(str(tmp_path / "none.lef"), "bu_inv1")


def test_areas_of_the_committed_and_kit_lef():
    found = VS.areas()
    assert found["bu_inv1"] / found["sg13g2_inv_1"] == near(4.2 / 3.78)


def test_kit_cell_missing_from_the_lef_fails(tmp_path):
    text = open(STD_LEF).read()
    cut = re.sub(r"^MACRO sg13g2_tielo\s*$.*?^END sg13g2_tielo\s*$", "", text, flags=re.M | re.S)
    assert cut != text
    lef = tmp_path / "stdcell.lef"
    lef.write_text(cut)
    with pytest.raises(CompareError, match="no MACRO sg13g2_tielo"):
        VS.areas(kit_lef=str(lef))


def sample():
    area = {cell: 5.0 for cell in VS.CELLS}
    sims = {"typ_1p20V_27C": {cell: {"leak_pw": 40.0} for cell in VS.CELLS}}
    for cell in VS.GATES:
        sims["typ_1p20V_27C"][cell] = {name: 1.0 for name in VS.FIGURES if name not in ("area_um2", "leak_pw")}
    return area, sims


@pytest.mark.parametrize("ours, kit", [(2.0, 1.0), (1.0, 2.0)])
def test_ratio_is_ours_over_the_kit_in_either_order(ours, kit):
    area, sims = sample()
    sims["typ_1p20V_27C"]["bu_tiehi"]["leak_pw"] = ours
    sims["typ_1p20V_27C"]["sg13g2_tiehi"]["leak_pw"] = kit
    table = {(row[0], row[2]): row[3]["typ_1p20V_27C"] for row in VS.rows(area, sims)}
    assert table[("bu_tiehi", "leak_pw")] == (ours, kit, ours / kit)
    assert table[("bu_tiehi", "area_um2")] == (5.0, 5.0, 1.0)
    assert len(table) == 2 * 7 + 2 * 2


def test_ratio_table_refuses_a_missing_kit_figure():
    area, sims = sample()
    del sims["typ_1p20V_27C"]["sg13g2_buf_2"]["fo4_fall_ps"]
    with pytest.raises(CompareError, match="fo4_fall_ps of bu_buf2 / sg13g2_buf_2"):
        VS.rows(area, sims)


def test_ratio_table_refuses_a_missing_kit_area():
    area, sims = sample()
    del area["sg13g2_tielo"]
    with pytest.raises(CompareError, match="area of bu_tielo / sg13g2_tielo"):
        VS.rows(area, sims)


def test_ratio_table_refuses_a_zero_kit_figure():
    area, sims = sample()
    sims["typ_1p20V_27C"]["sg13g2_inv_1"]["cin_ff"] = 0.0
    with pytest.raises(CompareError, match="zero"):
        VS.rows(area, sims)


# Hand estimate

def test_hand_fo4_takes_each_edge_resistance_and_capacitance():
    row = {"rp_ohm": 4000.0, "rn_ohm": 2000.0, "cin_ff": 3.0, "cout_rise_ff": 2.0, "cout_fall_ff": 1.0}
    hand = VS.hand_fo4(row)
    step_rise, step_fall = 0.6931 * 4.0 * 14.0, 0.6931 * 2.0 * 13.0
    slope_rise, slope_fall = 2.1972 * 2.0 * 13.0, 2.1972 * 4.0 * 14.0
    assert hand["rise"][:2] == (near(step_rise, 1e-4), near(slope_rise, 1e-4))
    assert hand["fall"][:2] == (near(step_fall, 1e-4), near(slope_fall, 1e-4))
    assert hand["rise"][2] == near((step_rise ** 2 + slope_rise ** 2 / 4) ** 0.5, 1e-4)


@pytest.mark.parametrize("simulated, hand, agrees", [(150.0, 100.0, True), (100.0, 150.0, True),
                                                     (150.2, 100.0, False), (100.0, 150.2, False)])
def test_within_factor_at_its_limit_both_ways(simulated, hand, agrees):
    assert VS.within_factor(simulated, hand) is agrees


@pytest.mark.parametrize("simulated, hand", [(0.0, 60.0), (60.0, -1.0)])
def test_within_factor_refuses_a_delay_that_is_not_positive(simulated, hand):
    with pytest.raises(CompareError):
        VS.within_factor(simulated, hand)


# The whole run

@pytest.fixture(scope="module")
def kept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vs_kit")
    assert VS.main(["vs_kit.py", "--keep", str(folder), "--out", str(folder / "vs_kit.md")]) == 0
    return folder


def test_committed_report_is_the_generated_one(kept):
    assert (kept / "vs_kit.md").read_text() == open(os.path.join(ROOT, "reports", "vs_kit.md")).read()


@pytest.mark.parametrize("corner", list(VS.CORNERS))
@pytest.mark.parametrize("cell", VS.INVERTERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hand_fo4_agrees_with_the_simulated_fo4(kept, corner, cell, edge):
    text = (kept / corner / "vs_kit.out").read_text()
    row = VS.figures(VS.read_output(text, VS.all_vectors()), corner)[cell]
    estimate = VS.hand_fo4(row)[edge][2]
    assert VS.within_factor(row[f"fo4_{edge}_ps"], estimate), (row[f"fo4_{edge}_ps"], estimate)
