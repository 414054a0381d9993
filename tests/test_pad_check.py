"""block/pad_check.py: widths, cuts and paths on hand-made shapes, and on small databases built in OpenROAD."""
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, apply_patch, load_module

check = load_module(os.path.join("block", "pad_check.py"))
Box, Node, Net = check.Box, check.Node, check.Net
ENV = dict(os.environ, PDK="ihp-sg13g2")
NEEDED = 2520  # dbu, Metal4


def metal(x1, y1, x2, y2, layer="Metal4", owner="route"):
    return Node([Box(layer, x1, y1, x2, y2)], owner)


def via(x1, y1, x2, y2, cuts, layer="Via3"):
    """A via of some cuts whose Metal3 and Metal4 boxes both cover x1, y1 to x2, y2."""
    return Node([Box("Metal3", x1, y1, x2, y2), Box("Metal4", x1, y1, x2, y2)], "via", layer, cuts)


def pad_net(nodes, source, sink):
    return Net("PADP", nodes, source, sink, True)


def straight(width=4000, cuts=360):
    """Pin, route and via down to a 4 um Metal3 bar, as the block draws them."""
    nodes = [metal(0, 50000, width, 51000, owner="pin PADP"), metal(0, 10000, width, 51000),
             via(0, 12000, width, 28000, cuts), metal(0, 10000, 4000, 30000, "Metal3", "u_esd/PADP")]
    return nodes


def verdict(net):
    return check.judge(net, 1000)


# widths

def test_width_at_the_rule_passes():
    lines, failures = verdict(pad_net(straight(width=NEEDED, cuts=342), [0], [3]))
    assert failures == []
    assert "PADP: Metal4 least width 2.520 um, needs 2.520 um" in lines


def test_width_one_grid_step_under_the_rule_fails():
    _, failures = verdict(pad_net(straight(width=NEEDED - 5, cuts=342), [0], [3]))
    assert "PADP: Metal4 least width 2.515 um, needs 2.520 um" in failures


def test_least_width_of_a_rectangle_either_way_round():
    assert check.least_width([Box("Metal4", 0, 0, 4000, 30000)]) == 4000
    assert check.least_width([Box("Metal4", 0, 0, 30000, 4000)]) == 4000


def test_least_width_of_an_l_takes_the_narrower_arm():
    arms = [Box("Metal4", 0, 0, 4000, 30000), Box("Metal4", 0, 0, 30000, 3000)]
    assert check.least_width(arms) == 3000
    assert check.least_width(arms[::-1]) == 3000


def test_a_diagonal_neck_between_offset_boxes_counts_corner_to_corner():
    # 4 um boxes that overlap by 2 um each way leave a neck of 2 * sqrt(2)
    boxes = [Box("Metal4", 0, 0, 4000, 10000), Box("Metal4", 2000, 8000, 6000, 20000)]
    assert check.least_width(boxes) == pytest.approx(2828.4, abs=0.1)


def test_a_box_inside_another_does_not_narrow_it():
    assert check.least_width([Box("Metal4", 0, 0, 4000, 30000), Box("Metal4", 500, 500, 3500, 1000)]) == 4000


# cuts

def test_cuts_at_the_rule_pass():
    lines, failures = verdict(pad_net(straight(cuts=342), [0], [3]))
    assert failures == [] and "PADP: Via3 342 cuts on every path, needs 342" in lines


def test_one_cut_short_fails():
    _, failures = verdict(pad_net(straight(cuts=341), [0], [3]))
    assert failures == ["PADP: Via3 341 cuts on every path, needs 342"]


@pytest.mark.parametrize("first, second", [(200, 150), (150, 200)])
def test_arrays_side_by_side_add_up(first, second):
    nodes = [metal(0, 50000, 10000, 51000, owner="pin PADP"), metal(0, 10000, 10000, 51000),
             via(500, 18500, 3500, 21500, first), via(6500, 18500, 9500, 21500, second),
             metal(0, 10000, 10000, 30000, "Metal3", "u_esd/PADP")]
    links = check.neighbours(nodes)
    assert check.least_cuts(nodes, links, [0], [4], "Via3") == 350


