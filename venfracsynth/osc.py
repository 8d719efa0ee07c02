"""Oscillator runs shared by the oscillator bench and the closed-loop bench."""

import os
import re
from pathlib import Path

import numpy as np

from venfracsynth import measure
from venfracsynth.ngspice import ROOT, SimulationError, read_wrdata, run_deck, write_setup

DECK = ROOT / "benches" / "osc.sp"
LEVELS = ["spice/ring.spice"]
BANDS = 16
SETTLE_S = 4e-9
CYCLES = 8
STEPS_PER_CYCLE = 50
TOLERANCE = 1e-3
SPREAD = 0.01
KVCO_STEP_V = 0.1
BAND_STEP = 1.09
PLAN_MARGIN = 1.15
# trap's crossing scatter at a 41.7 ps step reached 1 % of a band-0 period at ff, so no band runs coarser
MAX_STEP_S = 25e-12


def cell_library():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT unset")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def header_vdd(header):
    """Supply of the corner, from the header's .param vdd."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"no .param vdd in {header}")
    return float(match.group(1))


def window(vdd):
    """Bottom, middle and top of the control window."""
    return 0.5, vdd / 2, vdd - 0.5


def band_code(band):
    """Tie cells holding the band code: one conb_1 a bit, HI or LO on the band pin."""
    if not 0 <= band < BANDS:
        raise SimulationError(f"band {band} out of range")
    lines = [".subckt band_code band0 band1 band2 band3 vdd vss"]
    for bit in range(4):
        high, low = (f"band{bit}", f"spare{bit}") if band >> bit & 1 else (f"spare{bit}", f"band{bit}")
        lines.append(f"xtie{bit} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1")
    lines.append(".ends band_code")
    return lines


def run_plan(band, settle=SETTLE_S):
    """Time step and segment length of a run, from the fastest and slowest frequency the band reaches at any corner."""
    # envelope of the sweeps at tt, ss, ff and the four crossings with about 10 % margin; refit it when the ring changes
    fastest = 460e6 * 1.085**band
    slowest = 160e6 * 1.10**band
    return min(1 / (STEPS_PER_CYCLE * fastest), MAX_STEP_S), settle + (CYCLES + 1) / slowest


def plan_between(low_hz, high_hz, settle=SETTLE_S):
    """Time step and segment of a run whose frequencies are expected between low_hz and high_hz."""
    if not 0 < low_hz <= high_hz:
        raise SimulationError("expected frequencies must be positive and in order")
    return 1 / (STEPS_PER_CYCLE * high_hz * PLAN_MARGIN), settle + (CYCLES + 1) * PLAN_MARGIN / low_hz


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from vdd between start and stop, given the current drawn."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 2:
        raise measure.MeasurementError("time and current must be equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasurementError("waveform holds nan or inf")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError("interval outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return vdd * charge / (stop - start)


def check_steady(rises, spread=SPREAD):
    """Raises when the periods between rising edges differ by more than spread, as they do while the ring starts."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 3 or not np.all(np.isfinite(rises)):
        raise measure.MeasurementError("need three finite edge times or more")
    periods = np.diff(rises)
    if np.any(periods <= 0):
        raise measure.MeasurementError("edge times are not increasing")
    if periods.max() / periods.min() - 1 > spread:
        raise measure.MeasurementError(f"periods spread by {100 * (periods.max() / periods.min() - 1):.2f} %")


def overlap_pct(upper_of_lower, lower_of_upper):
    """Overlap of two adjacent bands, as a share of the upper band's lowest frequency."""
    if not (np.isfinite(upper_of_lower) and np.isfinite(lower_of_upper)) or lower_of_upper <= 0:
        raise measure.MeasurementError("band edges must be finite and positive")
    return 100.0 * (upper_of_lower - lower_of_upper) / lower_of_upper


def simulate(folder, header, netlist, band, levels, settle=SETTLE_S, plan=None):
    """One transient of ring, combiner and loads, with vctrl stepped through up to three levels.

    Returns frequency, duty cycle and power at clk_out, and the duty cycle of ph, for every level.
    plan is a (time step, segment) pair that replaces the band's own.
    """
    levels = [float(level) for level in levels]
    if not 1 <= len(levels) <= 3:
        raise SimulationError("a run takes one to three vctrl levels")
    vdd = header_vdd(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step, segment = plan or run_plan(band, settle)
    padded = levels + [levels[-1]] * (3 - len(levels))
    params = {f"vctrl{index}": f"{level:.6f}" for index, level in enumerate(padded)}
    params["segment"] = f"{segment:.4g}"
    extra = [f'.include "{cell_library()}"', f".csparam run_step={step:.4g}",
             f".csparam run_stop={segment * len(levels):.4g}"]
    extra += band_code(band)
    write_setup(folder, header, netlist, levels=LEVELS, params=params, extra=extra)
    (folder / "osc.dat").unlink(missing_ok=True)
    run_deck(DECK, folder)
    data = read_wrdata(folder / "osc.dat")
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    if abs(supply - vdd) > 1e-3:
        raise SimulationError(f"simulated supply {supply} V is not the header's {vdd} V")
    clock = data["v(clk_out)"]
    results = []
    for index, level in enumerate(levels):
        start, stop = index * segment + settle, (index + 1) * segment
        keep = time <= stop
        rises = measure.crossings(time[keep], clock[keep], vdd / 2, "rise")
        rises = rises[rises >= start]
        if rises.size < CYCLES // 2:
            raise measure.MeasurementError(f"band {band} at {level} V: clk_out has {rises.size} edges")
        try:
            check_steady(rises)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"band {band} at {level} V: clk_out not steady, {error}") from None
        results.append({
            "band": band,
            "vctrl": level,
            "freq_hz": measure.frequency(time[keep], clock[keep], vdd / 2, start=start),
            "duty_pct": measure.duty_cycle(time[keep], clock[keep], vdd / 2, start=start),
            "ring_duty_pct": measure.duty_cycle(time[keep], data["v(ph)"][keep], vdd / 2, start=start),
            "power_w": mean_power(time, data["i(vsense)"], vdd, rises[0], rises[-1]),
        })
    return results


