"""Pulse and decision measurements of the phase detector and its sense flip-flop."""

import numpy as np

from venfracsynth.measure import MeasurementError, crossings


def pulse(time, value, level, low, high, active="high"):
    """Start and end of the first pulse that starts in [low, high), or None when none starts there.

    A pulse that starts but has not ended by high is an error.
    """
    if active not in ("high", "low"):
        raise MeasurementError(f"unknown pulse polarity {active!r}")
    leading, trailing = ("rise", "fall") if active == "high" else ("fall", "rise")
    starts = crossings(time, value, level, leading)
    starts = starts[(starts >= low) & (starts < high)]
    if starts.size == 0:
        return None
    ends = crossings(time, value, level, trailing)
    ends = ends[(ends > starts[0]) & (ends < high)]
    if ends.size == 0:
        raise MeasurementError("pulse did not end inside its window")
    return float(starts[0]), float(ends[0])


def transition_time(time, value, low, high, edge, index=0):
    """Time between the low and high level crossings of one rising or falling edge (10-90 with 0.1 and 0.9 vdd)."""
    if not low < high:
        raise MeasurementError("low level must lie below the high level")
    if edge == "rise":
        first, last = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        first, last = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    if first.size <= index:
        raise MeasurementError(f"no {edge} edge number {index}")
    later = last[last > first[index]]
    if later.size == 0:
        raise MeasurementError(f"{edge} edge number {index} does not complete")
    return float(later[0] - first[index])


def pulse_balance(offsets, up, dn):
    """Straight-line fit of up minus dn width against offset.

    Returns the gain, the offset where the widths are equal, and the worst residual with its sign.
    """
    offsets, up, dn = (np.asarray(values, dtype=float) for values in (offsets, up, dn))
    if not (offsets.shape == up.shape == dn.shape) or offsets.ndim != 1 or offsets.size < 3:
        raise MeasurementError("need three or more offsets with an up and a dn width each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("a width or offset is missing")
    gain, intercept = np.polyfit(offsets, up - dn, 1)
    if gain == 0:
        raise MeasurementError("up minus dn does not move with offset")
    residual = (up - dn) - (gain * offsets + intercept)
    return float(gain), float(-intercept / gain), float(residual[np.argmax(np.abs(residual))])


def decision_bracket(offsets, decisions):
    """Last offset decided early (1) and first decided late (0).

    Decisions must fall from 1 to 0 as the offset grows; an end without a decision of its kind is None.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = list(decisions)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.size != len(decisions):
        raise MeasurementError("need one decision for every offset")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasurementError("a decision is missing or not 0 or 1")
    order = np.argsort(offsets)
    ordered = [decisions[index] for index in order]
    if ordered != sorted(ordered, reverse=True):
        raise MeasurementError("decisions are not monotonic in offset")
    early = [offsets[index] for index in order if decisions[index] == 1]
    late = [offsets[index] for index in order if decisions[index] == 0]
    return (float(max(early)) if early else None, float(min(late)) if late else None)