@pytest.mark.parametrize("first, second", [(400, 350), (350, 400)])
def test_arrays_one_after_the_other_count_the_smaller(first, second):
    # Metal4 down to a Metal3 hop, back up to a second Metal4 piece that
    # reaches the cell's pin (taken on Metal4 here)
    nodes = [metal(0, 50000, 4000, 51000, owner="pin PADP"), metal(0, 40000, 4000, 51000),
             via(500, 40500, 3500, 43500, first), metal(0, 20000, 4000, 44000, "Metal3", "hop"),
             via(500, 20500, 3500, 23500, second), metal(0, 15000, 4000, 24000, "Metal4", "route 2"),
             metal(0, 10000, 4000, 16000, "Metal4", "u_esd/PADP")]
    links = check.neighbours(nodes)
    assert check.least_cuts(nodes, links, [0], [6], "Via3") == 350


def test_a_path_without_the_layer_asks_nothing_of_it():
    nodes = straight()
    links = check.neighbours(nodes)
    assert check.least_cuts(nodes, links, [0], [3], "Via4") is None


def test_disconnected_ends_carry_no_cut():
    nodes = straight()[:2] + [metal(0, 0, 4000, 5000, "Metal3", "u_esd/PADP")]
    links = check.neighbours(nodes)
    assert check.least_cuts(nodes, links, [0], [2], "Via3") == 0
    _, failures = verdict(pad_net(nodes, [0], [2]))
    assert failures == ["PADP: no path from pin PADP to u_esd/PADP"]


# paths

def test_a_thin_branch_off_the_path_is_not_judged():
    nodes = straight() + [metal(1850, 0, 2150, 10000, owner="branch to RXP"),
                          metal(1850, 0, 2150, 1000, owner="other pin")]
    lines, failures = verdict(pad_net(nodes, [0], [3]))
    assert failures == []
    assert check.on_paths(check.neighbours(nodes), [0], [3]) == [0, 1, 2]


def test_a_thin_wire_beside_the_route_is_judged():
    nodes = straight() + [metal(3000, 20000, 3300, 51000, "Metal5", "router"),
                          Node([Box("Metal4", 3000, 20000, 3300, 20300), Box("Metal5", 3000, 20000, 3300, 20300)],
                               "via4", "Via4", 1),
                          Node([Box("Metal4", 3000, 50700, 3300, 51000), Box("Metal5", 3000, 50700, 3300, 51000)],
                               "via4", "Via4", 1)]
    _, failures = verdict(pad_net(nodes, [0], [3]))
    assert "PADP: Metal5 least width 0.300 um, needs 2.520 um" in failures


def end_to_end(first, second, gap=0):
    """The straight route cut at y = 30 um into two pieces, the lower one GAP below the upper;
    FIRST and SECOND are their widths."""
    return [metal(0, 50000, first, 51000, owner="pin PADP"), metal(0, 30000, first, 51000, owner="route 1"),
            metal(0, 10000, second, 30000 - gap, owner="route 2"), via(0, 12000, NEEDED, 28000, 360),
            metal(0, 10000, 4000, 30000, "Metal3", "u_esd/PADP")]


def side_by_side(first, second, gap=0):
    """A route running right from the pin, cut at x = 20 um into two pieces that share a vertical edge,
    the right one GAP away; FIRST and SECOND are their heights."""
    return [metal(0, 0, 1000, first, owner="pin PADP"), metal(0, 0, 20000, first, owner="route 1"),
            metal(20000 + gap, 0, 40000, second, owner="route 2"), via(22000, 0, 38000, NEEDED, 360),
            metal(20000, 0, 40000, 4000, "Metal3", "u_esd/PADP")]


JOINS = pytest.mark.parametrize("pieces", [end_to_end, side_by_side])