def curve_crossing(points, target_hz):
    """vctrl where the parabola through three (vctrl, frequency) points of a rising curve meets target_hz."""
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) != 3 or not np.all(np.isfinite(points)):
        raise measure.MeasurementError("need three finite points")
    (v0, f0), _, (v2, f2) = points
    if not (v0 < points[1][0] < v2 and f0 < points[1][1] < f2):
        raise measure.MeasurementError("the points must rise with vctrl")
    if not f0 <= target_hz <= f2:
        raise measure.MeasurementError("target outside the points")
    coefficients = np.polyfit(*zip(*points), 2)
    coefficients[-1] -= target_hz
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and v0 - 1e-9 <= root.real <= v2 + 1e-9]
    if len(roots) != 1:
        raise measure.MeasurementError("the parabola is not monotonic between the points")
    return float(np.clip(roots[0], v0, v2))


def _place(low, high, target_hz):
    return (target_hz - low) / (high - low)


def preset(folder, header, netlist, target_hz):
    """Band and vctrl that put the ring at target_hz, with the oscillator gain there."""
    vdd = header_vdd(header)
    bottom, middle, top = window(vdd)
    folder = Path(folder)

    def edges(band, plan=None):
        levels = (bottom, middle, top)
        return [result["freq_hz"] for result in simulate(folder, header, netlist, band, levels, plan=plan)]

    # later runs are planned from what earlier ones measured, not from the envelope of every corner
    def planned(band):
        near = min(tried, key=lambda other: abs(other - band))
        scale = BAND_STEP ** (band - near)
        return plan_between(tried[near][0] * scale, tried[near][2] * scale)

    # guess the band from the middle one, then walk to the band that centres the target
    tried = {}
    band = BANDS // 2
    tried[band] = edges(band)
    band = int(np.clip(round(band + np.log(target_hz / tried[band][1]) / np.log(BAND_STEP)), 0, BANDS - 1))
    for _ in range(4):
        if band not in tried:
            tried[band] = edges(band, planned(band))
        place = _place(tried[band][0], tried[band][2], target_hz)
        if 0.2 <= place <= 0.8:
            break
        neighbour = band + 1 if place > 0.5 else band - 1
        if not 0 <= neighbour < BANDS or neighbour in tried:
            break
        band = neighbour
    band = min(tried, key=lambda band: abs(_place(tried[band][0], tried[band][2], target_hz) - 0.5))
    f_low, f_middle, f_high = tried[band]
    if not f_low <= target_hz <= f_high:
        raise SimulationError(f"{target_hz / 1e6:.1f} MHz lies outside every band at this corner")

    # vctrl from the band's curve, checked by a run that also gives the gain
    points = list(zip((bottom, middle, top), (f_low, f_middle, f_high)))
    vctrl = curve_crossing(points, target_hz)
    for _ in range(6):
        below, centre, above = simulate(folder, header, netlist, band,
                                        (vctrl - KVCO_STEP_V, vctrl, vctrl + KVCO_STEP_V),
                                        plan=plan_between(0.95 * target_hz, 1.05 * target_hz))
        points += [(vctrl - KVCO_STEP_V, below["freq_hz"]), (vctrl, centre["freq_hz"]),
                   (vctrl + KVCO_STEP_V, above["freq_hz"])]
        if abs(centre["freq_hz"] / target_hz - 1) < TOLERANCE:
            return {
                "band": band,
                "vctrl": vctrl,
                "kvco_hz_per_v": (above["freq_hz"] - below["freq_hz"]) / (2 * KVCO_STEP_V),
                "freq_hz": centre["freq_hz"],
            }
        nearest = sorted(points, key=lambda point: abs(point[1] - target_hz))[:2]
        (v0, f0), (v1, f1) = sorted(nearest)
        vctrl = float(np.clip(v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0), bottom, top))
    raise SimulationError(f"vctrl search did not reach {target_hz / 1e6:.3f} MHz within 0.1 %")
