"""block/hand_sum.py on a one-cell library and SPEF of our own: reading, lookup, edges and refusals."""
import os

import pytest

from conftest import ROOT, load_module

hand_sum = load_module(os.path.join("block", "hand_sum.py"))
CASES = os.path.join(ROOT, "tests", "cases", "block")


def case(name):
    return os.path.join(CASES, name)


def check(edge="rise", slew=15e-12, arrivals=(0.0, 1e-12, 13e-12, 14e-12), endpoint="y", cell="inv"):
    """One path through u1 as OpenSTA's JSON gives it."""
    pins = [{"instance": "", "cell": "hand", "pin": "a"},
            {"instance": "u1", "cell": cell, "pin": "u1/A", "net": "a"},
            {"instance": "u1", "cell": cell, "pin": "u1/Y", "net": "y"},
            {"instance": "", "cell": "hand", "pin": "y"}]
    for pin, arrival in zip(pins, arrivals):
        pin.update(arrival=arrival, slew=slew)
    return {"path_type": "max", "startpoint": "a", "endpoint": endpoint, "source_clock_edge": edge,
            "source_path": pins}


def library():
    return hand_sum.read_liberty(case("pad_hand.lib"))


def spef():
    return hand_sum.read_spef(case("pad_hand_spef.txt"))


def test_library_pins_and_arc():
    cells = hand_sum.read_liberty(case("pad_hand.lib"))
    assert cells["inv"]["pins"] == {"A": 0.002}
    arc = cells["inv"]["arcs"]["A", "Y"]
    assert arc["sense"] == "negative_unate"
    assert arc["cell_rise"] == ([0.01, 0.02], [0.001, 0.011], [[0.010, 0.020], [0.012, 0.022]])


