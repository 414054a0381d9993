"""block/hand_sum.py on a one-cell library and SPEF of our own: reading, lookup, edges and refusals."""
import os

import pytest

from conftest import ROOT, load_module

hand_sum = load_module(os.path.join("block", "hand_sum.py"))
CASES = os.path.join(ROOT, "tests", "cases", "block")
CELLS = {"u1": "inv", "u2": "inv"}


def case(name):
    return os.path.join(CASES, name)


def check(edge="rise", slew=15e-12, arrivals=(0.0, 1e-12, 13e-12, 14e-12)):
    """One path through u1 as OpenSTA's JSON gives it."""
    pins = [{"instance": "", "cell": "hand", "pin": "a"},
            {"instance": "u1", "cell": "inv", "pin": "u1/A", "net": "a"},
            {"instance": "u1", "cell": "inv", "pin": "u1/Y", "net": "y"},
            {"instance": "", "cell": "hand", "pin": "y"}]
    for pin, arrival in zip(pins, arrivals):
        pin.update(arrival=arrival, slew=slew)
    return {"path_type": "max", "startpoint": "a", "endpoint": "y", "source_clock_edge": edge, "source_path": pins}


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
    assert hand_sum.lookup(table, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("name, message", [
    ("pad_hand_garbled.lib", "is not a list of numbers"),
    ("pad_hand_open.lib", "left open"),
    ("pad_hand_short.lib", "1 rows for 2 x 2"),
    ("nokit.lib", "No such file"),
])
def test_unusable_library_fails(name, message):
    with pytest.raises(hand_sum.HandError, match=message):
        hand_sum.read_liberty(case(name))


def test_spef_totals_in_pf_and_the_pins_of_each_net():
    nets = hand_sum.read_spef(case("pad_hand_spef.txt"))
    assert nets["a"] == (pytest.approx(0.0015), [(None, "a", "I"), ("u1", "A", "I")])
    assert nets["y"] == (pytest.approx(0.004), [("u1", "Y", "O"), ("u2", "A", "I"), (None, "y", "O")])


def test_spef_without_a_capacitance_unit_fails():
    with pytest.raises(hand_sum.HandError, match="C_UNIT"):
        hand_sum.read_spef(case("pad_hand_spef_no_unit.txt"))


def test_load_holds_wire_input_pins_and_the_output_port():
    load = hand_sum.load_of("y", hand_sum.read_spef(case("pad_hand_spef.txt")),
                            hand_sum.read_liberty(case("pad_hand.lib")), CELLS, 0.001)
    assert load == pytest.approx(0.004 + 0.002 + 0.001)


@pytest.mark.parametrize("edge, output, delay", [("rise", "fall", 12e-12), ("fall", "rise", 17e-12)])
def test_inverter_turns_the_edge(edge, output, delay):
    stages = hand_sum.hand_sum(check(edge), hand_sum.read_liberty(case("pad_hand.lib")),
                               hand_sum.read_spef(case("pad_hand_spef.txt")), CELLS, 0.001)
    assert [(stage[0], stage[3]) for stage in stages] == [("u1", output)]
    assert stages[0][5] == pytest.approx(delay)


def test_swapped_edge_takes_the_other_table():
    lib, spef = hand_sum.read_liberty(case("pad_hand.lib")), hand_sum.read_spef(case("pad_hand_spef.txt"))
    assert hand_sum.hand_sum(check("rise"), lib, spef, CELLS, 0.001, swap=True)[0][5] == pytest.approx(17e-12)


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


def test_slowest_takes_the_latest_max_path():
    early, late = check(arrivals=(0, 1e-12, 13e-12, 14e-12)), check(arrivals=(0, 1e-12, 13e-12, 20e-12))
    assert hand_sum.slowest([early, late, dict(late, path_type="min")]) is late
    with pytest.raises(hand_sum.HandError, match="no max path"):
        hand_sum.slowest([dict(late, path_type="min")])


def test_path_without_a_cell_fails():
    path = check()
    path["source_path"] = [path["source_path"][0], path["source_path"][3]]
    with pytest.raises(hand_sum.HandError, match="no cell"):
        hand_sum.hand_sum(path, hand_sum.read_liberty(case("pad_hand.lib")),
                          hand_sum.read_spef(case("pad_hand_spef.txt")), CELLS, 0.001)


def test_missing_report_exits_2(tmp_path, capsys):
    status = hand_sum.main([str(tmp_path / "none.json"), "--liberty", case("pad_hand.lib"),
                            "--spef", case("pad_hand_spef.txt"), "--port-load", "0.001"])
    assert status == 2
    assert "none.json" in capsys.readouterr().err
