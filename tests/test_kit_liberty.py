"""reports/kit_liberty.py: ratios, bounds, the kit's tables, the energy sum and the committed report."""
import os

import pytest

from conftest import ROOT, load_module

KL = load_module(os.path.join("reports", "kit_liberty.py"))
KitError = KL.KitError
INV = KL.CELLS[0]
SLEWS, LOADS = KL.SLEWS, INV.loads
CORNER = KL.CORNERS[0].name
OTHER_GRID = os.path.join(ROOT, "tests", "cases", "kit_liberty", "inv_other_grid.lib")


def timing_row(name, driven, ramp=1.0):
    """A row as compare gives it, with the median ratio of each edge."""
    least, greatest = (0.9, SLEWS[0], LOADS[0]), (1.1, SLEWS[6], LOADS[6])
    return (CORNER, INV.name, name, {"ramp": (least, ramp, greatest), "driven": (least, driven, greatest)})


def capacitance_row(side, ratio, kit=0.0029):
    """A row as capacitances gives it, its driven mean at ratio to the kit's figure."""
    mine = (kit * ratio, kit * ratio * 0.99, kit * ratio * 1.01)
    return (CORNER, INV.name, side, {"ramp": mine, "driven": mine}, mine, (kit * ratio, 0.0),
            (kit, kit * 0.9, kit * 1.1))


def kit_at(monkeypatch, path):
    monkeypatch.setattr(KL, "KIT_LIB", path)
    return KL.kit_tables(KL.CORNERS[0])


# Ratios

@pytest.mark.parametrize("mine, least_at, greatest_at", [
    ([[1.8, 2.0], [2.2, 2.4]], (0, 0), (1, 1)),
    ([[2.4, 2.2], [2.0, 1.8]], (1, 1), (0, 0)),
    ([[2.0, 1.8], [2.4, 2.2]], (0, 1), (1, 0)),
])
def test_spread_least_median_and_greatest(mine, least_at, greatest_at):
    least, median, greatest = KL.spread(mine, [[2.0, 2.0], [2.0, 2.0]], INV, "cell_rise")
    assert least == (pytest.approx(0.9), SLEWS[least_at[0]], LOADS[least_at[1]])
    assert greatest == (pytest.approx(1.2), SLEWS[greatest_at[0]], LOADS[greatest_at[1]])
    assert median == pytest.approx(1.05)


def test_spread_over_a_zero_kit_entry_fails():
    with pytest.raises(KitError, match="sg13g2_inv_1 cell_fall: the kit's entry at slew 0.0966, load 0.0234 is 0"):
        KL.spread([[1.0, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0, 0.0]], INV, "cell_fall")


def test_spread_of_tables_of_unequal_shape_fails():
    with pytest.raises(KitError, match="differ in shape"):
        KL.spread([[1.0, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0]], INV, "cell_fall")


# Bounds

@pytest.mark.parametrize("bound", [KL.MEDIAN_BOUND, KL.CAPACITANCE_BOUND])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, inside", [(-0.001, True), (0.001, False)])
def test_within_just_inside_and_just_outside(bound, side, offset, inside):
    assert KL.within(1 + side * (bound + offset), bound) is inside


@pytest.mark.parametrize("side", [1, -1])
def test_median_just_past_the_bound_with_the_driven_edge_misses(side):
    inside, outside = 1 + side * (KL.MEDIAN_BOUND - 0.001), 1 + side * (KL.MEDIAN_BOUND + 0.001)
    rows = [timing_row("cell_rise", inside, ramp=outside), timing_row("cell_fall", outside)]
    assert KL.misses(rows, []) == [(CORNER, INV.name, "cell_fall", outside)]


@pytest.mark.parametrize("side", [1, -1])
def test_capacitance_just_past_the_bound_misses(side):
    inside, outside = 1 + side * (KL.CAPACITANCE_BOUND - 0.001), 1 + side * (KL.CAPACITANCE_BOUND + 0.001)
    found = KL.misses([], [capacitance_row("rise", inside), capacitance_row("fall", outside)])
    assert found == [(CORNER, INV.name, "fall_capacitance", pytest.approx(outside))]


