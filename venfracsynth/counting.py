"""Edge counts, edge delays and sampled logic levels for the divider bench."""

import numpy as np

from venfracsynth.measure import MeasurementError


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be a vector of edge times")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds nan or inf")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return values


def clock_counts(clock, marker):
    """Clock edges in each interval (marker[k], marker[k + 1]]."""
    clock = _edges(clock, "clock")
    marker = _edges(marker, "marker")
    if marker.size < 2:
        raise MeasurementError("fewer than two marker edges")
    if clock.size == 0 or clock[0] > marker[0] or clock[-1] < marker[-1]:
        raise MeasurementError("clock edges do not span the marker edges")
    after = np.searchsorted(clock, marker, side="right")
    return np.diff(after)


def latest_before(cause, effect):
    """Time from the latest cause edge before each effect edge to that effect edge."""
    cause = _edges(cause, "cause")
    effect = _edges(effect, "effect")
    if effect.size == 0:
        raise MeasurementError("no effect edges")
    place = np.searchsorted(cause, effect, side="left") - 1
    if cause.size == 0 or np.any(place < 0):
        raise MeasurementError("an effect edge has no cause edge before it")
    return effect - cause[place]


def logic_levels(time, value, at, vdd):
    """Logic level of a waveform at the given times; a level between 30 and 70% of vdd fails."""
    time = _edges(time, "time")
    value = np.asarray(value, dtype=float)
    at = np.asarray(at, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasurementError("value must be a finite vector as long as time")
    if at.size == 0 or np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("sample times outside the waveform")
    if vdd <= 0:
        raise MeasurementError("vdd must be positive")
    sampled = np.interp(at, time, value)
    if np.any((sampled > 0.3 * vdd) & (sampled < 0.7 * vdd)):
        raise MeasurementError("a logic level is undefined at a sample time")
    return sampled >= 0.5 * vdd

