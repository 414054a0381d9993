"""block/report.py: the die from the database, and the pad row's arrival."""
import os

import pytest

from conftest import ROOT, load_module

report = load_module(os.path.join("block", "report.py"))
Missing = report.Missing


# the die

def test_die_line_gives_width_and_height():
    banner = "OpenROAD v2.0\n[WARNING ORD-0039] .openroad ignored with -python\n"
    size = report.read_die(banner + "die: 1.0000 2.0000 64.3600 56.6000 um\n")
    assert size == {"width": pytest.approx(63.36, abs=1e-9), "height": pytest.approx(54.6, abs=1e-9)}


@pytest.mark.parametrize("text, says", [
    ("", "one die line from block/die_area.py, found 0"),
    ("die: 0 0 1 1 um\ndie: 0 0 2 2 um\n", "found 2"),
    ("die: 0 0 1.0.0 1 um\n", "numbers in the die line"),
    ("die: 0 0 1 1 nm\n", "found 0"),
])
def test_missing_or_garbled_die_line_fails(text, says):
    with pytest.raises(Missing, match=says):
        report.read_die(text)


def test_die_without_openroad_fails(tmp_path):
    with pytest.raises(Missing, match="openroad for the die"):
        report.die_of(str(tmp_path / "rx_input.odb"), openroad=str(tmp_path / "nokit_openroad"))


def test_die_of_an_unreadable_database_names_the_reason(tmp_path):
    (tmp_path / "rx_input.odb").write_text("no database\n")
    with pytest.raises(Missing, match="die area: .* is not an OpenDB database"):
        report.die_of(str(tmp_path / "rx_input.odb"))


# the pad row

def paths(setup_arrival, hold_arrival):
    """Setup and hold paths of both pads, both edges; PADN's setup paths 1 ps later than PADP's."""
    found = []
    for pad, offset in (("PADP", 0.0), ("PADN", 1.0)):
        for edge, shift in (("rise", 0.0), ("fall", 0.5)):
            name = f"{pad} to RX{pad[-1]}"
            found.append(("setup", edge, name, setup_arrival + offset + shift, 5.0, 0.0))
            found.append(("hold", edge, name, hold_arrival + offset + shift, 0.0, 0.0))
    return found


@pytest.mark.parametrize("setup_arrival, hold_arrival", [(4.0, 3.0), (3.0, 4.0)])
def test_pad_row_takes_the_setup_path(setup_arrival, hold_arrival):
    found = paths(setup_arrival, hold_arrival)
    assert report.pad_arrival(found, "PADP") == setup_arrival + 0.5
    assert report.pad_arrival(found, "PADN") == setup_arrival + 1.5
    assert report.pad_arrival(list(reversed(found)), "PADP") == setup_arrival + 0.5


def test_pad_row_takes_only_its_own_pad():
    found = paths(4.0, 3.0) + [("setup", "rise", "PADPX to RXP", 9.0, 5.0, 0.0)]
    assert report.pad_arrival(found, "PADP") == 4.5


def test_pad_row_without_a_setup_path_fails():
    found = [path for path in paths(4.0, 3.0) if path[0] == "hold"]
    with pytest.raises(Missing, match="setup path from PADP"):
        report.pad_arrival(found, "PADP")


# the macros and their supplies in the flow log

FLOW_LOG = os.path.join(ROOT, "build", "block", "flow.log")


@pytest.fixture(scope="module")
def flow_log():
    assert os.path.isfile(FLOW_LOG), "the block's flow log is missing: run make block first"
    with open(FLOW_LOG) as handle:
        return handle.read()


def test_flow_log_gives_both_macros_and_their_supplies(flow_log):
    log = report.read_flow_log(flow_log)
    assert [(name, master) for name, master, *_ in log["macros"]] == [("u_esd", "bu_esdin_diff"),
                                                                      ("u_clamp", "bu_clamp")]
    assert [name for name, *_ in log["supplies"]] == ["u_esd/VDD", "u_esd/VSS", "u_clamp/VDD", "u_clamp/VSS"]
    assert [name for name in dict.fromkeys(name for name, *_ in log["pad_cuts"])] == [
        "PADP", "PADN", "u_esd/VDD", "u_esd/VSS", "u_clamp/VDD", "u_clamp/VSS"]


def without_line(text, start):
    lines = text.splitlines(keepends=True)
    assert sum(line.startswith(start) for line in lines) == 1, start
    return "".join(line for line in lines if not line.startswith(start))


@pytest.mark.parametrize("start, says", [
    ("macro: u_clamp ", "macro lines for bu_esdin_diff and bu_clamp"),
    ("macro: u_esd ", "macro lines for bu_esdin_diff and bu_clamp"),
    ("macro supplies: u_clamp/VSS ", "macro supplies lines for u_clamp/VDD, u_clamp/VSS, u_esd/VDD, u_esd/VSS"),
    ("macro supplies: u_esd/VDD ", "macro supplies lines for u_clamp/VDD, u_clamp/VSS, u_esd/VDD, u_esd/VSS"),
])
def test_flow_log_without_a_macro_line_fails(flow_log, start, says):
    with pytest.raises(Missing, match=says):
        report.read_flow_log(without_line(flow_log, start))


def test_flow_log_with_a_garbled_macro_line_fails(flow_log):
    line = next(line for line in flow_log.splitlines() if line.startswith("macro: u_clamp "))
    with pytest.raises(Missing, match="macro lines"):
        report.read_flow_log(flow_log.replace(line, line.replace(" um, ", " um; ")))
