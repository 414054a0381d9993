"""The clock lanes: OpenSTA's figures (block/lanes.py), the routed tree for ngspice (block/lanes_tree.py) and the two compared."""
import json
import os
import re
import subprocess

import pytest

from conftest import ROOT, load_module

lanes = load_module(os.path.join("block", "lanes.py"))
tree = load_module(os.path.join("block", "lanes_tree.py"))
CASES = os.path.join(ROOT, "tests", "cases", "lanes")
BUILD = os.path.join(ROOT, "build", "block")
CI_CORNERS = ["typ_1p20V_27C", "slow_1p08V_125C"]
ENV = dict(os.environ, PDK="ihp-sg13g2")


def path(endpoint, delay_ps, launch_ps=0.0, slack_ps=100.0, kind="max"):
    """One lane path as OpenSTA's JSON gives it."""
    pins = [{"pin": "CLK_RX", "arrival": launch_ps * 1e-12},
            {"pin": "u/A", "arrival": (launch_ps + 1) * 1e-12},
            {"pin": endpoint, "arrival": (launch_ps + delay_ps) * 1e-12}]
    return {"path_type": kind, "endpoint": endpoint, "slack": slack_ps * 1e-12, "source_path": pins}


def delays(values, slack=100.0):
    return {f"CLK[{index}]": (value, slack) for index, value in enumerate(values)}


# Limits

def test_limits_come_from_the_spec_rows():
    limits = lanes.read_limits(os.path.join(ROOT, lanes.CONFIG))
    assert limits == {"latency_ps": (None, 400), "skew_rise_ps": (None, 5), "skew_fall_ps": (None, 5),
                      "dcd_max_ps": (None, 5), "dcd_min_ps": (-5, None)}


def test_latency_row_and_sdc_bound_agree():
    sdc = open(os.path.join(ROOT, "block", "rx_input.sdc")).read()
    bound = re.search(r"^set_max_delay (\S+) -from \[get_ports CLK_RX\]", sdc, re.M)
    assert bound, "no latency bound in block/rx_input.sdc"
    assert float(bound.group(1)) * 1e3 == lanes.read_limits(os.path.join(ROOT, lanes.CONFIG))["latency_ps"][1]


@pytest.mark.parametrize("text, says", [
    ('[[spec]]\nname = "a"\nfigure = "lanes.latency_ps"\nmax = 400\n', "lanes.skew_rise_ps"),
    ('[[spec]\n', "bulkrow.toml"),
])
def test_short_or_garbled_configuration_fails(tmp_path, text, says):
    config = tmp_path / "bulkrow.toml"
    config.write_text(text)
    with pytest.raises(lanes.LaneError, match=re.escape(says)):
        lanes.read_limits(str(config))


def test_two_rows_on_one_figure_fail(tmp_path):
    config = tmp_path / "bulkrow.toml"
    config.write_text(open(os.path.join(ROOT, lanes.CONFIG)).read()
                      + '\n[[spec]]\nname = "again"\nfigure = "lanes.skew_fall_ps"\nmax = 9\n')
    with pytest.raises(lanes.LaneError, match="two rows"):
        lanes.read_limits(str(config))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(lanes.LaneError, match="nokit.toml"):
        lanes.read_limits(str(tmp_path / "nokit.toml"))


# Delays and figures

def test_delay_is_taken_from_the_paths_own_launch_edge():
    found = lanes.lane_delays([path("CLK[0]", 380.0, launch_ps=100.0), path("CLK[1]", 381.0)], "case")
    assert found["CLK[0]"][0] == pytest.approx(380.0)
    assert found["CLK[1]"][0] == pytest.approx(381.0)


def test_min_paths_are_left_out():
    found = lanes.lane_delays([path("CLK[0]", 10.0), path("CLK[1]", 5.0, kind="min")], "case")
    assert list(found) == ["CLK[0]"]


