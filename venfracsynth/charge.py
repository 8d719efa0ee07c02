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