def test_energy_is_never_a_miss():
    assert KL.misses([timing_row(KL.ENERGY, 2.0), timing_row(KL.ENERGY, 0.5)], []) == []


# The kit's tables

def test_kit_tables_without_the_file_fail(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="sg13g2_stdcell_typ_1p20V_25C.lib: No such file"):
        kit_at(monkeypatch, str(tmp_path / "sg13g2_stdcell_{corner}.lib"))


def test_kit_tables_on_another_grid_fail(monkeypatch):
    with pytest.raises(KitError, match=r"sg13g2_inv_1 cell_rise is indexed \[0.0186, 0.0966\] x \[0.001, 0.0234\], "
                                       "not the grid of char/characterise.py"):
        kit_at(monkeypatch, OTHER_GRID)


@pytest.mark.parametrize("old, new, message", [
    ("cell (sg13g2_inv_1)", "cell (nokit)", "no cell sg13g2_inv_1"),
    ('internal_power () {\n        related_pin : "A";', "internal_power () {",
     "sg13g2_inv_1 has no timing or internal_power from A to Y"),
])
def test_kit_tables_without_the_cell_or_its_power_fail(tmp_path, monkeypatch, old, new, message):
    with open(OTHER_GRID) as f:
        text = f.read()
    assert text.count(old) == 1
    (tmp_path / "kit.lib").write_text(text.replace(old, new))
    with pytest.raises(KitError, match=message):
        kit_at(monkeypatch, str(tmp_path / "kit.lib"))


def test_energy_sum_entry_by_entry():
    tables = {"rise_power": [[1.0, 2.0], [3.0, 4.0]], "fall_power": [[10.0, 20.0], [30.0, 40.0]]}
    assert KL.energy_sum(tables) == [[11.0, 22.0], [33.0, 44.0]]


# The committed report

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit_liberty") / "kit_liberty.md"
    assert KL.main(["--out", str(out), "--jobs", "4"]) == 0
    return out.read_text()


def test_committed_report_equals_a_fresh_run(fresh):
    with open(os.path.join(ROOT, "reports", "kit_liberty.md")) as f:
        assert f.read() == fresh


def test_uncoupled_netlist_drops_only_the_input_to_inner_node_capacitors(tmp_path):
    buf = KL.CELLS[1]
    netlist = tmp_path / "in.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\nX0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                       "Cw0 A VDD 6.5e-17\nCw1 A net1 2.6e-16\nCw2 net1 A 1.0e-17\nCw3 X net1 5.2e-16\n"
                       ".ends sg13g2_buf_2\n")
    path, dropped = KL.uncoupled(str(netlist), buf, str(tmp_path / "out"))
    assert dropped == pytest.approx(2.7e-16)
    text = open(path).read()
    assert "Cw0 A VDD" in text and "Cw3 X net1" in text and "Cw1" not in text and "Cw2" not in text


def test_uncoupled_netlist_with_a_garbled_value_fails(tmp_path):
    netlist = tmp_path / "in.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\nCw1 A net1 2.6x\n.ends sg13g2_buf_2\n")
    with pytest.raises(KitError, match="no capacitance in farads"):
        KL.uncoupled(str(netlist), KL.CELLS[1], str(tmp_path / "out"))


def capacitance_rows(report):
    """{(corner, cell, edge of A): cells of the capacitance table} of a report's text."""
    table = report[report.index("## Input capacitance"):]
    rows = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 16 and cells[0] in {corner.name for corner in KL.CORNERS}:
            rows[tuple(cells[:3])] = cells
    return rows


def test_inner_coupling_draws_twice_its_value(fresh):
    """By hand: a capacitor from A to a node that swings against it carries twice its value per edge."""
    rows = capacitance_rows(fresh)
    assert len(rows) == 8
    for (corner, cell, side), cells in rows.items():
        whole, bare, coupling = float(cells[4]), float(cells[8]), float(cells[9])
        if cell == "sg13g2_inv_1":
            assert coupling == 0 and bare == pytest.approx(whole, abs=0.002)
        else:
            assert coupling > 0.2
            assert whole - bare == pytest.approx(2 * coupling, rel=0.05), (corner, side)