@pytest.mark.parametrize("checks, says", [
    ([path("CLK[0]", 10.0), path("CLK[0]", 11.0)], "two paths end at CLK\\[0\\]"),
    ([path("CLK[0]", 10.0, kind="min")], "no max path"),
    ([{"path_type": "max", "endpoint": "CLK[0]", "slack": 0.0}], "without 'source_path'"),
])
def test_unusable_paths_fail(checks, says):
    with pytest.raises(lanes.LaneError, match=says):
        lanes.lane_delays(checks, "case")


@pytest.mark.parametrize("names, says", [
    (["CLK[0]", "CLK[2]"], "without a gap"),
    (["CLK[1]", "CLK[2]"], "without a gap"),
    (["CLK[0]", "PADP"], "no lane"),
])
def test_lane_names_must_run_from_zero(names, says):
    with pytest.raises(lanes.LaneError, match=says):
        lanes.lane_order(names, "case")


@pytest.mark.parametrize("rise, fall", [([240.0, 237.0], [236.0, 238.0]), ([237.0, 240.0], [238.0, 236.0])])
def test_figures_of_unequal_lanes_in_either_order(rise, fall):
    values = lanes.figures(delays(rise), delays(fall))
    assert values["latency_ps"] == pytest.approx(240.0)
    assert values["skew_rise_ps"] == pytest.approx(3.0)
    assert values["skew_fall_ps"] == pytest.approx(2.0)
    assert values["dcd_max_ps"] == pytest.approx(4.0)
    assert values["dcd_min_ps"] == pytest.approx(-1.0)


@pytest.mark.parametrize("rise, fall, latency", [([200.0, 201.0], [210.0, 205.0], 210.0),
                                                 ([210.0, 205.0], [200.0, 201.0], 210.0)])
def test_latency_takes_the_slower_edge_either_way(rise, fall, latency):
    assert lanes.figures(delays(rise), delays(fall))["latency_ps"] == pytest.approx(latency)


@pytest.mark.parametrize("rise_slack, fall_slack", [(20.0, 30.0), (30.0, 20.0)])
def test_least_slack_of_either_edge(rise_slack, fall_slack):
    values = lanes.figures(delays([1.0, 2.0], rise_slack), delays([1.0, 2.0], fall_slack))
    assert values["latency_slack_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("rise, fall, lanes_expected, says", [
    (delays([1.0, 2.0]), delays([1.0, 2.0, 3.0]), None, "other lanes"),
    (delays([1.0]), delays([1.0]), None, "one lane"),
    (delays([1.0, 2.0]), delays([1.0, 2.0]), 8, "2 lanes reported, 8 expected"),
])
def test_lanes_that_do_not_pair_fail(rise, fall, lanes_expected, says):
    with pytest.raises(lanes.LaneError, match=says):
        lanes.figures(rise, fall, lanes_expected)


LIMITS = {"latency_ps": (None, 400), "skew_rise_ps": (None, 5), "skew_fall_ps": (None, 5),
          "dcd_max_ps": (None, 5), "dcd_min_ps": (-5, None)}
GOOD = {"latency_ps": 380.0, "skew_rise_ps": 2.0, "skew_fall_ps": 2.0, "dcd_max_ps": 1.0, "dcd_min_ps": 0.5,
        "latency_slack_ps": 20.0}


@pytest.mark.parametrize("figure, value", [
    ("latency_ps", 400.0), ("skew_rise_ps", 5.0), ("skew_fall_ps", 5.0), ("dcd_max_ps", 5.0), ("dcd_min_ps", -5.0),
    ("latency_slack_ps", 0.0)])
def test_a_figure_on_its_limit_passes(figure, value):
    assert lanes.judge(dict(GOOD, **{figure: value}), LIMITS) == []


@pytest.mark.parametrize("figure, value", [
    ("latency_ps", 400.01), ("skew_rise_ps", 5.01), ("skew_fall_ps", 5.01), ("dcd_max_ps", 5.01),
    ("dcd_min_ps", -5.01), ("latency_slack_ps", -0.01)])
