"""block/vbias_check.py: opens and shorts on small hand-made blocks, and unreadable databases."""
import os
import subprocess

import pytest

from conftest import ROOT, load_module

check = load_module(os.path.join("block", "vbias_check.py"))
Shape, Block, SpacingRule = check.Shape, check.Block, check.SpacingRule


def table(width, run):
    # shaped like a PARALLELRUNLENGTH table: 0.21 apart, 0.24 from a shape
    # at least 0.39 wide over a run of at least 1.0
    return 240 if width >= 390 and run >= 1000 else 210


METAL = SpacingRule(210, table)
CUT = SpacingRule(220)
RULES = {"Metal2": METAL, "Metal3": METAL, "Metal4": METAL, "Via2": CUT, "Via3": CUT}
CUTS = {"Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}


def box(layer, x1, y1, x2, y2, owner="VBIAS"):
    return Shape(layer, x1, y1, x2, y2, owner)


def rail(name, x1, x2):
    return box("Metal2", x1, 570, x2, 870, f"{name}/VBIAS")


def stack(x, y):
    """Via2 and Via3 at (x, y) with their pads."""
    return [box("Metal2", x - 145, y - 145, x + 145, y + 145), box("Via2", x - 95, y - 95, x + 95, y + 95),
            box("Metal3", x - 190, y - 190, x + 190, y + 190), box("Via3", x - 95, y - 95, x + 95, y + 95)]


def grid_block(pins, wires=None, others=(), block_pins=None):
    strap = box("Metal4", 1000, 0, 1300, 20000)
    wires = wires if wires is not None else stack(1150, 720) + [strap]
    block_pins = block_pins if block_pins is not None else [box("Metal4", 1000, 19000, 1300, 20000, "pin VBIAS")]
    return Block(pins, wires, block_pins, list(others), RULES, CUTS, 1000)


def too_close(a, b):
    return check.too_close(METAL, a, b)[0]


# spacing

def test_space_at_the_rule_passes():
    assert not too_close(box("Metal2", 0, 0, 200, 200), box("Metal2", 410, 0, 610, 200))


def test_space_one_grid_step_under_the_rule_fails():
    assert too_close(box("Metal2", 0, 0, 200, 200), box("Metal2", 405, 0, 605, 200))


def test_overlap_is_a_short():
    assert too_close(box("Metal2", 0, 0, 200, 200), box("Metal2", 100, 100, 300, 300))


def test_wide_rule_takes_the_wider_shape_in_either_order():
    wide, narrow = box("Metal2", 0, 0, 400, 2000), box("Metal2", 620, 0, 820, 2000)
    assert too_close(wide, narrow)
    assert too_close(narrow, wide)
    assert check.too_close(METAL, wide, narrow)[1] == check.too_close(METAL, narrow, wide)[1] == 240


def test_run_just_short_of_the_wide_rule_takes_the_narrow_one():
    wide, narrow = box("Metal2", 0, 0, 400, 995), box("Metal2", 620, 0, 820, 995)
    assert not too_close(wide, narrow)
    assert not too_close(narrow, wide)


def test_width_just_short_of_the_wide_rule_takes_the_narrow_one():
    almost, narrow = box("Metal2", 0, 0, 385, 2000), box("Metal2", 605, 0, 805, 2000)
    assert not too_close(almost, narrow)
    assert not too_close(narrow, almost)


def test_corner_to_corner_space_is_the_diagonal():
    assert not too_close(box("Metal2", 0, 0, 100, 100), box("Metal2", 249, 249, 349, 349))
    assert too_close(box("Metal2", 0, 0, 100, 100), box("Metal2", 248, 248, 348, 348))


# opens

def test_rails_joined_to_the_block_pin_pass():
    pins = {"u_tap": [rail("u_tap", 960, 1920)], "u_fill": [rail("u_fill", 1920, 2400)]}
    assert check.find_opens(grid_block(pins)) == []


def test_rail_one_grid_step_apart_is_open():
    pins = {"u_tap": [rail("u_tap", 960, 1920)], "u_fill": [rail("u_fill", 1925, 2405)]}
    assert [name for name, _ in check.find_opens(grid_block(pins))] == ["u_fill"]


def test_rails_meeting_at_a_corner_only_are_open():
    pins = {"u_tap": [rail("u_tap", 960, 1920)], "u_fill": [box("Metal2", 1920, 870, 2400, 1170, "u_fill/VBIAS")]}
    assert [name for name, _ in check.find_opens(grid_block(pins))] == ["u_fill"]


def test_missing_via3_is_open():
    wires = [shape for shape in stack(1150, 720) if shape.layer != "Via3"] + [box("Metal4", 1000, 0, 1300, 20000)]
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    assert [name for name, _ in check.find_opens(grid_block(pins, wires))] == ["u_tap"]


def test_via_that_only_touches_the_rail_is_open():
    pins = {"u_tap": [box("Metal2", 960, 570, 1920, 625, "u_tap/VBIAS")]}
    wires = [box("Via2", 1055, 625, 1245, 815), box("Metal3", 960, 530, 1340, 910),
             box("Via3", 1055, 625, 1245, 815), box("Metal4", 1000, 0, 1300, 20000)]
    assert [name for name, _ in check.find_opens(grid_block(pins, wires))] == ["u_tap"]


def test_pin_on_another_net_is_open():
    opens = check.find_opens(grid_block({"u_tap": []}))
    assert opens == [("u_tap", "it is not placed, or its VBIAS pin is on no net VBIAS")]


def test_block_without_its_pin_fails_every_pin():
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    opens = check.find_opens(grid_block(pins, block_pins=[]))
    assert [name for name, _ in opens] == ["(block)", "u_tap"]


# shorts

def test_stack_on_a_macro_pin_is_a_short():
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    macro_pin = box("Metal3", 1100, 0, 5000, 5000, "u_esd/VSS")
    shorts = check.find_shorts(grid_block(pins, others=[macro_pin]))
    assert [(mine.layer, other.owner) for mine, other, _ in shorts] == [("Metal3", "u_esd/VSS")]


def test_strap_one_grid_step_too_near_a_power_stack_is_a_short():
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    pad = box("Metal4", 1510, 5000, 1890, 5380, "VDD")
    assert check.find_shorts(grid_block(pins, others=[pad])) == []
    near = box("Metal4", 1505, 5000, 1885, 5380, "VDD")
    assert len(check.find_shorts(grid_block(pins, others=[near]))) == 1


def test_own_obstruction_is_left_to_the_cell_but_a_neighbours_is_not():
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    own = box("Metal2", 1600, 1000, 1920, 1100, "u_tap/obstruction")
    theirs = box("Metal2", 1600, 1000, 1920, 1100, "u_other/obstruction")
    assert check.find_shorts(grid_block(pins, others=[own])) == []
    assert len(check.find_shorts(grid_block(pins, others=[theirs]))) == 1


def test_layer_without_a_rule_cannot_be_checked():
    pins = {"u_tap": [rail("u_tap", 960, 1920)]}
    block = grid_block(pins, wires=[box("Metal9", 0, 0, 100, 100)])
    with pytest.raises(ValueError, match="no spacing rule for layer Metal9"):
        check.find_shorts(block)


# unreadable databases

def run_check(path):
    return subprocess.run(["openroad", "-python", "-exit", os.path.join(ROOT, "block", "vbias_check.py"), str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def refused(result, says):
    """Exit 2 with the check's own message, not a crash."""
    assert result.returncode == 2, result.stdout[-2000:] + result.stderr[-2000:]
    assert "VBIAS check: cannot read" in result.stderr and says in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    return True


def test_missing_database_fails(tmp_path):
    assert refused(run_check(tmp_path / "nothing.odb"), "no such file")


def test_empty_database_fails(tmp_path):
    (tmp_path / "empty.odb").write_bytes(b"")
    assert refused(run_check(tmp_path / "empty.odb"), "empty")


def test_garbled_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("this is no database\n")
    result = run_check(tmp_path / "garbled.odb")
    assert refused(result, "is not an OpenDB database")
    assert "VBIAS check: 0 opens" not in result.stdout


def test_database_cut_short_after_its_magic_bytes_fails(tmp_path):
    (tmp_path / "cut.odb").write_bytes(b"EHTABDAN" + bytes(range(200)))
    assert refused(run_check(tmp_path / "cut.odb"), "is not a whole OpenDB database")