@pytest.mark.parametrize("slew, load, value", [
    (0.01, 0.001, 0.010), (0.02, 0.011, 0.022), (0.015, 0.006, 0.016),
    (0.0, 0.001, 0.008), (0.03, 0.001, 0.014), (0.01, 0.0, 0.009), (0.01, 0.021, 0.030),
])
def test_lookup_at_between_and_past_the_grid(slew, load, value):
    table = hand_sum.read_liberty(case("pad_hand.lib"))["inv"]["arcs"]["A", "Y"]["cell_rise"]
    assert hand_sum.liberty_read.lookup(table, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("name, message", [
    ("pad_hand_garbled.lib", "is not a list of numbers"),
    ("pad_hand_open.lib", "the file ends where liberty-parser expected"),
    ("pad_hand_refused.lib", "line 15: liberty-parser expected ',', found ';'"),
    ("pad_hand_short.lib", "1 rows for 2 x 2"),
    ("nokit.lib", "No such file"),
])
def test_unusable_library_fails(name, message):
    with pytest.raises(hand_sum.HandError, match=message):
        hand_sum.read_liberty(case(name))


@pytest.mark.parametrize("content, message", [
    (b"", "the file ends"),
    (bytes(range(128, 256)), "not a text file"),
    (b"cell (inv) { }", "0 library groups"),
    (b"library (a) { }\nlibrary (b) { }", "2 library groups"),
])
def test_file_without_one_library_fails(tmp_path, content, message):
    (tmp_path / "hand.lib").write_bytes(content)
    with pytest.raises(hand_sum.HandError, match=message):
        hand_sum.read_liberty(str(tmp_path / "hand.lib"))


def test_spef_totals_in_pf_and_the_pins_of_each_net():
    nets = spef()
    assert nets["a"] == (pytest.approx(0.0015), [(None, "a", "I", None), ("u1", "A", "I", "inv")])
    assert nets["y"] == (pytest.approx(0.004), [("u1", "Y", "O", "inv"), ("u2", "A", "I", "inv"), (None, "y", "O", None)])


def test_spef_without_a_capacitance_unit_fails():
    with pytest.raises(hand_sum.HandError, match="C_UNIT"):
        hand_sum.read_spef(case("pad_hand_spef_no_unit.txt"))


def test_load_holds_wire_input_pins_and_the_output_port():
    assert hand_sum.load_of("y", spef(), library(), 0.001) == pytest.approx(0.004 + 0.002 + 0.001)


def spef_with(tmp_path, old, new):
    text = open(case("pad_hand_spef.txt")).read()
    assert old in text
    (tmp_path / "hand.spef").write_text(text.replace(old, new))
    return hand_sum.read_spef(str(tmp_path / "hand.spef"))


def test_load_pin_without_a_cell_fails(tmp_path):
    nets = spef_with(tmp_path, "*I *4:A I *D inv", "*I *4:A I")
    with pytest.raises(hand_sum.HandError, match="no cell .*D. for u2/A"):
        hand_sum.load_of("y", nets, library(), 0.001)


def test_load_pin_of_a_cell_not_in_the_library_fails(tmp_path):
    nets = spef_with(tmp_path, "*I *4:A I *D inv", "*I *4:A I *D nokit")
    with pytest.raises(hand_sum.HandError, match=r"u2/A \(nokit\)"):
        hand_sum.load_of("y", nets, library(), 0.001)


@pytest.mark.parametrize("old, new, message", [
    ("*I *3:Y O *D inv", "*I *3:Y O *D buf", "u1 is inv in the report but buf in the SPEF"),
    ("*I *3:Y O *D inv", "*I *3:Y O", "u1 is inv in the report but has no cell in the SPEF"),
    ("*I *3:Y O *D inv", "*I *4:Y O *D inv", "SPEF net y has no pin u1/Y"),
])
def test_report_and_spef_that_disagree_on_the_driver_fail(tmp_path, old, new, message):
    with pytest.raises(hand_sum.HandError, match=message):
        hand_sum.hand_sum(check(), library(), spef_with(tmp_path, old, new), 0.001)


@pytest.mark.parametrize("edge, output, delay", [("rise", "fall", 12e-12), ("fall", "rise", 17e-12)])
def test_inverter_turns_the_edge(edge, output, delay):
    stages = hand_sum.hand_sum(check(edge), library(), spef(), 0.001)
    assert [(stage[0], stage[3]) for stage in stages] == [("u1", output)]
    assert stages[0][5] == pytest.approx(delay)


def test_swapped_edge_takes_the_other_table():
    assert hand_sum.hand_sum(check("rise"), library(), spef(), 0.001, swap=True)[0][5] == pytest.approx(17e-12)


def test_sta_delay_of_each_cell():
    assert hand_sum.sta_stages(check()) == [pytest.approx(12e-12)]


@pytest.mark.parametrize("hand, sta, largest", [
    ([1.0, 2.2], [1.0, 2.0], 0.1), ([2.2, 1.0], [2.0, 1.0], 0.1), ([1.0, 1.8], [1.0, 2.0], 0.1),
])
def test_largest_difference_in_either_order(hand, sta, largest):
    assert hand_sum.largest_difference(hand, sta) == pytest.approx(largest)


def test_difference_of_unequal_paths_fails():
    with pytest.raises(hand_sum.HandError):
        hand_sum.largest_difference([1.0], [1.0, 2.0])


def test_slowest_takes_the_longest_max_path():
    short, long = check(arrivals=(0, 1e-12, 13e-12, 14e-12)), check(arrivals=(0, 1e-12, 13e-12, 20e-12))
    assert hand_sum.slowest([short, long]) is long
    assert hand_sum.slowest([long, short]) is long
    assert hand_sum.slowest([short, dict(long, path_type="min")]) is short
    with pytest.raises(hand_sum.HandError, match="no max path"):
        hand_sum.slowest([dict(long, path_type="min")])


def test_slowest_counts_from_the_launch_edge():
    # the fall path arrives last, as a fall launch at 100 ps does on the lanes, yet is the shorter
    rise = check("rise", arrivals=(0, 1e-12, 13e-12, 20e-12))
    fall = check("fall", arrivals=(100e-12, 101e-12, 113e-12, 119e-12))
    assert hand_sum.slowest([rise, fall]) is rise
    assert hand_sum.slowest([fall, rise]) is rise


def test_slowest_of_equal_delays_is_the_first():
    rise = check("rise", arrivals=(0, 1e-12, 13e-12, 380.6e-12))
    fall = check("fall", arrivals=(100e-12, 101e-12, 113e-12, 480.6e-12))
    assert hand_sum.slowest([rise, fall]) is rise
    assert hand_sum.slowest([fall, rise]) is fall


def test_slowest_of_an_empty_path_fails():
    with pytest.raises(hand_sum.HandError, match="empty path to y"):
        hand_sum.slowest([dict(check(), source_path=[])])


def test_path_without_a_cell_fails():
    path = check()
    path["source_path"] = [path["source_path"][0], path["source_path"][3]]
    with pytest.raises(hand_sum.HandError, match="no cell"):
        hand_sum.hand_sum(path, library(), spef(), 0.001)


def test_missing_report_exits_2(tmp_path, capsys):
    status = hand_sum.main([str(tmp_path / "none.json"), "--liberty", case("pad_hand.lib"),
                            "--spef", case("pad_hand_spef.txt"), "--port-load", "0.001"])
    assert status == 2
    assert "none.json" in capsys.readouterr().err


# lanes

def lanes(*delays):
    """Lanes from (rise, fall) pairs, with OpenSTA's delays one above the hand's."""
    return {f"CLK[{index}]": {"rise": (rise, rise + 1), "fall": (fall, fall + 1)}
            for index, (rise, fall) in enumerate(delays)}


def test_lane_delays_go_by_the_edge_at_the_endpoint():
    paths = [check("rise", arrivals=(0, 1e-12, 13e-12, 14e-12)),
             check("fall", arrivals=(100e-12, 101e-12, 118e-12, 119e-12))]
    result = hand_sum.lane_delays(paths, library(), spef(), 0.001)
    assert result == {"y": {"fall": (pytest.approx(12e-12), pytest.approx(14e-12)),
                            "rise": (pytest.approx(17e-12), pytest.approx(19e-12))}}


def test_lane_delays_with_swapped_edges_pair_each_hand_delay_with_the_other_path():
    paths = [check("rise", arrivals=(0, 1e-12, 13e-12, 14e-12)),
             check("fall", arrivals=(100e-12, 101e-12, 118e-12, 119e-12))]
    result = hand_sum.lane_delays(paths, library(), spef(), 0.001, swap=True)
    assert result == {"y": {"rise": (pytest.approx(17e-12), pytest.approx(14e-12)),
                            "fall": (pytest.approx(12e-12), pytest.approx(19e-12))}}


def test_lane_with_one_output_edge_twice_fails():
    with pytest.raises(hand_sum.HandError, match="two max paths end on a fall edge"):
        hand_sum.lane_delays([check("rise"), check("rise")], library(), spef(), 0.001)


def test_lane_without_an_output_edge_fails():
    with pytest.raises(hand_sum.HandError, match="z: no max path ends on a rise edge"):
        hand_sum.lane_delays([check("rise"), check("fall"), check("rise", endpoint="z")], library(), spef(), 0.001)


@pytest.mark.parametrize("delays", [((10, 4), (13, 8)), ((13, 8), (10, 4))])
def test_lane_skew_and_distortion_in_either_order(delays):
    hand = hand_sum.lane_figures(lanes(*delays), 0)
    assert hand == {"rise skew": 3, "fall skew": 4, "least distortion": 5, "greatest distortion": 6}
    assert hand_sum.lane_figures(lanes(*delays), 1) == hand


def test_lane_distortion_may_be_negative():
    assert hand_sum.lane_figures(lanes((4, 10), (8, 13)), 0)["greatest distortion"] == -5


@pytest.mark.parametrize("lane, sta, difference", [("CLK[0]", 13, 2), ("CLK[1]", 11, 3)])
def test_distortion_difference_takes_the_larger_of_least_and_greatest(lane, sta, difference):
    # hand distortion 6 and 5; OpenSTA's greatest goes to 8 in the first case, its least to 2 in the second
    figures = lanes((10, 4), (13, 8))
    figures[lane]["rise"] = (figures[lane]["rise"][0], sta)
    assert hand_sum.distortion_difference(figures) == difference
