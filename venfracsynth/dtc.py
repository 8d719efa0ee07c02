"""DTC characterisation shared by its bench and the loop bench."""

import os
from pathlib import Path

import numpy as np

from venfracsynth import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "benches" / "dtc.sp"
GAIN_DECK = ROOT / "benches" / "dtc_gain.sp"

PERIOD = 20e-9
FIRST_EDGE = 1e-9
CODE_CHANGE = 9e-9
DATA_EDGE = 100e-12
CODE_BITS = 8
GAIN_BITS = 9
FULL_CODE = 2**CODE_BITS - 1
GAIN_CODES = 2**GAIN_BITS
DAC_FIXED_UNITS = 230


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


def _setup(folder, header, netlist, extra=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_setup(folder, header, netlist, params={"period": PERIOD, "first_edge": FIRST_EDGE},
                        extra=[f'.include "{standard_cells()}"', *extra])
    return folder


def sweep(folder, header, netlist, gain, codes, vdd):
    """One transient at one gain code, one code per period; returns delays, power and waveforms."""
    gain = check_gain(gain)
    folder = _setup(folder, header, netlist)
    stop = FIRST_EDGE + len(codes) * PERIOD
    lines = code_sources(codes) + gain_sources(gain)
    lines += [f".csparam tstop={stop:.6e}", f".csparam tpower={FIRST_EDGE + PERIOD:.6e}"]
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    text = ngspice.run_deck(SWEEP_DECK, folder)
    figures = ngspice.figures(text)
    if "idd_avg" not in figures:
        raise ngspice.SimulationError("supply current not measured")
    starts, ends, wave = _read_edges(folder / "dtc_sweep.txt", vdd)
    if starts.size != len(codes):
        raise measure.MeasurementError(f"{starts.size} div edges for {len(codes)} codes")
    return edge_delays(starts, ends, PERIOD), figures["idd_avg"] * vdd, wave


def fullscales(folder, header, netlist, gains, vdd):
    """Full scale (code 255 delay minus code 0 delay) at each gain code, each from its own operating point."""
    gains = [check_gain(gain) for gain in gains]
    folder = _setup(folder, header, netlist)
    lines = code_sources([0, FULL_CODE])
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
        if starts.size != 2:
            raise measure.MeasurementError(f"gain {gain}: {starts.size} div edges, expected 2")
        delays = edge_delays(starts, ends, PERIOD)
        result[gain] = delays[1] - delays[0]
    return result


def _dac_shape(gain):
    """Full scale of the ratio DAC by unit count, up to a constant."""
    gain = np.asarray(gain, dtype=float)
    return np.log((DAC_FIXED_UNITS + gain) / (DAC_FIXED_UNITS + GAIN_CODES - 1 - gain))


def gain_preset(folder, header, netlist, tvco_s, vdd=None, known=None):
    """Gain code whose full scale is closest to 255/256 of tvco_s.

    known holds full scales already measured at this corner, keyed by gain code.
    """
    if vdd is None:
        vdd = ngspice.corner_vdd()
    target = FULL_CODE / 2**CODE_BITS * tvco_s
    folder = Path(folder)
    scales = dict(known or {})
    grid = [0, 128, 256, 384, GAIN_CODES - 1]
    missing = [gain for gain in grid if gain not in scales]
    if missing:
        scales.update(fullscales(folder / "grid", header, netlist, missing, vdd))
    values = np.array([scales[gain] for gain in sorted(scales)])
    if np.any(np.diff(values) <= 0):
        raise measure.MeasurementError("full scale does not rise with the gain code")
    if not values[0] <= target <= values[-1]:
        raise measure.MeasurementError(
            f"target {target * 1e12:.0f} ps outside {values[0] * 1e12:.0f}..{values[-1] * 1e12:.0f} ps")

    # the unit-count shape leaves a slowly varying residue, interpolated between the codes measured so far
    codes = np.arange(GAIN_CODES)
    for attempt in range(6):
        measured = sorted(scales)
        residue = np.log([scales[gain] for gain in measured]) - _dac_shape(measured)
        model = _dac_shape(codes) + np.interp(codes, measured, residue)
        guess = int(np.argmin(np.abs(model - np.log(target))))
        below = [gain for gain in measured if scales[gain] <= target]
        above = [gain for gain in measured if scales[gain] >= target]
        if below and above and min(above) - max(below) <= 1:
            break
        trial = sorted({min(max(guess + offset, 0), GAIN_CODES - 1) for offset in (-1, 0, 1)} - set(scales))
        if not trial:
            raise measure.MeasurementError("gain search made no progress")
        scales.update(fullscales(folder / f"local{attempt}", header, netlist, trial, vdd))
    else:
        raise measure.MeasurementError("gain search did not bracket the target")
    best = min((max(below), min(above)), key=lambda gain: abs(scales[gain] - target))
    return {"gain": best, "fullscale_s": scales[best], "lsb_s": scales[best] / FULL_CODE}
