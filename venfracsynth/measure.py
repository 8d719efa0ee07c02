"""Measurements on simulated waveforms: edges, frequency, duty cycle, phase error, INL and lock."""

import numpy as np


class MeasurementError(ValueError):
    pass


# a period this much longer than the median has lost an edge. The limit sits between 1.5 and 2
# because a divide-by-2/3 output alternates periods of 2 and 3.
MISSING_EDGE_RATIO = 1.75


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasurementError("time and value must be equal-length vectors")
    if time.size < 2:
        raise MeasurementError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None):
    """Mean frequency from rising edges at or after start."""
    rises = crossings(time, value, level, "rise")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(time, value, level, start=None):
    """Mean high time over whole periods, in percent, from rising edges at or after start.

    A missing pulse or a clock that stops raises, because either would merge periods and bias the mean.
    """
    time, value = _checked(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    periods = np.diff(rises)
    usual = np.median(periods)
    if np.any(periods > MISSING_EDGE_RATIO * usual):
        raise MeasurementError("a period with a missing edge")
    if time[-1] - rises[-1] > MISSING_EDGE_RATIO * usual:
        raise MeasurementError("the clock stops after its last rising edge")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("period without exactly one falling edge")
        shares.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(shares))


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} edge times hold nan or inf")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} edge times are not strictly increasing")
    return times


def phase_errors(reference, feedback):
    """Feedback edge time minus the nearest reference edge time, for every feedback edge.

    Positive means the feedback edge is late.
    """
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "feedback")
    place = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1) if reference.size > 1 else np.zeros(feedback.size, int)
    if reference.size > 1:
        before = reference[place - 1]
        after = reference[place]
        nearest = np.where(np.abs(feedback - before) <= np.abs(after - feedback), before, after)
    else:
        nearest = np.full(feedback.size, reference[0])
    return feedback - nearest


def inl_lsb(delays):
    """Endpoint INL of a code-to-delay table, in LSB, and the LSB itself."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasurementError("need a finite table of three codes or more")
    lsb = (delays[-1] - delays[0]) / (delays.size - 1)
    if lsb <= 0:
        raise MeasurementError("delay does not rise with code")
    line = delays[0] + lsb * np.arange(delays.size)
    return (delays - line) / lsb, lsb


def worst(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def lock_state(reference_edges, feedback_edges, window, tolerance_s):
    """Lock over the last window reference edges, as (locked, mean_error_s, spread_s).

    Locked means that every one of those reference edges has exactly one feedback edge within
    half a reference period, that every such phase error (positive when feedback is late) lies
    within tolerance_s of zero, and that the mean error of the second half of the window differs
    from that of the first half by less than tolerance_s / 4. spread_s is the peak-to-peak error.
    Both figures are nan when no reference edge in the window has exactly one feedback edge.
    """
    reference = _edges(reference_edges, "reference")
    feedback = _edges(feedback_edges, "feedback")
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 2:
        raise MeasurementError("window must be a whole number of two edges or more")
    tolerance_s = float(tolerance_s)
    if not (np.isfinite(tolerance_s) and tolerance_s > 0):
        raise MeasurementError("tolerance must be positive")
    if reference.size < window:
        raise MeasurementError(f"{reference.size} reference edges, fewer than the window of {window}")

    edges = reference[-window:]
    period = (edges[-1] - edges[0]) / (window - 1)
    low = np.searchsorted(feedback, edges - period / 2, side="left")
    high = np.searchsorted(feedback, edges + period / 2, side="left")
    single = (high - low) == 1
    if not np.any(single):
        return False, float("nan"), float("nan")

    errors = feedback[low[single]] - edges[single]
    mean_error = float(np.mean(errors))
    spread = float(np.max(errors) - np.min(errors))
    if not np.all(single):
        return False, mean_error, spread

    half = window // 2
    drift = abs(np.mean(errors[-half:]) - np.mean(errors[:half]))
    locked = bool(np.all(np.abs(errors) <= tolerance_s) and drift < tolerance_s / 4)
    return locked, mean_error, spread


def control_steps(time, vctrl, reference_edges, feedback_edges, settle_s, window_s):
    """Step of the control voltage across each comparison of a reference and a feedback edge.

    Each feedback edge is paired with its nearest reference edge. The step is the mean of vctrl
    over window_s starting settle_s after the later of the two edges, less its mean over window_s
    ending settle_s before the earlier one. A window of one oscillator period averages out the
    ripple that the oscillator couples onto vctrl. Returns (phase errors, steps), both in the
    order of the feedback edges; a pair whose windows leave the waveform is an error.
    """
    time, vctrl = _checked(time, vctrl)
    reference = _edges(reference_edges, "reference")
    feedback = _edges(feedback_edges, "feedback")
    settle_s, window_s = float(settle_s), float(window_s)
    if not (np.isfinite(settle_s) and settle_s >= 0 and np.isfinite(window_s) and window_s > 0):
        raise MeasurementError("settle time must be zero or more and the window positive")
    errors = phase_errors(reference, feedback)
    nearest = feedback - errors
    first = np.minimum(nearest, feedback) - settle_s
    last = np.maximum(nearest, feedback) + settle_s
    if first[0] - window_s < time[0] or last[-1] + window_s > time[-1]:
        raise MeasurementError("a comparison lies too near the start or the end of the waveform")
    grid = np.linspace(0.0, window_s, 64)
    before = np.array([np.mean(np.interp(start - window_s + grid, time, vctrl)) for start in first])
    after = np.array([np.mean(np.interp(end + grid, time, vctrl)) for end in last])
    return errors, after - before


def correction_agrees(errors, steps, threshold_s):
    """Whether the loop corrects in the right direction, as (agrees, cycles judged).

    A late feedback edge (positive error) must raise the control voltage and an early one lower
    it. Only comparisons with an error larger than threshold_s are judged, as the pump's own
    static error and the ripple decide the smaller ones; agrees is False when none is judged.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.ndim != 1 or steps.shape != errors.shape or errors.size == 0:
        raise MeasurementError("errors and steps must be equal, non-empty vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise MeasurementError("errors or steps hold nan or inf")
    judged = np.abs(errors) > float(threshold_s)
    count = int(np.sum(judged))
    if count == 0:
        return False, 0
    return bool(np.all(np.sign(steps[judged]) == np.sign(errors[judged]))), count