@JOINS
def test_pieces_that_meet_are_one_path(pieces):
    nodes = pieces(4000, 4000)
    assert check.on_paths(check.neighbours(nodes), [0], [4]) == [0, 1, 2, 3]
    lines, failures = verdict(pad_net(nodes, [0], [4]))
    assert failures == []
    assert "PADP: Metal4 least width 4.000 um, needs 2.520 um" in lines
    assert "PADP: Via3 360 cuts on every path, needs 342" in lines


@JOINS
@pytest.mark.parametrize("first, second", [(4000, NEEDED - 5), (NEEDED - 5, 4000)])
def test_the_narrower_of_two_pieces_is_judged(pieces, first, second):
    _, failures = verdict(pad_net(pieces(first, second), [0], [4]))
    assert failures == ["PADP: Metal4 least width 2.515 um, needs 2.520 um"]


@JOINS
def test_pieces_one_grid_step_apart_are_no_path(pieces):
    _, failures = verdict(pad_net(pieces(4000, 4000, gap=5), [0], [4]))
    assert failures == ["PADP: no path from pin PADP to u_esd/PADP"]


def test_the_source_is_judged_for_a_pad_but_not_for_the_cell():
    # a pin 1 um wide on top of the route
    nodes = [metal(0, 51000, 1000, 52000, owner="pin PADP")] + straight()[1:]
    _, failures = verdict(pad_net(nodes, [0], [3]))
    assert failures == ["PADP: Metal4 least width 1.000 um, needs 2.520 um"]
    _, failures = verdict(Net("VDD", nodes, [0], [3], False))
    assert failures == []


# supplies: a macro's bus up to the TopMetal1 straps

def supply(owner, x, neck=4000, ground=0):
    """A macro's VSS bus at x (Metal3, 20 um long and 4 um high), a Metal4 piece NECK high over it with Via3 and
    Via4 arrays, Metal5, and a TopMetal1 plate with a TopVia1 array that lands on a strap from x + 4 to x + 6 um."""
    y = ground
    return [metal(x, y, x + 20000, y + 4000, "Metal3", f"{owner}/VSS"),
            Node([Box("Metal3", x, y, x + 20000, y + neck), Box("Metal4", x, y, x + 20000, y + neck)],
                 f"{owner} via3", "Via3", 400),
            metal(x, y, x + 20000, y + neck, "Metal4", f"{owner} BLOCKWIRE"),
            Node([Box("Metal4", x, y, x + 20000, y + neck), Box("Metal5", x, y, x + 20000, y + neck)],
                 f"{owner} via4", "Via4", 400),
            metal(x, y, x + 20000, y + 4000, "Metal5", f"{owner} BLOCKWIRE"),
            Node([Box("Metal5", x, y, x + 20000, y + 4000), Box("TopMetal1", x, y, x + 20000, y + 4000)],
                 f"{owner} topvia1", "TopVia1", 100),
            metal(x, y - 320, x + 20000, y + 4320, "TopMetal1", f"{owner} BLOCKWIRE")]


def strap(x):
    return metal(x, -40000, x + 2200, 40000, "TopMetal1", "VSS STRIPE")


def clamp_net(neck):
    nodes = supply("u_clamp", 0, neck) + [strap(4000)]
    return Net("u_clamp/VSS", nodes, [0], [7], False)


def test_clamp_piece_at_the_rule_passes():
    lines, failures = verdict(clamp_net(NEEDED))
    assert failures == []
    assert "u_clamp/VSS: Metal4 least width 2.520 um, needs 2.520 um" in lines
    assert "u_clamp/VSS: Via4 400 cuts on every path, needs 342" in lines
    assert "u_clamp/VSS: TopVia1 100 cuts on every path, needs 98" in lines


def test_clamp_piece_one_grid_step_under_the_rule_fails():
    _, failures = verdict(clamp_net(NEEDED - 5))
    assert "u_clamp/VSS: Metal4 least width 2.515 um, needs 2.520 um" in failures


