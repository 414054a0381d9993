"""block/esd_rule.py: the strike rule per layer, its measurement on the kit's input pad cell, and the ESD cell against it."""
import os
import subprocess
import tomllib

import klayout.db as db
import pytest

from conftest import KIT, ROOT, load_module

rule = load_module(os.path.join("block", "esd_rule.py"))
IO_GDS = os.path.join(KIT, "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")
PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python")


def test_strike_current():
    assert rule.CURRENT == pytest.approx(1.3333, abs=1e-4)


@pytest.mark.parametrize("layer, width", [("Metal2", 2.52), ("Metal3", 2.52), ("Metal4", 2.52), ("Metal5", 2.52),
                                          ("Metal1", 2.94), ("TopMetal1", 0.62), ("TopMetal2", 0.415)])
def test_least_width_follows_the_thickness(layer, width):
    assert rule.least_width(layer) == pytest.approx(width, abs=1e-9)


@pytest.mark.parametrize("layer, cuts", [("Via1", 342), ("Via2", 342), ("Via3", 342), ("Via4", 342),
                                         ("TopVia1", 98), ("TopVia2", 14), ("Cont", 456)])
def test_least_cuts_follow_the_dc_limits(layer, cuts):
    assert rule.least_cuts(layer) == cuts


def test_one_cut_less_carries_more_than_the_kit_cell():
    assert rule.CURRENT / (rule.least_cuts("Via3") - 1) > rule.CURRENT / rule.KIT_CUTS


@pytest.mark.parametrize("ask", [rule.least_width, rule.least_cuts, rule.density, rule.cut_current])
def test_unknown_layer_fails(ask):
    with pytest.raises(rule.RuleError):
        ask("nokit_metal")


def test_kit_input_pad_cell_gives_what_the_rule_takes():
    result = subprocess.run([PYTHON, "block/esd_rule.py", "--measure", IO_GDS], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sg13g2_IOPadIn: Metal2 up to y = 141.42 um; sg13g2_DCNDiode 2.52 um, sg13g2_DCPDiode 2.52 um" in result.stdout
    assert "sg13g2_IOPadIn: Via1 up to y = 141.37 um; sg13g2_DCNDiode 342 cuts, sg13g2_DCPDiode 408 cuts" in result.stdout
    # above Metal2 the pad net stays inside its 3 um pin
    assert "sg13g2_IOPadIn: Metal3 up to y = 3 um" in result.stdout


def test_cell_without_the_diodes_fails():
    with pytest.raises(rule.RuleError):
        rule.measure(IO_GDS, "sg13g2_Filler200")


def test_missing_cell_fails():
    with pytest.raises(rule.RuleError, match="no cell nokit_cell"):
        rule.measure(IO_GDS, "nokit_cell")


def test_missing_gds_cannot_be_measured(tmp_path):
    result = subprocess.run([PYTHON, "block/esd_rule.py", "--measure", str(tmp_path / "none.gds")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2


# bu_esdin_diff against the rule

def pad_nets():
    """{pad: (Metal3, Via2, Metal2, Via1 regions of its net)} in the built cell."""
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "gds", "bu_esdin_diff.gds"))
    top = layout.cell("bu_esdin_diff")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    regions = {name: l2n.make_layer(layout.layer(rule.GDS_LAYERS[name], 0), name) for name in names}
    for name in names:
        l2n.connect(regions[name])
    for lower, cut, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    nets = {}
    for pad, x in (("PADP", 11.86), ("PADN", 33.26)):
        net = l2n.probe_net(regions["Metal3"], db.DPoint(x, 21.0))
        nets[pad] = {name: l2n.shapes_of_net(net, regions[name], True) for name in names}
    return nets, top


def least_width(region):
    """Least width in dbu by a DRC width check, searched by halves. Edges must face each other over
    two grid steps at least, because the kit's diodevss_2kv steps its Metal2 fingers by 5 nm, which
    a corner-to-corner check reads as a width of 1.25 um."""
    low, high = 0, 20000
    while high - low > 1:
        middle = (low + high) // 2
        if region.width_check(middle, False, db.Metrics.Projection, None, 10, None).is_empty():
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("pad", ["PADP", "PADN"])
def test_own_bar_and_via2_meet_the_rule(pad):
    nets, _ = pad_nets()
    assert least_width(nets[pad]["Metal3"].merged()) / 1000 >= rule.least_width("Metal3")
    assert nets[pad]["Via2"].count() >= rule.least_cuts("Via2")


def pcell_terminals(pcell):
    """[(Metal2 polygon, Via1 cuts under it)] of a kit ESD PCell: its pad terminal and its supply terminal."""
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "pcells", f"{pcell}.gds"))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(rule.GDS_LAYERS["Metal2"], 0))).merged()
    via1 = db.Region(top.begin_shapes_rec(layout.layer(rule.GDS_LAYERS["Via1"], 0)))
    return [(polygon, (via1 & db.Region(polygon)).count()) for polygon in metal2.each()]