def test_a_figure_just_past_its_limit_fails(figure, value):
    failures = lanes.judge(dict(GOOD, **{figure: value}), LIMITS)
    assert len(failures) == 1 and failures[0].startswith(figure)


# The command on the block's own reports

def test_block_figures_pass_at_every_corner(capsys):
    corners = sorted({re.match(r"lanes_rise_(.*)\.json$", name)[1] for name in os.listdir(BUILD)
                      if name.startswith("lanes_rise_")})
    assert len(corners) == 4, f"STA at four corners expected in {BUILD}, found {corners}"
    assert lanes.main(corners + ["--config", os.path.join(ROOT, lanes.CONFIG), "--build", BUILD]) == 0
    assert len(re.findall(r"latency_ps = ", capsys.readouterr().out)) == 4


@pytest.mark.parametrize("damage, status", [("missing", 2), ("garbled", 2), ("no paths", 2)])
def test_damaged_report_fails(tmp_path, damage, status):
    for edge in ("rise", "fall"):
        name = f"lanes_{edge}_typ_1p20V_27C.json"
        text = open(os.path.join(BUILD, name)).read()
        if edge == "fall":
            text = {"missing": None, "garbled": text[:len(text) // 2], "no paths": '{"checks": []}'}[damage]
        if text is not None:
            (tmp_path / name).write_text(text)
    assert lanes.main(["typ_1p20V_27C", "--build", str(tmp_path),
                       "--config", os.path.join(ROOT, lanes.CONFIG)]) == status


def test_lane_missing_from_a_report_fails(tmp_path, capsys):
    for edge in ("rise", "fall"):
        name = f"lanes_{edge}_typ_1p20V_27C.json"
        report = json.load(open(os.path.join(BUILD, name)))
        if edge == "rise":
            report["checks"] = [check for check in report["checks"] if check["endpoint"] != "CLK[7]"]
        (tmp_path / name).write_text(json.dumps(report))
    assert lanes.main(["typ_1p20V_27C", "--build", str(tmp_path),
                       "--config", os.path.join(ROOT, lanes.CONFIG)]) == 2
    assert "other lanes" in capsys.readouterr().err


# The tree for ngspice

def tiny_spef():
    return tree.read_spef(open(os.path.join(CASES, "tiny_spef.txt")).read(), "tiny_spef.txt")


TINY = [("u1", "bu_inv1", {"A": "CLK_RX", "Y": "mid"}), ("u2", "bu_inv1", {"A": "mid", "Y": "CLK[0]"})]
TINY_NETS = {"CLK_RX", "mid", "CLK[0]"}


def tiny_lines(instances=TINY, nets=TINY_NETS, spef=None):
    spef, name = spef or tiny_spef()
    return tree.subcircuit(instances, nets, ["CLK[0]"], spef, name, os.path.join(ROOT, "cells"))


def test_spef_units_names_and_parts():
    spef, name = tiny_spef()
    assert name("*5") == "u1"
    assert spef["mid"]["pins"] == [("u1", "Y"), ("u2", "A")]
    assert spef["CLK[0]"]["ports"] == ["CLK[0]"]
    assert spef["mid"]["ground"][0] == ("*5:Y", pytest.approx(1e-15))
    assert spef["mid"]["coupling"][1] == ("*6:A", "*4:2", pytest.approx(0.3e-15))
    assert spef["CLK_RX"]["res"][1] == ("*1:1", "*5:A", pytest.approx(20.0))


@pytest.mark.parametrize("old, new, says", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "C_UNIT"),
    ("1 *5:Y *6:A 30", "1 *5:Y *6:A thirty", "line not read"),
    ("2 *6:A 0.5", "2 *6:A 0.5 0.6 0.7", "line not read"),
])
def test_garbled_spef_fails(old, new, says):
    text = open(os.path.join(CASES, "tiny_spef.txt")).read()
    assert old in text
    with pytest.raises(tree.TreeError, match=says):
        tree.read_spef(text.replace(old, new), "tiny_spef.txt")