def two_macros(clamp_neck, esd_neck, clamp_first):
    """The ESD cell's and the clamp's wiring on the same two straps, 30 um apart along them. Each plate lands
    on both straps, so the other macro's wiring lies on a path from one strap to the other."""
    esd = supply("u_esd", 0, esd_neck, ground=30000)
    clamp = supply("u_clamp", 0, clamp_neck)
    straps = [strap(4000), strap(14000)]
    nodes = clamp + esd + straps if clamp_first else esd + clamp + straps
    first, second = (0, 7) if clamp_first else (7, 0)
    sinks = [14, 15]
    return (Net("u_clamp/VSS", nodes, [first], sinks, False), Net("u_esd/VSS", nodes, [second], sinks, False))


@pytest.mark.parametrize("clamp_first", [True, False])
def test_a_path_ends_at_the_first_strap_it_reaches(clamp_first):
    clamp, esd = two_macros(4000, 4000, clamp_first)
    links = check.neighbours(clamp.nodes)
    path = check.on_paths(links, clamp.source, clamp.sink)
    assert {clamp.nodes[index].owner.split()[0].split("/")[0] for index in path} == {"u_clamp"}
    path = check.on_paths(links, esd.source, esd.sink)
    assert {esd.nodes[index].owner.split()[0].split("/")[0] for index in path} == {"u_esd"}


@pytest.mark.parametrize("clamp_first", [True, False])
@pytest.mark.parametrize("clamp_neck, esd_neck", [(NEEDED - 5, 4000), (4000, NEEDED - 5)])
def test_a_narrow_piece_fails_only_its_own_macro(clamp_first, clamp_neck, esd_neck):
    clamp, esd = two_macros(clamp_neck, esd_neck, clamp_first)
    narrow, wide = (clamp, esd) if clamp_neck < esd_neck else (esd, clamp)
    # the Via3 array's Metal3 is as narrow as its Metal4
    assert verdict(narrow)[1] == [f"{narrow.name}: {layer} least width 2.515 um, needs 2.520 um"
                                  for layer in ("Metal3", "Metal4")]
    assert verdict(wide)[1] == []


def test_a_net_with_a_problem_fails_unjudged():
    _, failures = verdict(Net("PADN", [], [], [], True, ["PADN: the block has no net PADN"]))
    assert failures == ["PADN: the block has no net PADN"]


# databases