@pytest.mark.parametrize("pcell", ["diodevdd_2kv", "diodevss_2kv"])
def test_pcell_terminal_metal_meets_the_rule(pcell):
    for polygon, _ in pcell_terminals(pcell):
        assert least_width(db.Region(polygon)) / 1000 >= rule.least_width("Metal2")


@pytest.mark.parametrize("pcell", ["diodevdd_2kv", "diodevss_2kv"])
def test_pcell_terminal_via1_counts(pcell):
    assert sorted(cuts for _, cuts in pcell_terminals(pcell)) == [72, 144]


@pytest.mark.xfail(strict=True, reason="the kit's diodevdd_2kv and diodevss_2kv PCells carry 72 Via1 cuts under "
                                       "their pad terminal and 144 under the other, and the rule asks 342")
@pytest.mark.parametrize("pcell", ["diodevdd_2kv", "diodevss_2kv"])
def test_pcell_terminal_via1_meets_the_rule(pcell):
    for _, cuts in pcell_terminals(pcell):
        assert cuts >= rule.least_cuts("Via1")


# Via1 under each terminal in the built cell, the PCell's and ours

GDS = os.path.join(ROOT, "build", "gds", "bu_esdin_diff.gds")


@pytest.fixture(scope="module")
def terminals():
    return rule.terminal_cuts(GDS, "bu_esdin_diff")


def test_cell_terminal_via1_counts(terminals):
    found = sorted((net, device, kit, ours) for net, device, _, kit, ours in terminals)
    assert found == sorted([("PADP", "diodevdd_2kv", 72, 0), ("PADP", "diodevss_2kv", 72, 0),
                            ("PADN", "diodevdd_2kv", 72, 0), ("PADN", "diodevss_2kv", 72, 0),
                            ("VDD", "diodevdd_2kv", 144, 45), ("VDD", "diodevdd_2kv", 144, 45),
                            ("VSS", "diodevss_2kv", 144, 45), ("VSS", "diodevss_2kv", 144, 45)])


@pytest.mark.xfail(strict=True, reason="in bu_esdin_diff each pad terminal has 72 Via1 cuts, the PCell's own, which "
                                       "fill its overlap with the diode's Metal1, and each supply terminal 189 "
                                       "(144 of the PCell's and 45 of ours), where the rule asks 342")
def test_cell_terminal_via1_meets_the_rule(terminals):
    assert rule.short_terminals(terminals) == []


def test_counting_sees_each_own_cut(tmp_path, terminals):
    layout = db.Layout()
    layout.read(GDS)
    top = layout.cell("bu_esdin_diff")
    via1 = layout.layer(rule.GDS_LAYERS["Via1"], 0)
    metal2 = db.Region(layout.cell("diodevdd_2kv").begin_shapes_rec(layout.layer(rule.GDS_LAYERS["Metal2"], 0)))
    # one of ours under the left diodevdd_2kv's VDD terminal
    left = min((inst for inst in top.each_inst() if inst.cell.name == "diodevdd_2kv"), key=lambda i: i.bbox().left)
    under = metal2.transformed(left.cplx_trans).merged()
    shape = next(s for s in top.shapes(via1).each() if not under.interacting(db.Region(s.polygon)).is_empty())
    top.shapes(via1).erase(shape)
    layout.write(str(tmp_path / "less.gds"))
    fewer = rule.terminal_cuts(str(tmp_path / "less.gds"), "bu_esdin_diff")
    changed = [(before, after) for before, after in zip(terminals, fewer) if before != after]
    assert changed == [(("VDD", "diodevdd_2kv", 0.4, 144, 45), ("VDD", "diodevdd_2kv", 0.4, 144, 44))]


@pytest.mark.parametrize("kit, ours, short", [(144, 198, False), (144, 197, True), (342, 0, False), (341, 0, True)])
def test_one_cut_short_of_the_rule_fails(kit, ours, short):
    row = ("VDD", "diodevdd_2kv", 0.4, kit, ours)
    assert rule.short_terminals([row]) == ([row] if short else [])


def test_the_short_terminal_is_found_in_either_order():
    enough = ("VDD", "diodevdd_2kv", 0.4, 144, 198)
    short = ("PADP", "diodevdd_2kv", 0.4, 72, 269)
    assert rule.short_terminals([enough, short]) == [short]
    assert rule.short_terminals([short, enough]) == [short]


@pytest.mark.parametrize("rows", [[], [("VDD", "diodevdd_2kv", 0.4, "144", 198)], [("VDD", "diodevdd_2kv", 0.4, 400, -1)],
                                  [("VDD", "diodevdd_2kv", 400)]])
