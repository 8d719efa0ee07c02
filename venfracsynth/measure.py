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


def cycle_frequencies(clock_edges, marker_edges):
    """Mean clock frequency over each interval between consecutive marker edges.

    Each marker is moved back to the last clock edge at or before it, so an interval holds whole
    clock periods and a marker's own delay from the clock drops out. A marker before the first
    clock edge, an interval with no clock edge, or fewer than two markers is an error.
    """
    clock = _edges(clock_edges, "clock")
    marker = _edges(marker_edges, "marker")
    if marker.size < 2:
        raise MeasurementError("fewer than two marker edges")
    index = np.searchsorted(clock, marker, side="right") - 1
    if index[0] < 0:
        raise MeasurementError("a marker edge comes before the first clock edge")
    periods = np.diff(index)
    if np.any(periods < 1):
        raise MeasurementError("an interval between markers holds no clock edge")
    return periods / np.diff(clock[index])


def sign_agreement(errors, signs, threshold_s):
    """Whether a sense flip-flop's sign matches the measured phase error, as (agrees, judged, wrong).

    signs are 1 where the flip-flop found fb early, so a negative error (fb before ref) must read 1
    and a positive one 0. Only errors larger than threshold_s are judged; agrees is False when
    none is.
    """
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs)
    if errors.ndim != 1 or signs.shape != errors.shape or errors.size == 0:
        raise MeasurementError("errors and signs must be equal, non-empty vectors")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors hold nan or inf")
    if not np.all(np.isin(signs, (0, 1))):
        raise MeasurementError("signs must be 0 or 1")
    judged = np.abs(errors) > float(threshold_s)
    count = int(np.sum(judged))
    wrong = int(np.sum(signs[judged].astype(int) != (errors[judged] < 0).astype(int)))
    return count > 0 and wrong == 0, count, wrong


def model_error_pct(measured_hz, model_hz, step_hz):
    """Largest difference between two per-cycle frequency records, as a percentage of the step."""
    measured = np.asarray(measured_hz, dtype=float)
    model = np.asarray(model_hz, dtype=float)
    if measured.ndim != 1 or model.shape != measured.shape or measured.size == 0:
        raise MeasurementError("the two records must be equal, non-empty vectors")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasurementError("a record holds nan or inf")
    step_hz = float(step_hz)
    if not np.isfinite(step_hz) or step_hz == 0:
        raise MeasurementError("the step must be finite and non-zero")
    return float(100 * np.max(np.abs(measured - model)) / abs(step_hz))


def step_settled(frequencies, target_hz, step_hz, cycles, tolerance):
    """Whether the mean of the last `cycles` per-cycle frequencies lies within tolerance * |step| of target_hz.

    The mean is judged, not each cycle, because a single cycle's frequency carries the edge
    placement of a transient run. Returns (settled, departure of the mean as a share of the step).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("frequencies must be a finite vector")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasurementError("cycles must be a whole number of one or more")
    if frequencies.size < cycles:
        raise MeasurementError(f"{frequencies.size} cycles, fewer than the {cycles} judged")
    step_hz = float(step_hz)
    if not np.isfinite(step_hz) or step_hz == 0 or not float(tolerance) > 0:
        raise MeasurementError("the step must be non-zero and the tolerance positive")
    share = float((np.mean(frequencies[-cycles:]) - float(target_hz)) / abs(step_hz))
    return abs(share) <= float(tolerance), share


def highpassed(codes):
    """The LMS's high-pass of the residue r = code - 128: h_k = r_k - r_(k-1) + h_(k-1) - (h_(k-1) >>> 2).

    Integer arithmetic with an arithmetic shift, as the logic does it. h starts at zero and the
    residue before the first code is taken equal to the first, so the record starts without a step.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be a non-empty vector of integers")
    if np.any((codes < 0) | (codes > 255)):
        raise MeasurementError("codes must lie in 0 to 255")
    result = np.empty(codes.size, dtype=int)
    previous_residue, previous = int(codes[0]) - 128, 0
    for index, code in enumerate(codes.tolist()):
        residue = code - 128
        previous = residue - previous_residue + previous - (previous >> 2)
        previous_residue = residue
        result[index] = previous
    return result