def build_case(tmp_path, width="4.0", cuts="360", straps="1", drop="", wire="special", split="", clamp="1",
               root=ROOT):
    out = tmp_path / "case.odb"
    env = dict(ENV, PAD_WIDTH=width, PAD_CUTS=cuts, PAD_STRAPS=straps, PAD_DROP=drop, PAD_WIRE=wire,
               PAD_SPLIT=split, PAD_CLAMP=clamp, PAD_OUT=str(out))
    result = subprocess.run(["openroad", "-no_init", "-exit", "tests/cases/block/pad_case.tcl"], cwd=root, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out


def run_check(path):
    return subprocess.run(["openroad", "-python", "-exit", "block/pad_check.py", str(path)], cwd=ROOT, env=ENV,
                          capture_output=True, text=True)


def test_database_at_the_limits_passes(tmp_path):
    result = run_check(build_case(tmp_path, width="2.52", cuts="342"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pad check: 6 connections, 0 failures" in result.stdout
    assert "pad check: u_esd/VDD: TopVia1 176 cuts on every path, needs 98" in result.stdout
    assert "pad check: u_clamp/VDD: TopVia1 180 cuts on every path, needs 98" in result.stdout
    assert "pad check: u_clamp/VSS: Metal4 least width 4.000 um, needs 2.520 um" in result.stdout


def test_database_route_one_grid_step_narrow_fails(tmp_path):
    result = run_check(build_case(tmp_path, width="2.515", cuts="342"))
    assert result.returncode == 1
    assert "FAIL PADP: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout
    assert "FAIL PADN: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout


def test_database_via_one_cut_short_fails(tmp_path):
    result = run_check(build_case(tmp_path, width="2.52", cuts="341"))
    assert result.returncode == 1
    assert "FAIL PADP: Via3 341 cuts on every path, needs 342" in result.stdout


def test_database_route_in_two_pieces_end_to_end_passes(tmp_path):
    result = run_check(build_case(tmp_path, width="2.52", cuts="342", split="45.0"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pad check: PADP: Metal4 least width 2.520 um, needs 2.520 um" in result.stdout
    assert "pad check: PADN: Via3 342 cuts on every path, needs 342" in result.stdout
    assert "pad check: 6 connections, 0 failures" in result.stdout


def test_database_with_router_wiring_on_the_pads_fails(tmp_path):
    result = run_check(build_case(tmp_path, wire="routed"))
    assert result.returncode == 1
    assert "FAIL PADP: Metal4 least width 0.200 um, needs 2.520 um" in result.stdout
    assert "FAIL PADP: Via3 1 cuts on every path, needs 342" in result.stdout


def test_database_without_a_pad_net_fails(tmp_path):
    result = run_check(build_case(tmp_path, drop="PADN"))
    assert result.returncode == 1
    assert "FAIL PADN: the block has no net PADN" in result.stdout


def test_database_without_supply_straps_fails(tmp_path):
    result = run_check(build_case(tmp_path, straps="0"))
    assert result.returncode == 1
    for name in ("u_esd/VDD", "u_esd/VSS", "u_clamp/VDD", "u_clamp/VSS"):
        assert f"FAIL {name}: no TopMetal1 strap" in result.stdout


def test_database_without_the_clamp_fails(tmp_path):
    result = run_check(build_case(tmp_path, clamp="0"))
    assert result.returncode == 1
    assert "FAIL bu_clamp/VDD: 0 placed bu_clamp, not one" in result.stdout
    assert "FAIL bu_clamp/VSS: 0 placed bu_clamp, not one" in result.stdout
    assert "pad check: 6 connections, 2 failures" in result.stdout


def test_database_with_the_planted_narrow_clamp_piece_fails(tmp_path):
    # the planted fault of signoff, on the case's database instead of the block
    repo = tmp_path / "repo"
    for folder in ("block", "lef", os.path.join("tests", "cases", "block")):
        shutil.copytree(os.path.join(ROOT, folder), repo / folder)
    apply_patch(repo, "tests/cases/faults/clamp_route_narrow.patch")
    result = run_check(build_case(tmp_path, root=repo))
    assert result.returncode == 1
    assert "FAIL u_clamp/VSS: Metal4 least width 2.515 um, needs 2.520 um" in result.stdout
    assert "FAIL u_clamp/VDD" not in result.stdout and "FAIL u_esd/" not in result.stdout


def refused(result, says):
    """Exit 2 with the check's own message, not a crash."""
    assert result.returncode == 2, result.stdout[-2000:] + result.stderr[-2000:]
    assert "pad check: cannot read" in result.stderr and says in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert "failures" not in result.stdout
    return True


def test_missing_database_cannot_be_read(tmp_path):
    assert refused(run_check(tmp_path / "none.odb"), "no such file")


def test_empty_database_cannot_be_read(tmp_path):
    (tmp_path / "empty.odb").write_bytes(b"")
    assert refused(run_check(tmp_path / "empty.odb"), "empty")


def test_foreign_file_cannot_be_read(tmp_path):
    (tmp_path / "foreign.odb").write_bytes(b"nokit database\n" * 40)
    assert refused(run_check(tmp_path / "foreign.odb"), "is not an OpenDB database")


def test_cut_short_database_cannot_be_read(tmp_path):
    data = build_case(tmp_path).read_bytes()
    for size in (9, len(data) // 4, len(data) // 2, len(data) * 3 // 4, len(data) - 1):
        (tmp_path / "cut.odb").write_bytes(data[:size])
        assert refused(run_check(tmp_path / "cut.odb"), "is not a whole OpenDB database"), size
