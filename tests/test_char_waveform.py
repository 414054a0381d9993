"""char/waveform.py: crossings, delay and slew, settling and charge on synthetic waveforms."""
import math
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "char"))
import waveform  # noqa: E402
from waveform import MeasureError, NotSettled  # noqa: E402

VDD = 1.2
FRACTIONS = {"delay_in": 0.5, "delay_out": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
DELTA = 1e-6


def ramp(t0, t1, v0, v1, stop, points=201):
    """A straight edge from (t0, v0) to (t1, v1), flat before and after, sampled evenly to stop."""
    times = [stop * i / (points - 1) for i in range(points)]
    values = []
    for t in times:
        if t <= t0:
            values.append(v0)
        elif t >= t1:
            values.append(v1)
        else:
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return times, values


def bump(peak, rising):
    """Moves from one rail towards the other, turns at peak and goes back."""
    start = 0.0 if rising else VDD
    return [0.0, 1.0, 2.0, 3.0], [start, (start + peak) / 2, peak, start]


# Crossings

def test_rising_crossing_is_interpolated():
    times, values = ramp(1.0, 2.0, 0.0, VDD, 4.0)
    assert waveform.crossing(times, values, 0.3 * VDD, True) == pytest.approx(1.3, abs=1e-12)


def test_falling_crossing_is_interpolated():
    times, values = ramp(1.0, 3.0, VDD, 0.0, 4.0)
    assert waveform.crossing(times, values, 0.2 * VDD, False) == pytest.approx(2.6, abs=1e-12)


@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("rising", [True, False])
def test_level_just_reached_is_crossed(fraction, rising):
    level = fraction * VDD
    peak = level + DELTA if rising else level - DELTA
    times, values = bump(peak, rising)
    when = waveform.crossing(times, values, level, rising)
    assert 1.0 < when <= 2.0


@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("rising", [True, False])
def test_level_just_missed_is_no_crossing(fraction, rising):
    level = fraction * VDD
    peak = level - DELTA if rising else level + DELTA
    times, values = bump(peak, rising)
    with pytest.raises(MeasureError, match="no crossing"):
        waveform.crossing(times, values, level, rising)


def test_crossing_in_the_other_direction_is_not_taken():
    times, values = ramp(1.0, 2.0, VDD, 0.0, 3.0)
    with pytest.raises(MeasureError, match="upwards"):
        waveform.crossing(times, values, 0.5 * VDD, True)


def test_crossing_before_start_or_after_end_is_not_taken():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, VDD, 0.0, VDD, 0.0, VDD]
    level = 0.5 * VDD
    assert waveform.crossing(times, values, level, True) == pytest.approx(0.5)
    assert waveform.crossing(times, values, level, True, start=0.6) == pytest.approx(2.5)
    assert waveform.crossing(times, values, level, True, start=2.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        waveform.crossing(times, values, level, True, start=0.6, end=2.4)


@pytest.mark.parametrize("times, values, message", [
    ([0.0], [0.0], "at least 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "2 values against 3"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.2], "backwards"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.2], "nan"),
    ([0.0, 1.0, math.inf], [0.0, 0.6, 1.2], "inf"),
])
def test_garbled_waveform_fails(times, values, message):
    with pytest.raises(MeasureError, match=message):
        waveform.crossing(times, values, 0.5 * VDD, True)


# Delay and slew

def test_edge_of_straight_ramps():
    times, vin = ramp(1.0, 2.0, 0.0, VDD, 10.0, points=1001)
    _, vout = ramp(1.8, 4.8, VDD, 0.0, 10.0, points=1001)
    delay, slew = waveform.edge(times, vin, vout, VDD, True, False, 0.0, 10.0, FRACTIONS)
    assert delay == pytest.approx(3.3 - 1.5, abs=1e-9)
    assert slew == pytest.approx(0.6 * 3.0, abs=1e-9)


def test_edge_rising_output():
    times, vin = ramp(1.0, 2.0, VDD, 0.0, 10.0, points=1001)
    _, vout = ramp(1.2, 2.2, 0.0, VDD, 10.0, points=1001)
    delay, slew = waveform.edge(times, vin, vout, VDD, False, True, 0.0, 10.0, FRACTIONS)
    assert delay == pytest.approx(0.2, abs=1e-9)
    assert slew == pytest.approx(0.6, abs=1e-9)


def test_edge_whose_output_stops_short_of_the_upper_threshold_fails():
    times, vin = ramp(1.0, 2.0, 0.0, VDD, 10.0)
    _, vout = ramp(1.5, 3.0, 0.0, 0.8 * VDD - DELTA, 10.0)
    with pytest.raises(MeasureError, match="no crossing"):
        waveform.edge(times, vin, vout, VDD, True, True, 0.0, 10.0, FRACTIONS)


def test_edge_whose_output_does_not_move_fails():
    times, vin = ramp(1.0, 2.0, 0.0, VDD, 10.0)
    vout = [VDD] * len(times)
    with pytest.raises(MeasureError):
        waveform.edge(times, vin, vout, VDD, True, False, 0.0, 10.0, FRACTIONS)


# Settling and charge

def test_settled_just_inside_and_just_outside():
    times = [0.0, 1.0]
    tolerance = 0.01 * VDD
    assert waveform.settled(times, [0.0, VDD - tolerance + DELTA], 1.0, VDD, tolerance) \
        == pytest.approx(VDD - tolerance + DELTA)
    with pytest.raises(NotSettled):
        waveform.settled(times, [0.0, VDD - tolerance - DELTA], 1.0, VDD, tolerance)
    with pytest.raises(NotSettled):
        waveform.settled(times, [0.0, tolerance + DELTA], 1.0, 0.0, tolerance)


def test_value_outside_the_samples_fails():
    with pytest.raises(MeasureError, match="outside"):
        waveform.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_integral_of_a_triangle_with_interpolated_ends():
    times = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 0.0, 0.0]
    assert waveform.integral(times, current, 0.0, 3.0) == pytest.approx(2.0)
    assert waveform.integral(times, current, 0.5, 1.5) == pytest.approx(1.5)
    assert waveform.integral(times, current, 2.0, 3.0) == pytest.approx(0.0)


def test_integral_over_an_empty_window_fails():
    with pytest.raises(MeasureError, match="empty window"):
        waveform.integral([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)