def correlated_part(errors, regressor, times=None):
    """Least-squares part of a phase-error record that follows a regressor, with a mean and a trend.

    Fits errors = a + b * t + c * x, the trend b * t only when times are given. Returns
    (c, peak-to-peak of c * x over the record, rms of what the fit leaves).
    """
    errors = np.asarray(errors, dtype=float)
    regressor = np.asarray(regressor, dtype=float)
    if errors.ndim != 1 or regressor.shape != errors.shape:
        raise MeasurementError("errors and regressor must be equal vectors")
    columns = [np.ones(errors.size), regressor]
    if times is not None:
        times = np.asarray(times, dtype=float)
        if times.shape != errors.shape:
            raise MeasurementError("times must match the errors")
        columns.append((times - times.mean()) / max(np.ptp(times), 1e-30))
    if errors.size < len(columns) + 2:
        raise MeasurementError("too few points for the fit")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(regressor))
            and (times is None or np.all(np.isfinite(times)))):
        raise MeasurementError("a record holds nan or inf")
    if np.ptp(regressor) == 0:
        raise MeasurementError("the regressor does not vary")
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, errors, rcond=None)
    if rank < len(columns):
        raise MeasurementError("the regressor cannot be told from the trend")
    remainder = errors - matrix @ solution
    coefficient = float(solution[1])
    return coefficient, abs(coefficient) * float(np.ptp(regressor)), float(np.sqrt(np.mean(remainder ** 2)))


def repeat_difference(errors, lag):
    """Rms of the change of a record over lag samples.

    A lag of 1 gives the step from one cycle to the next, and the length of a repeating pattern
    gives what does not repeat with it.
    """
    errors = np.asarray(errors, dtype=float)
    if isinstance(lag, bool) or not isinstance(lag, (int, np.integer)) or lag < 1:
        raise MeasurementError("lag must be a whole number of one or more")
    if errors.ndim != 1 or errors.size < lag + 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("need a finite record longer than the lag by two")
    return float(np.sqrt(np.mean((errors[lag:] - errors[:-lag]) ** 2)))


MONITOR_STEPS = 64
MONITOR_LOW_PCT = 34.0
MONITOR_STEP_PCT = 0.25


def _monitor_search_code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be a whole number")
    if not 0 <= value < MONITOR_STEPS:
        raise MeasurementError(f"{name} {value} outside 0 to {MONITOR_STEPS - 1}")
    return int(value)


def monitor_code(first, second):
    """mon_code of a swapped double reading: the search with swap low minus the one with swap high, plus 64."""
    return _monitor_search_code(first, "first search") - _monitor_search_code(second, "second search") + MONITOR_STEPS


def monitor_duty_pct(code):
    """Duty cycle that a mon_code stands for, in percent: 34 % + 0.25 % per code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError("mon_code must be a whole number")
    if not 0 < code < 2 * MONITOR_STEPS:
        raise MeasurementError(f"mon_code {code} outside 1 to {2 * MONITOR_STEPS - 1}")
    return MONITOR_LOW_PCT + MONITOR_STEP_PCT * int(code)


def monitor_flag(code, low, high):
    """The logic's flag: mon_code outside the window from low to high, both ends inside."""
    values = []
    for value, name in ((code, "mon_code"), (low, "window low"), (high, "window high")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 * MONITOR_STEPS:
            raise MeasurementError(f"{name} must be a whole number from 0 to {2 * MONITOR_STEPS - 1}")
        values.append(int(value))
    code, low, high = values
    if low > high:
        raise MeasurementError("window low above window high")
    return code < low or code > high