def test_cells_sit_on_their_pin_nodes_in_schematic_order():
    lines = tiny_lines()
    assert lines[0] == ".subckt rx_lanes CLK_RX CLK_0_ VBIAS VDD VSS"
    assert "Xu1 u1__A u1__Y VBIAS VDD VSS bu_inv1" in lines
    assert "Xu2 u2__A u2__Y VBIAS VDD VSS bu_inv1" in lines
    assert lines[-1] == ".ends rx_lanes"


def test_resistors_join_pins_ports_and_inner_nodes():
    lines = tiny_lines()
    assert "RCLK_RX_0 CLK_RX CLK_RX__1 10" in lines
    assert "RCLK_RX_1 CLK_RX__1 u1__A 20" in lines
    assert "Rmid_0 u1__Y u2__A 30" in lines
    assert "RCLK_0__1 CLK_0___1 CLK_0_ 5" in lines


def test_coupling_inside_the_tree_is_drawn_once_and_outside_goes_to_vss():
    lines = tiny_lines()
    couplings = [line for line in lines if line.startswith("CX")]
    assert couplings == ["CX0 CLK_0___1 u1__Y 2e-16"]
    assert any(line.split()[1:] == ["u2__A", "VSS", "3e-16"] for line in lines if line.startswith("Cmid_x"))


def test_ground_capacitance_adds_up_to_the_spef():
    lines = tiny_lines()
    total = sum(float(line.split()[3]) for line in lines if line.startswith("C") and "VSS" in line.split()[1:3])
    inside = sum(float(line.split()[3]) for line in lines if line.startswith("CX"))
    assert total + inside == pytest.approx((1.5 + 2.0 + 0.7 - 0.2) * 1e-15)


def test_a_net_in_two_pieces_fails():
    spef, name = tiny_spef()
    spef["mid"]["res"] = []
    with pytest.raises(tree.TreeError, match="more than one piece"):
        tiny_lines(spef=(spef, name))


def test_a_pin_the_spef_does_not_hold_fails():
    spef, name = tiny_spef()
    spef["mid"]["pins"] = [("u1", "Y")]
    spef["mid"]["res"] = []
    spef["mid"]["ground"] = [("*5:Y", 1e-15)]
    spef["mid"]["coupling"] = []
    with pytest.raises(tree.TreeError, match="lacks the pin u2:A"):
        tiny_lines(spef=(spef, name))


def test_a_net_without_parasitics_fails():
    with pytest.raises(tree.TreeError, match="no SPEF net spare"):
        tiny_lines(nets=TINY_NETS | {"spare"})


def test_a_cell_without_a_schematic_fails():
    with pytest.raises(tree.TreeError, match="nokit_cell.spice"):
        tiny_lines(instances=TINY + [("u3", "nokit_cell", {"A": "mid"})])


def test_the_block_tree_holds_its_twelve_cells_and_eight_lanes():
    text = open(os.path.join(BUILD, "rx_lanes.sp")).read()
    assert text.splitlines()[2].split()[:11] == [".subckt", "rx_lanes", "CLK_RX"] + [f"CLK_{i}_" for i in range(8)]
    assert len(re.findall(r"^X", text, re.M)) == 12


def run_tree(database, tmp_path):
    return subprocess.run(["openroad", "-python", "-exit", os.path.join(ROOT, "block", "lanes_tree.py"),
                           str(database), os.path.join(CASES, "tiny_spef.txt"), str(tmp_path / "out.sp")],
                          cwd=ROOT, env=ENV, capture_output=True, text=True)


@pytest.mark.parametrize("content, says", [(None, "no such file"), (b"", "empty file"),
                                           (b"nokit database" * 40, "not an OpenDB database")])
