"""DTC characterisation shared by its bench, the loop bench and the model's parameters."""

import os
import re
from pathlib import Path

import numpy as np

from venfracsynth import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "benches" / "dtc.sp"
GAIN_DECK = ROOT / "benches" / "dtc_gain.sp"
INL_DECK = ROOT / "benches" / "dtc_inl.sp"
BIAS_NETLIST = ROOT / "build" / "xschem" / "bias.spice"

PERIOD = 20e-9
FIRST_EDGE = 1e-9
CODE_CHANGE = 9e-9
DATA_EDGE = 100e-12
CODE_BITS = 8
GAIN_BITS = 9
FULL_CODE = 2**CODE_BITS - 1
GAIN_CODES = 2**GAIN_BITS
DAC_FIXED_UNITS = 230
TVCO_799 = 1 / 799e6

# codes of the fast INL run: zero, every power of two, the codes below 32, 64 and 128, and a few
# mixed codes. They rise like the full sweep, so each code follows one near it, because the
# delay of a code depends slightly on the codes fired just before it.
INL_CODES = [0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 85, 127, 128, 170, 191, 192, FULL_CODE]
# the first period follows the operating point, not a firing, and is not used
INL_SEQUENCE = [0] + INL_CODES

# each delay scatters by about 0.08 LSB rms with the time step, which puts the largest of 17
# predictions from the other codes near 0.3 LSB without any fault, and the carries of bits 6 and 7
# add up to about 0.2 LSB of their own
CHECK_TOLERANCE_LSB = 0.5

# gain curve of the model. It stops at 384, because above it the drawn DTC's delay at code 255 and its
# fb pulse no longer fit in one reference period at ss; 400 MHz needs a code near 270 to 300
COARSE_GAINS = [0, 192, 384]
GAIN_CARRIES = [64 * step for step in range(1, 8)]
# full scale of the extracted DTC at tt by gain code (s), which with the unit-count shape gives the
# search its first guess
NOMINAL_FULLSCALE = {0: 0.766e-9, 106: 1.246e-9, 384: 4.731e-9}
SEARCH_ROUNDS = 6
EXTRAPOLATION_SPAN = 8
# mismatch can reverse the one-code step at a carry, so only codes this far apart must rise
MONOTONIC_SPAN = 16


def standard_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ngspice.SimulationError("PDK_ROOT unset")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ngspice.SimulationError(f"missing {path}")
    return path


def _bit(value, index):
    return (int(value) >> index) & 1


def code_sources(codes):
    """PWL sources for code0..7, one code per reference period, changing CODE_CHANGE after each edge.

    The kit inverters in the deck invert, so a source sits low for a 1 bit.
    """
    lines = []
    for index in range(CODE_BITS):
        points = [(0.0, 1 - _bit(codes[0], index))]
        for cycle in range(1, len(codes)):
            start = FIRST_EDGE + (cycle - 1) * PERIOD + CODE_CHANGE
            points.append((start, 1 - _bit(codes[cycle - 1], index)))
            points.append((start + DATA_EDGE, 1 - _bit(codes[cycle], index)))
        text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vcode{index} code{index}_in 0 pwl({text})")
    return lines


def gain_sources(gain):
    return [f"vgain{index} gain{index}_in 0 dc {{{1 - _bit(gain, index)}*vdd}}" for index in range(GAIN_BITS)]


def check_gain(gain):
    if int(gain) != gain or not 0 <= gain < GAIN_CODES:
        raise ValueError(f"gain code {gain} outside 0..{GAIN_CODES - 1}")
    return int(gain)


