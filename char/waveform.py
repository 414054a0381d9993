"""Threshold crossings, delays, slews and charge on sampled waveforms."""
import math


class MeasureError(Exception):
    """A waveform lacks a crossing, a sample or the settling that a figure needs."""


class NotSettled(MeasureError):
    """A node is still moving where the window ends."""


def check_samples(times, *columns):
    if len(times) < 2:
        raise MeasureError(f"{len(times)} time points; a waveform needs at least 2")
    for column in columns:
        if len(column) != len(times):
            raise MeasureError(f"{len(column)} values against {len(times)} time points")
    for before, after in zip(times, times[1:]):
        if not after >= before:
            raise MeasureError(f"time runs backwards at {after!r}")
    for column in (times, *columns):
        for value in column:
            if not math.isfinite(value):
                raise MeasureError(f"waveform holds {value!r}")


def crossing(times, values, level, rising, start=None, end=None):
    """First time in [start, end] at which values cross level upwards (rising) or downwards."""
    check_samples(times, values)
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if rising and not before < level <= after:
            continue
        if not rising and not before > level >= after:
            continue
        t0, t1 = times[i - 1], times[i]
        when = t0 + (level - before) * (t1 - t0) / (after - before)
        if start is not None and when < start:
            continue
        if end is not None and when > end:
            break
        return when
    direction = "upwards" if rising else "downwards"
    raise MeasureError(f"no crossing of {level:.6g} {direction} between {start} and {end}")


def value_at(times, values, when):
    """values linearly interpolated at time when, which must lie within the samples."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.6g} outside the samples {times[0]:.6g} .. {times[-1]:.6g}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - t0) / (t1 - t0)


def integral(times, values, start, end):
    """Trapezoidal integral of values over [start, end], interpolated at both ends."""
    check_samples(times, values)
    if not start < end:
        raise MeasureError(f"empty window {start:.6g} .. {end:.6g}")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(times, vin, vout, vdd, input_rising, output_rising, start, end, thresholds):
    """(delay, output slew) of one edge whose input starts to move at start.

    thresholds holds the fractions of vdd: delay_in, delay_out, slew_lower, slew_upper.
    """
    check_samples(times, vin, vout)
    t_in = crossing(times, vin, thresholds["delay_in"] * vdd, input_rising, start, end)
    t_out = crossing(times, vout, thresholds["delay_out"] * vdd, output_rising, start, end)
    lower = crossing(times, vout, thresholds["slew_lower"] * vdd, output_rising, start, end)
    upper = crossing(times, vout, thresholds["slew_upper"] * vdd, output_rising, start, end)
    slew = upper - lower if output_rising else lower - upper
    if slew <= 0:
        raise MeasureError(f"output slew {slew:.6g} is not positive")
    return t_out - t_in, slew


def settled(times, values, when, target, tolerance):
    """Refuse a waveform that is not within tolerance of target at time when."""
    level = value_at(times, values, when)
    if abs(level - target) > tolerance:
        raise NotSettled(f"{level:.4g} V at {when:.4g} s, not within {tolerance:.3g} V of {target:.4g} V")
    return level