def test_unreadable_database_exits_2(tmp_path, content, says):
    database = tmp_path / "nokit.odb"
    if content is not None:
        database.write_bytes(content)
    result = run_tree(database, tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "lanes tree:" in result.stderr and says in result.stderr
    assert "Traceback" not in result.stderr


def test_truncated_database_exits_2(tmp_path):
    database = tmp_path / "cut.odb"
    database.write_bytes(open(os.path.join(BUILD, "rx_input.odb"), "rb").read()[:2000])
    result = run_tree(database, tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "lanes tree:" in result.stderr and "is not a whole OpenDB database" in result.stderr
    assert "Traceback" not in result.stderr


# OpenSTA's figures against the lanes bench on the extracted cells, once

# With the ramp-characterised Liberty, latency agreed to 0.2 % and skew to
# 0.7 ps. Distortion is a difference of two delays of some 300 ps: signoff's
# arcs hold each Liberty delay within 0.6 % of ngspice, which lets four
# stages move it by 2 ps.
AGREE = {"latency_ps": ("share", 0.01), "skew_rise_ps": ("ps", 1.0), "skew_fall_ps": ("ps", 1.0),
         "dcd_max_ps": ("ps", 2.5), "dcd_min_ps": ("ps", 2.5)}
# OpenSTA with the driven input edge times the lanes 5.8 % (typ) and 6.1 %
# (slow) above the bench, because a Liberty pin capacitance loads its driver
# with charge that a gate input draws only after its input is halfway
# (doc/characterisation.md).
PESSIMISM = 0.10


def agrees(figure, sta, spice):
    kind, tolerance = AGREE[figure]
    return abs(sta - spice) <= (tolerance * abs(spice) if kind == "share" else tolerance)


@pytest.fixture(scope="module")
def simulated():
    result = subprocess.run(["signoff", "sim", "signoff/bulkrow.toml", "lanes"], cwd=ROOT, env=ENV,
                            capture_output=True, text=True)
    # It exits 1 while the swing row fails; each figure must still be in its log.
    assert result.returncode in (0, 1) and "Traceback" not in result.stderr, result.stdout + result.stderr
    figures = {}
    for corner in CI_CORNERS:
        log = open(os.path.join(ROOT, "build", "signoff", "bulkrow.sim.lanes", "spec", "lanes", corner,
                                "run.log")).read()
        figures[corner] = {name: float(value) for name, value in re.findall(r"^(\w+_ps) = (\S+)$", log, re.M)}
        assert set(lanes.FIGURES) <= set(figures[corner]), f"{corner}: {sorted(figures[corner])}"
    return figures


def listed(cases, misses, reason):
    return [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}"))
            if case in misses else case for case in cases]


@pytest.mark.parametrize("corner, figure", listed(
    [(corner, figure) for corner in CI_CORNERS for figure in lanes.FIGURES],
    {(corner, "latency_ps") for corner in CI_CORNERS},
    "with the driven input edge OpenSTA's latency lies 5.8 to 6.1 % above the bench's"))
def test_sta_agrees_with_the_bench(simulated, corner, figure):
    sta = lanes.corner_figures(BUILD, corner, 8)[figure]
    assert agrees(figure, sta, simulated[corner][figure]), f"OpenSTA {sta:.2f}, bench {simulated[corner][figure]:.2f}"


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_sta_latency_is_never_below_the_bench(simulated, corner):
    sta = lanes.corner_figures(BUILD, corner, 8)["latency_ps"]
    bench = simulated[corner]["latency_ps"]
    assert bench <= sta <= bench * (1 + PESSIMISM), f"OpenSTA {sta:.2f}, bench {bench:.2f}"


@pytest.mark.parametrize("corner, figure, factor", listed(
    [(corner, figure, factor) for corner in CI_CORNERS for figure in ("latency_ps", "skew_rise_ps", "skew_fall_ps")
     for factor in (2.0, 0.5)],
    {("typ_1p20V_27C", "skew_fall_ps", 0.5)},
    "at typ_1p20V_27C OpenSTA's fall skew is 1.8 ps and the bench's 1.84 ps, so half of OpenSTA's lies within "
    "1 ps of the bench's"))
def test_a_factor_of_two_is_caught(simulated, corner, figure, factor):
    sta = lanes.corner_figures(BUILD, corner, 8)[figure]
    assert not agrees(figure, sta * factor, simulated[corner][figure])


DISTORTION = [(corner, figure) for corner in CI_CORNERS for figure in ("dcd_max_ps", "dcd_min_ps")]


@pytest.mark.parametrize("corner, figure", listed(
    DISTORTION, {("slow_1p08V_125C", "dcd_min_ps"), ("slow_1p08V_125C", "dcd_max_ps"), ("typ_1p20V_27C", "dcd_min_ps")},
    "OpenSTA's distortion is 0.7 to 0.9 ps at slow_1p08V_125C against the bench's 1.30 to 1.44 ps, and its "
    "least distortion 1.8 ps at typ_1p20V_27C against 1.10 ps, so twice OpenSTA's lies within the tolerance"))
def test_twice_the_distortion_is_caught(simulated, corner, figure):
    sta = lanes.corner_figures(BUILD, corner, 8)[figure]
    assert not agrees(figure, sta * 2, simulated[corner][figure])


@pytest.mark.parametrize("corner, figure", listed(
    DISTORTION, {("slow_1p08V_125C", "dcd_min_ps"), ("slow_1p08V_125C", "dcd_max_ps")},
    "at slow_1p08V_125C the swapped figure lies 2.1 to 2.2 ps from the bench's, within the tolerance"))
def test_a_swapped_edge_is_caught(simulated, corner, figure):
    sta = lanes.corner_figures(BUILD, corner, 8)
    swapped = -sta["dcd_min_ps"] if figure == "dcd_max_ps" else -sta["dcd_max_ps"]
    assert not agrees(figure, swapped, simulated[corner][figure])


@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA's distortion is 0.7 to 2.0 ps, so half of it lies "
                                       "within the 2.5 ps tolerance of the bench's")