def edge_delays(starts, ends, period):
    """Delay from each start edge to the end edge after it.

    Each end must come within one period of its start, and no start may be followed by a second end
    before the next start (or within one period of the last start).
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.sort(np.asarray(ends, dtype=float))
    if starts.ndim != 1 or starts.size == 0 or ends.size == 0:
        raise measure.MeasurementError("no edges")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))):
        raise measure.MeasurementError("edge times hold nan or inf")
    if period <= 0:
        raise measure.MeasurementError("period must be positive")
    place = np.searchsorted(ends, starts, side="right")
    if np.any(place >= ends.size):
        raise measure.MeasurementError("a start edge has no end edge after it")
    delays = ends[place] - starts
    if np.any(delays >= period):
        raise measure.MeasurementError("an end edge came more than one period late")
    limits = np.append(np.sort(starts)[1:], np.max(starts) + period)
    counts = np.searchsorted(ends, limits, side="left") - np.searchsorted(ends, np.sort(starts), side="right")
    if np.any(counts > 1):
        raise measure.MeasurementError("more than one end edge after a start edge")
    return delays


def transition_times(time, value, low, high, edge):
    """Time from the low to the high level on each rising edge, or from high to low on each falling edge."""
    if not low < high:
        raise measure.MeasurementError("low level must lie below high level")
    start_level, end_level = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, value, start_level, edge)
    ends = measure.crossings(time, value, end_level, edge)
    if starts.size == 0:
        raise measure.MeasurementError("no edges")
    place = np.searchsorted(ends, starts, side="right")
    if np.any(place >= ends.size):
        raise measure.MeasurementError("an edge does not reach the far level")
    following = np.append(starts[1:], np.inf)
    if np.any(ends[place] > following):
        raise measure.MeasurementError("an edge does not reach the far level")
    return ends[place] - starts


def dnl_lsb(delays):
    """Step of every code over the endpoint LSB, minus one."""
    delays = np.asarray(delays, dtype=float)
    _, lsb = measure.inl_lsb(delays)
    return np.diff(delays) / lsb - 1.0


def _read_edges(path, vdd):
    wave = ngspice.read_wrdata(path)
    for name in ("time", "v(div)", "v(fb)"):
        if name not in wave:
            raise ngspice.SimulationError(f"{path} lacks {name}")
    time = wave["time"]
    half = 0.5 * vdd
    return (measure.crossings(time, wave["v(div)"], half, "rise"),
            measure.crossings(time, wave["v(fb)"], half, "rise"),
            wave)


def bias_includes(netlist):
    """The bias netlist when the given one has no bias subcircuit.

    A configuration that holds the dtc cell alone (the drawn block's) gives no bias block, and the
    bench takes ibias from it.
    """
    if not Path(netlist).is_file():
        raise ngspice.SimulationError(f"missing {netlist}")
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"^\s*\.subckt\s+bias\s", text, re.IGNORECASE | re.MULTILINE):
        return []
    if not BIAS_NETLIST.is_file():
        raise ngspice.SimulationError(f"{netlist} has no bias subcircuit and {BIAS_NETLIST} is missing")
    return [f'.include "{BIAS_NETLIST}"']


def _setup(folder, header, netlist, extra=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_setup(folder, header, netlist, params={"period": PERIOD, "first_edge": FIRST_EDGE},
                        extra=[f'.include "{standard_cells()}"', *bias_includes(netlist), *extra])
    return folder


def sweep(folder, header, netlist, gain, codes, vdd, deck=SWEEP_DECK):
    """One transient at one gain code, one code per period; returns delays, power and waveforms."""
    gain = check_gain(gain)
    folder = _setup(folder, header, netlist)
    stop = FIRST_EDGE + len(codes) * PERIOD
    lines = code_sources(codes) + gain_sources(gain)
    lines += [f".csparam tstop={stop:.6e}", f".csparam tpower={FIRST_EDGE + PERIOD:.6e}"]
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    text = ngspice.run_deck(deck, folder)
    figures = ngspice.figures(text)
    if "idd_avg" not in figures:
        raise ngspice.SimulationError("supply current not measured")
    starts, ends, wave = _read_edges(folder / "dtc_sweep.txt", vdd)
    if starts.size != len(codes):
        raise measure.MeasurementError(f"{starts.size} div edges for {len(codes)} codes")
    return edge_delays(starts, ends, PERIOD), figures["idd_avg"] * vdd, wave


def fullscales(folder, header, netlist, gains, vdd):
    """Full scale (code 255 delay minus code 0 delay) at each gain code, each from its own operating point.

    The first of three periods is not used, because the operating point can leave the start latch
    halfway between its states.
    """
    gains = [check_gain(gain) for gain in gains]
    folder = _setup(folder, header, netlist)
    codes = [0, 0, FULL_CODE]
    lines = code_sources(codes)

    # stop 13 ns after the last div edge, past the latest fb (gain 511 at ss, about 9 ns)
    lines += [f".csparam tstop={FIRST_EDGE + len(codes) * PERIOD - 7e-9:.6e}"]
    lines += [f"vgain{index} gain{index}_in 0 dc 0" for index in range(GAIN_BITS)]
    # ngspice takes a one-element vector for a scalar that can't be indexed, so the list has a spare
    lines += [f".csparam gain_count={len(gains)}", ".control", f"let gain_list = vector({len(gains) + 1})"]
    lines += [f"let gain_list[{index}] = {gain}" for index, gain in enumerate(gains + gains[-1:])]
    lines += [".endc"]
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    for old in folder.glob("gain_*.txt"):
        old.unlink()
    ngspice.run_deck(GAIN_DECK, folder)
    result = {}
    for index, gain in enumerate(gains):
        starts, ends, _ = _read_edges(folder / f"gain_{index}.txt", vdd)
        if starts.size != len(codes):
            raise measure.MeasurementError(f"gain {gain}: {starts.size} div edges, expected {len(codes)}")
        delays = edge_delays(starts, ends, PERIOD)
        result[gain] = delays[2] - delays[1]
    return result


def _dac_shape(gain):
    """Full scale of the ratio DAC by unit count, up to a constant."""
    gain = np.asarray(gain, dtype=float)
    return np.log((DAC_FIXED_UNITS + gain) / (DAC_FIXED_UNITS + GAIN_CODES - 1 - gain))


def _model_guess(scales, target):
    """Code whose modelled full scale is nearest target, and the side of it where target lies.

    The model is the nominal curve, itself interpolated over the unit-count shape, corrected by the
    measured codes.
    """
    codes = np.arange(GAIN_CODES)
    shape = _dac_shape(codes)
    nominal = sorted(NOMINAL_FULLSCALE)
    model = shape + np.interp(codes, nominal, np.log([NOMINAL_FULLSCALE[gain] for gain in nominal]) - shape[nominal])
    if scales:
        measured = np.array(sorted(scales))
        residue = np.log([scales[gain] for gain in measured]) - model[measured]
        correction = np.interp(codes, measured, residue)

        # beyond the measured codes the correction follows the slope between the outermost code and
        # one at least EXTRAPOLATION_SPAN away, as two adjacent codes differ mostly by their mismatch
        for outer, inner, beyond in ((-1, measured <= measured[-1] - EXTRAPOLATION_SPAN, codes > measured[-1]),
                                     (0, measured >= measured[0] + EXTRAPOLATION_SPAN, codes < measured[0])):
            if np.any(inner):
                other = np.flatnonzero(inner)[outer]
                slope = (residue[outer] - residue[other]) / (measured[outer] - measured[other])
                correction[beyond] = residue[outer] + slope * (codes[beyond] - measured[outer])
        model = model + correction
    guess = int(np.argmin(np.abs(model - np.log(target))))
    return guess, 1 if model[guess] < np.log(target) else -1


def _check_rising(scales):
    measured = sorted(scales)
    for index, low in enumerate(measured):
        for high in measured[index + 1:]:
            if high - low >= MONOTONIC_SPAN and scales[high] <= scales[low]:
                raise measure.MeasurementError(f"full scale falls from gain {low} to gain {high}")


def _bracket(scales, target):
    """Adjacent measured codes whose full scales lie on both sides of target, or None."""
    for gain in sorted(scales):
        if gain + 1 in scales:
            low, high = sorted((scales[gain], scales[gain + 1]))
            if low <= target <= high:
                return gain, gain + 1
    return None


def gain_preset(folder, header, netlist, tvco_s, vdd=None, known=None, anchors=None):
    """Gain code whose full scale is closest to 255/256 of tvco_s.

    known holds full scales already measured at this corner, keyed by gain code. anchors are
    measured first (the coarse grid unless given). The search then measures the code that the
    nominal curve, corrected by the codes measured so far, predicts and its neighbour towards the
    target, until two adjacent codes bracket the target, and returns the closer of the two.
    """
    if vdd is None:
        vdd = ngspice.corner_vdd()
    target = FULL_CODE / 2**CODE_BITS * tvco_s
    folder = Path(folder)
    scales = dict(known or {})
    anchors = COARSE_GAINS if anchors is None else anchors
    missing = [check_gain(gain) for gain in anchors if gain not in scales]
    if missing:
        scales.update(fullscales(folder / "grid", header, netlist, missing, vdd))

    for attempt in range(SEARCH_ROUNDS):
        _check_rising(scales)
        pair = _bracket(scales, target)
        if pair:
            best = min(pair, key=lambda gain: abs(scales[gain] - target))
            return {"gain": best, "fullscale_s": scales[best], "lsb_s": scales[best] / FULL_CODE,
                    "scales": scales}
        guess, side = _model_guess(scales, target)
        top = GAIN_CODES - 1
        if guess == 0 and scales.get(0, 0.0) > target:
            raise measure.MeasurementError(f"target {target * 1e12:.0f} ps below the full scale at gain 0")
        if guess == top and scales.get(top, np.inf) < target:
            raise measure.MeasurementError(f"target {target * 1e12:.0f} ps above the full scale at gain {top}")
        trial = sorted({min(max(gain, 0), top) for gain in (guess, guess + side)} - set(scales))
        if not trial:
            # the shape points at codes already measured: widen towards the target
            nearest = min(scales, key=lambda gain: abs(scales[gain] - target))
            step = 1 if scales[nearest] < target else -1
            trial = [gain for gain in (nearest + step, nearest + 2 * step) if 0 <= gain <= top and gain not in scales]
            if not trial:
                raise measure.MeasurementError("gain search made no progress")
        scales.update(fullscales(folder / f"local{attempt}", header, netlist, trial, vdd))
    raise measure.MeasurementError("gain search did not bracket the target")


def _bit_matrix(codes):
    codes = np.asarray(codes)
    return ((codes[:, None] >> np.arange(CODE_BITS)) & 1).astype(float)


def _measured(delays):
    missing = [code for code in INL_CODES if code not in delays]
    if missing:
        raise measure.MeasurementError(f"no delay for codes {missing}")
    codes = sorted(delays)
    if any(int(code) != code or not 0 <= code <= FULL_CODE for code in codes):
        raise measure.MeasurementError("a code outside 0..255")
    values = np.array([delays[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a measured delay is not finite")
    return np.array(codes), values


def bit_weights(delays):
    """Delay of code 0 and the weight of every code bit, fitted by least squares to every measured code.

    delays maps a code to its delay and must hold every code of INL_CODES.
    """
    codes, values = _measured(delays)
    design = np.hstack([np.ones((codes.size, 1)), _bit_matrix(codes)])
    fit, *_ = np.linalg.lstsq(design, values, rcond=None)
    return fit[0], fit[1:]


def weighted_table(weights):
    """Delay of every code over code 0, as the sum of its bits' weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (CODE_BITS,):
        raise measure.MeasurementError(f"need {CODE_BITS} bit weights")
    return _bit_matrix(np.arange(FULL_CODE + 1)) @ weights


def check_errors(delays):
    """Each measured code's delay less its prediction from the fit to every other code (s)."""
    codes, values = _measured(delays)
    design = np.hstack([np.ones((codes.size, 1)), _bit_matrix(codes)])
    fit, *_ = np.linalg.lstsq(design, values, rcond=None)
    leverage = np.einsum("ij,jk,ik->i", design, np.linalg.pinv(design.T @ design), design)
    if np.any(leverage > 1 - 1e-9):
        raise measure.MeasurementError("a code is the only one that sets its weight, so nothing checks it")
    return dict(zip(codes.tolist(), (values - design @ fit) / (1 - leverage)))


class AdditivityError(measure.MeasurementError):
    """A measured code disagrees with the weights fitted to the others; result holds what was measured."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def weighted_inl(delays, tolerance_lsb=CHECK_TOLERANCE_LSB):
    """Endpoint INL over all 256 codes, from the measured codes and bit weights for the rest.

    The table holds the measured delay at each measured code and the fitted base plus the weighted
    sum at every other code. Every measured code is also predicted from the weights fitted to the
    other codes, and AdditivityError is raised when one lies further than tolerance_lsb from its
    prediction. Returns the base delay, weights, table over the base, INL and LSB, and the checks in LSB.
    """
    base, weights = bit_weights(delays)
    table = weighted_table(weights)
    for code, delay in delays.items():
        table[code] = delay - base
    inl, lsb = measure.inl_lsb(table)
    checks = {code: error / lsb for code, error in check_errors(delays).items()}
    result = {"base_s": float(delays[0]), "weights_s": weights, "table_s": table, "inl_lsb": inl, "lsb_s": float(lsb),
              "checks_lsb": checks}
    off = {code: error for code, error in checks.items() if abs(error) > tolerance_lsb}
    if off:
        listed = ", ".join(f"code {code} {error:+.3f}" for code, error in off.items())
        raise AdditivityError(f"codes off the weights of the others by more than {tolerance_lsb} LSB: {listed}", result)
    return result


def inl_run(folder, header, netlist, gain, vdd):
    """Delays of the weight and check codes at one gain code, in one transient; returns ({code: delay}, power)."""
    delays, power, _ = sweep(folder, header, netlist, gain, INL_SEQUENCE, vdd, deck=INL_DECK)
    return dict(zip(INL_SEQUENCE[1:], delays[1:])), power


def inl_measurement(folder, header, netlist, vdd, tvco_s=TVCO_799, curve_gains=()):
    """Gain search for tvco_s, then the weighted INL at the code found.

    Returns the figures of both; raises AdditivityError (carrying them) when a check code fails.
    curve_gains are measured first and kept in the gain curve.
    """
    folder = Path(folder)
    scales = {}
    if curve_gains:
        scales.update(fullscales(folder / "curve", header, netlist, curve_gains, vdd))
    preset = gain_preset(folder / "preset", header, netlist, tvco_s, vdd, known=scales, anchors=[])
    delays, power = inl_run(folder / "inl", header, netlist, preset["gain"], vdd)
    found = {"preset": preset, "delays": delays, "power_w": power}
    try:
        found.update(weighted_inl(delays))
    except AdditivityError as error:
        found.update(error.result)
        raise AdditivityError(str(error), found) from None
    return found


def characterise(folder, header, netlist, vdd, tvco_s=TVCO_799, curve_gains=COARSE_GAINS):
    """DTC parameters at the corner that header gives: preset gain for tvco_s, LSB, INL, base delay, gain curve.

    A check code off its bit weights does not stop the model. The table is then off by about that much
    at the codes that were not measured, and check_lsb carries the largest such error.
    """
    try:
        found = inl_measurement(folder, header, netlist, vdd, tvco_s, curve_gains)
    except AdditivityError as error:
        found = error.result
    scales = found["preset"]["scales"]
    codes = sorted(scales)
    return {
        "gain_codes": codes,
        "fullscale_s": [float(scales[gain]) for gain in codes],
        "preset_gain": int(found["preset"]["gain"]),
        "lsb_s": found["lsb_s"],
        "inl_lsb": [float(value) for value in found["inl_lsb"]],
        "base_delay_s": found["base_s"],
        "check_lsb": float(max(abs(value) for value in found["checks_lsb"].values())),
    }


def carry_gains(carries=GAIN_CARRIES):
    """Gain codes on both sides of every carry and one code above it."""
    return sorted({gain for carry in carries for gain in range(carry - 1, carry + 2)})


def one_code_steps(scales):
    """Full scale of each code over that of the code below, less one, for every measured pair."""
    steps = {}
    for gain in sorted(scales):
        if gain - 1 in scales:
            low, high = float(scales[gain - 1]), float(scales[gain])
            if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
                raise measure.MeasurementError(f"full scale at gain {gain - 1} or {gain} not positive and finite")
            steps[gain] = high / low - 1
    if not steps:
        raise measure.MeasurementError("no two adjacent gain codes measured")
    return steps
