"""char/input_edge.py and char/driver_edge.py: the declared edge, read, stretched and built from a kit buf_1."""
import math
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import driver_edge  # noqa: E402
import input_edge  # noqa: E402
from input_edge import WaveformError  # noqa: E402
from liberty_text import Corner, Thresholds  # noqa: E402

COMMITTED = os.path.join(ROOT, "signoff", "waveform.toml")
BUILT = os.path.join(ROOT, "build", "char", "waveform.toml")
DRIVER = os.path.join(ROOT, "build", "extracted", "sg13g2_buf_1.spice")
TYP = driver_edge.REFERENCE
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, vbias=math.nan)


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def driver():
    assert os.path.isfile(DRIVER), f"{DRIVER}: run make first"
    return DRIVER


def write(tmp_path, text, name="waveform.toml"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# Reading and checking

def test_committed_waveform_reads():
    shape = input_edge.read_waveform(COMMITTED)
    assert shape[0] == (0.0, 0.0) and shape[-1][1] == 1.0


@pytest.mark.parametrize("points, message", [
    ("[[0, 0]]", "at least two"),
    ("[[0, 0.1], [1, 1]]", "from share 0.1 to 1"),
    ("[[0, 0], [1, 0.9]]", "from share 0 to 0.9"),
    ("[[0, 0], [1, 0.5], [1, 1]]", "time 1 does not follow 1"),
    ("[[0, 0], [1, 0.6], [2, 0.4], [3, 1]]", "share 0.4 after 0.6"),
    ("[[0, 0], [1, \"half\"], [2, 1]]", "not a \\[time, share\\] pair"),
    ("[[0, 0], [1, 0.5, 2], [2, 1]]", "not a \\[time, share\\] pair"),
    ("[[0, 0], [1, true], [2, 1]]", "not a \\[time, share\\] pair"),
])
def test_garbled_waveform_fails(tmp_path, points, message):
    path = write(tmp_path, f"[models]\nwaveform = {points}\n")
    with pytest.raises(WaveformError, match=message):
        input_edge.read_waveform(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="No such file"):
        input_edge.read_waveform(str(tmp_path / "none.toml"))


@pytest.mark.parametrize("text, message", [
    ("[models\nwaveform = [[0, 0], [1, 1]]\n", "waveform.toml"),
    ("[models]\ndiffers = {}\n", "no \\[models\\] waveform"),
    ("", "no \\[models\\] waveform"),
])
def test_file_without_a_waveform_fails(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        input_edge.read_waveform(write(tmp_path, text))


def test_config_declares_the_committed_waveform():
    shape = input_edge.from_config(characterise.config_files("signoff/bulkrow.toml"))
    assert shape == input_edge.read_waveform(COMMITTED)


def test_config_with_no_waveform_or_two_fails():
    one = ("a.toml", {"models": {"waveform": [[0, 0], [1, 1]]}})
    other = ("b.toml", {"models": {"waveform": [[0, 0], [2, 1]]}})
    with pytest.raises(WaveformError, match="no \\[models\\] waveform in a.toml"):
        input_edge.from_config([("a.toml", {"models": {}})])
    with pytest.raises(WaveformError, match="in a.toml and b.toml"):
        input_edge.from_config([one, other])
    assert input_edge.from_config([one]) == ((0.0, 0.0), (1.0, 1.0))


def test_config_whose_waveform_file_is_garbled_writes_no_liberty(tmp_path, capsys):
    (tmp_path / "edge.toml").write_text("[models]\nwaveform = [[0, 0], [1, 0.5]]\n")
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["signoff/bulkrow.limits.toml", "{tmp_path / "edge.toml"}"]\n')
    out = tmp_path / "lib"
    assert characterise.main(["typ_1p20V_27C", "--config", str(config), "--out-dir", str(out)]) == 1
    assert "from share 0 to 0.5" in capsys.readouterr().err
    assert not out.exists()


# Stretching

def test_ramp_takes_its_slew_over_three_fifths():
    points = input_edge.scaled(input_edge.RAMP, 60e-12, 0.2, 0.8)
    assert points[-1][0] == pytest.approx(100e-12)


def test_declared_edge_takes_the_index_slew_from_20_to_80_percent():
    shape = input_edge.read_waveform(COMMITTED)
    slew = characterise.SLEWS[3] * 1e-9
    points = input_edge.scaled(shape, slew, 0.2, 0.8)
    lower = input_edge.share_time(points, 0.2)
    upper = input_edge.share_time(points, 0.8)
    assert upper - lower == pytest.approx(slew)
    assert points[0] == (0.0, 0.0)


def test_falling_edge_mirrors_the_rising_one():
    rising = input_edge.pwl_pairs(((0, 0), (1, 0.3), (3, 1)), 1e-10, 0.2, 0.8, 1e-9, True, 1.2)
    falling = input_edge.pwl_pairs(((0, 0), (1, 0.3), (3, 1)), 1e-10, 0.2, 0.8, 1e-9, False, 1.2)
    assert [pair.split()[0] for pair in rising] == [pair.split()[0] for pair in falling]
    assert [float(p.split()[1]) for p in rising] == pytest.approx([0, 0.36, 1.2])
    assert [float(p.split()[1]) for p in falling] == pytest.approx([1.2, 0.84, 0])


def test_waveform_that_never_reaches_a_threshold_fails():
    with pytest.raises(WaveformError, match="never reaches share 0.8"):
        input_edge.share_time(((0, 0), (1, 0.5)), 0.8)


# The driver's edge

def test_load_search_reaches_the_index_and_not_its_neighbours(tmp_path):
    """Index 3 and one grid step either side, each within the search's tolerance and no other index's."""
    reached = {}
    for index in (2, 3, 4):
        slew = characterise.SLEWS[index] * 1e-9
        found = driver_edge.find_loads(str(tmp_path / str(index)), driver(), TYP, slew, Thresholds())
        for rising, (load, value, _) in found.items():
            assert value == pytest.approx(slew, rel=driver_edge.SLEW_TOLERANCE)
            for other in (index - 1, index + 1):
                assert value != pytest.approx(characterise.SLEWS[other] * 1e-9, rel=0.05)
            reached[index, rising] = load
    for rising in (True, False):
        assert reached[2, rising] < reached[3, rising] < reached[4, rising]


def test_index_faster_than_the_unloaded_driver_fails(tmp_path):
    """At ss 1.08 V 125 C the unloaded buf_1 slews 18.7 ps, slower than the kit's first index."""
    with pytest.raises(WaveformError, match="cannot make 18.60 ps"):
        driver_edge.find_loads(str(tmp_path), driver(), SLOW, characterise.SLEWS[0] * 1e-9, Thresholds())


def test_index_slower_than_the_load_limit_allows_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(driver_edge, "LOAD_LIMIT", 10e-15)
    with pytest.raises(WaveformError, match="between 0 and 10 fF, so it cannot make 329.40 ps"):
        driver_edge.find_loads(str(tmp_path), driver(), TYP, characterise.SLEWS[3] * 1e-9, Thresholds())


def test_search_that_runs_out_of_rounds_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(driver_edge, "SEARCH_ROUNDS", 1)
    monkeypatch.setattr(driver_edge, "SLEW_TOLERANCE", 1e-6)
    with pytest.raises(WaveformError, match="after 1 rounds"):
        driver_edge.find_loads(str(tmp_path), driver(), TYP, characterise.SLEWS[3] * 1e-9, Thresholds())


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD\n.ends sg13g2_buf_1\n")
    with pytest.raises(WaveformError, match="ports X A VDD"):
        driver_edge.driver_ports(str(netlist))


def test_declared_edge_is_the_mean_of_both_in_either_order():
    rise = ((-1.0, 0.01), (-0.5, 0.02), (0.0, 0.5), (1.0, 0.98), (2.0, 0.99))
    fall = ((-3.0, 0.01), (-2.5, 0.02), (0.0, 0.5), (1.0, 0.98), (1.0 + 0.5, 0.99))
    shape = driver_edge.declared(rise, fall)
    assert shape == driver_edge.declared(fall, rise)
    # means -2.0 at 1 % and -1.5 at 2 % put share 0 at -2.5
    assert shape[0] == (0.0, 0.0)
    assert shape[1] == (pytest.approx(0.5), 0.01)
    # means 1.0 at 98 % and 1.75 at 99 % put share 1 at 2.5
    assert shape[-1] == (pytest.approx(5.0), 1.0)


def test_shapes_at_other_levels_fail():
    with pytest.raises(WaveformError, match="other levels"):
        driver_edge.declared(((0, 0.1), (1, 0.9)), ((0, 0.2), (1, 0.9)))


def test_committed_waveform_is_the_one_built():
    """signoff/waveform.toml against make's build/char/waveform.toml, point by point."""
    assert os.path.isfile(BUILT), f"{BUILT}: run make first"
    committed, built = input_edge.read_waveform(COMMITTED), input_edge.read_waveform(BUILT)
    assert [s for _, s in committed] == [s for _, s in built]
    assert [t for t, _ in committed] == pytest.approx([t for t, _ in built], abs=2e-3)


def test_survey_gives_each_edge_or_why_there_is_none(tmp_path):
    lines = driver_edge.survey(str(tmp_path), driver(), [TYP, SLOW], indices=[0])
    rows = [line.split(" | ") for line in lines[2:]]
    assert [(row[0], row[2]) for row in rows] == [("| typ_1p20V_25C", "rise"), ("| typ_1p20V_25C", "fall"),
                                                  ("| slow_1p08V_125C", "both")]
    assert float(rows[0][4]) == pytest.approx(18.6, abs=0.02)
    assert "cannot make 18.60 ps" in rows[2][3]