@pytest.mark.parametrize("corner", CI_CORNERS)
def test_half_the_distortion_is_caught(simulated, corner):
    sta = lanes.corner_figures(BUILD, corner, 8)["dcd_max_ps"]
    assert not agrees("dcd_max_ps", sta / 2, simulated[corner]["dcd_max_ps"])


# The one SPEF reader, block/spef.py

spef = load_module(os.path.join("block", "spef.py"))


def test_spef_connections_keep_their_order_direction_and_cell():
    nets, name = spef.read(open(os.path.join(CASES, "tiny_spef.txt")).read(), "tiny")
    assert nets["mid"]["conn"] == [("u1", "Y", "O", "bu_inv1"), ("u2", "A", "I", "bu_inv1")]
    assert nets["CLK[0]"]["conn"] == [("u2", "Y", "O", "bu_inv1"), (None, "CLK[0]", "O", None)]
    assert nets["mid"]["total"] == pytest.approx(2e-15)


@pytest.mark.parametrize("old, new, says", [
    ("*R_UNIT 1 OHM", "*R_UNIT 1 NOKIT", "R_UNIT"),
    ("*D_NET *2 2.0", "*D_NET *2 two", "total 'two'"),
    ("*D_NET *2 2.0", "*D_NET *2", "without its net and total"),
    ("*I *6:A I *D bu_inv1", "*I *6:A X *D bu_inv1", "line not read"),
    ("*I *6:A I *D bu_inv1", "*I *6:A IO *D bu_inv1", "line not read"),
])
def test_garbled_spef_is_refused(old, new, says):
    text = open(os.path.join(CASES, "tiny_spef.txt")).read()
    assert old in text
    with pytest.raises(spef.SpefError, match=re.escape(says)):
        spef.read(text.replace(old, new), "tiny")


def test_spef_without_nets_is_refused():
    text = open(os.path.join(CASES, "tiny_spef.txt")).read()
    with pytest.raises(spef.SpefError, match="no \\*D_NET"):
        spef.read(text.split("*D_NET")[0], "tiny")
