"""Charge measurements for the pump benches: net charge over a window and the offset of zero charge."""

import numpy as np

from .measure import MeasurementError


def _vectors(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise MeasurementError("inputs must be equal-length vectors")
    if arrays[0].size < 2:
        raise MeasurementError("too few samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("input holds nan or inf")
    return arrays


def net_charge(time, current, start, stop):
    """Integral of current from start to stop (trapezoids, ends interpolated), in coulombs."""
    time, current = _vectors(time, current)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not start < stop:
        raise MeasurementError("window must have start before stop")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def zero_offset(offsets, charges):
    """Offset at which a straight line fitted to charge against offset crosses zero, and its slope."""
    offsets, charges = _vectors(offsets, charges)
    if np.unique(offsets).size < 2:
        raise MeasurementError("need two distinct offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    change = abs(slope) * np.ptp(offsets)
    if change == 0 or change <= 1e-9 * np.max(np.abs(charges)):
        raise MeasurementError("charge does not move with offset")
    return float(-intercept / slope), float(slope)


def pulse_train(starts, width, ramp, high):
    """PWL corner points of pulses from 0 to high, each rising at a start and falling width later.

    A pulse spans its start to start + width + ramp, as a SPICE pulse with that rise, fall and
    width - ramp of flat top would.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)):
        raise MeasurementError("starts must be a non-empty finite vector")
    if not 0 < ramp < width:
        raise MeasurementError("ramp must be positive and shorter than the width")
    if starts[0] < 0 or np.any(np.diff(starts) <= width + ramp):
        raise MeasurementError("pulses overlap or start before zero")
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + ramp, high), (start + width, high), (start + width + ramp, 0.0)]
    if points[1][0] == 0.0:
        points.pop(0)
    return points


def steps(levels, times, ramp):
    """PWL corner points of a level that starts at levels[0] and ramps to levels[k] from times[k - 1]."""
    levels = np.asarray(levels, dtype=float)
    times = np.asarray(times, dtype=float)
    if levels.ndim != 1 or times.shape != (levels.size - 1,):
        raise MeasurementError("need one step time fewer than levels")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(times)):
        raise MeasurementError("levels and times must be finite")
    if ramp <= 0 or (times.size and (times[0] <= 0 or np.any(np.diff(times) <= ramp))):
        raise MeasurementError("steps overlap or start at zero")
    points = [(0.0, float(levels[0]))]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        points += [(time, float(before)), (time + ramp, float(after))]
    return points


def pwl(points):
    """Text of a SPICE pwl() from corner points."""
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"