def test_no_or_garbled_terminals_fail(rows):
    with pytest.raises(rule.RuleError):
        rule.short_terminals(rows)


def test_cell_without_esd_devices_fails(tmp_path):
    layout = db.Layout()
    layout.read(GDS)
    top = layout.cell("bu_esdin_diff")
    for instance in list(top.each_inst()):
        instance.delete()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(rule.RuleError, match="no diodevdd_2kv or diodevss_2kv placed"):
        rule.terminal_cuts(str(tmp_path / "bare.gds"), "bu_esdin_diff")
    with pytest.raises(rule.RuleError, match="no cell nokit_cell"):
        rule.terminal_cuts(GDS, "nokit_cell")


def test_terminal_count_from_the_command_line(tmp_path, terminals):
    result = subprocess.run([PYTHON, "block/esd_rule.py", "--cell", GDS], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == (1 if rule.short_terminals(terminals) else 0)
    assert "diodevdd_2kv at x = 0.4 um, VDD terminal: 144 + 45 = 189 Via1 cuts, rule 342" in result.stdout
    missing = subprocess.run([PYTHON, "block/esd_rule.py", "--cell", str(tmp_path / "none.gds")], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 2


# The bench esd_strike: the fewest cuts per terminal kind

PEX = os.path.join(ROOT, "build", "pex", "bu_esdin_diff.spice")


def terminal(net, kit, ours=0, device="diodevdd_2kv"):
    return (net, device, 0.4, kit, ours)


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_cuts_per_kind_in_either_order(order):
    rows = [terminal("PADP", 72), terminal("PADN", 71, 1), terminal("PADN", 70, 1), terminal("VDD", 144, 45),
            terminal("VSS", 144, 44)][::order]
    assert rule.least_by_kind(rows) == {"pad": 71, "supply": 188}


@pytest.mark.parametrize("rows, says", [
    ([], "no terminals"),
    ([terminal("PADP", 72)], "no supply terminal"),
    ([terminal("VSS", 144)], "no pad terminal"),
    ([terminal("PADP", 72), terminal("VDD", 144), terminal("VBIAS", 144)], "net VBIAS, which is neither"),
    ([terminal("PADP", 72), terminal("VDD", "144")], "garbled terminal row"),
    ([terminal("PADP", 72), ("VDD", "diodevdd_2kv", 144)], "garbled terminal row"),
])
def test_missing_or_garbled_kinds_fail(rows, says):
    with pytest.raises(rule.RuleError, match=says):
        rule.least_by_kind(rows)


def test_netlist_holds_what_the_gds_places(tmp_path, terminals):
    rule.netlist_agrees(terminals, PEX, "bu_esdin_diff")
    fewer = tmp_path / "fewer.spice"
    fewer.write_text("".join(line for line in open(PEX).readlines() if not line.startswith("X$4 ")))
    with pytest.raises(rule.RuleError, match="holds 1 diodevdd_2kv in bu_esdin_diff, the GDS places 2"):
        rule.netlist_agrees(terminals, str(fewer), "bu_esdin_diff")
    with pytest.raises(rule.RuleError, match="no subcircuit bu_esdin_diff"):
        rule.netlist_agrees(terminals, os.path.join(ROOT, "cells", "bu_inv1.spice"), "bu_esdin_diff")


def figures(*args):
    return subprocess.run([PYTHON, "block/esd_rule.py", *args], cwd=ROOT, capture_output=True, text=True)


def test_figures_from_the_command_line(terminals):
    result = figures("--cell", GDS, "--figures", "--netlist", PEX)
    assert result.returncode == 0, result.stderr
    least = rule.least_by_kind(terminals)
    assert result.stdout.splitlines() == [f"pad_via1_cuts = {least['pad']}", f"supply_via1_cuts = {least['supply']}"]


@pytest.mark.parametrize("args", [["--figures"], ["--cell", GDS, "--netlist", PEX],
                                  ["--cell", GDS, "--figures", "--measure", IO_GDS]])
def test_figures_with_the_wrong_options_fail(args):
    result = figures(*args)
    assert result.returncode == 2 and "goes with" in result.stderr
    assert "_via1_cuts" not in result.stdout


def test_figures_of_a_missing_gds_fail(tmp_path):
    result = figures("--cell", str(tmp_path / "none.gds"), "--figures")
    assert result.returncode == 2 and "esd rule: " in result.stderr and result.stdout == ""


def test_strike_rows_ask_the_rule():
    with open(os.path.join(ROOT, "signoff", "bulkrow.toml"), "rb") as f:
        specs = {spec["name"]: spec for spec in tomllib.load(f)["spec"]}
    for kind in ("pad", "supply"):
        row = specs[f"esd_strike_{kind}_via1"]
        assert row["figure"] == f"esd_strike.{kind}_via1_cuts"
        assert row["min"] == rule.least_cuts("Via1") and "max" not in row
