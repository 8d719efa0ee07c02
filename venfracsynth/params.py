"""Block parameters of one corner for the loop model, measured by the benches' own runs."""

import json
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from venfracsynth import charge, dtc, osc, pfd
from venfracsynth.measure import MeasurementError, crossings
from venfracsynth.ngspice import ROOT, SimulationError, figures, read_wrdata, run_deck, write_setup

FREF_HZ = 50e6
PERIOD = 1 / FREF_HZ
ICP_CODE = 2
START = 1e-9
SETTLE_CYCLES = 5
CHARGE_OFFSETS = (-800e-12, -400e-12, -100e-12, -40e-12, 0.0, 40e-12, 100e-12, 400e-12, 800e-12)
CHARGE_CYCLES = 2

# Icp is the slope within this offset of zero, where the locked loop works. The wider points give
# the charge curve that a step or an acquisition sees.
SMALL_SIGNAL_S = 40e-12
RAMP = 100e-12

# sense sweep from both sides inwards, so that sign toggles and its delay can be read
SENSE_OFFSETS = [sign * step * 1e-12 for step in range(14, 0, -2) for sign in (-1, 1)] + [0.0]
SIGN_READ_BEFORE_EDGE = 2e-9

# levels from each rail at which the pump's currents and the ring are read beyond the control window
RAIL_LEVELS_V = (0.1, 0.2, 0.3, 0.4, 0.5)
RAIL_OFFSET_S = 800e-12
RAIL_SETTLE = 2
RAIL_RETURN_SETTLE = 6
RAIL_CYCLES = 2
RAIL_AGREEMENT = 0.1
RING_OUTSIDE_V = (0.1, 0.3)
RING_OUTSIDE_SETTLE_S = 20e-9

FILTER_BAND_HZ = (1e4, 5e8)
STAGE_WORKERS = 2
PRESET_STEP_V = 0.1

# The sense trim step is not measured here, because a step needs the trim code moved across a carry,
# which the pfd bench does over four search runs. These are its largest measured steps at each corner
# (Phase-frequency detector, sense flip-flop and reference buffer, Results).
TRIM_STEP_S = {"tt": 1.10e-12, "ss": 1.50e-12, "ff": 0.84e-12}
TRIM_STEP_SOURCE = "pfd bench (benches/pfd.py) by signoff sim at tt, ss and ff, largest trim step"


class ParameterError(ValueError):
    pass


def band_table(folder, header, netlist, vdd):
    """Frequency at the bottom, middle and top of the control window for every band, as the osc bench runs them."""
    levels = osc.window(vdd)
    table = []
    for band in range(osc.BANDS):
        results = osc.simulate(Path(folder), header, netlist, band, levels)
        table.append({"vctrl": [float(level) for level in levels],
                      "freq_hz": [float(result["freq_hz"]) for result in results]})
    return table


def pump_plan():
    """Offset of every cycle of the pump run, with the cycles that give charge and sense decisions.

    Each offset of the charge curve takes CHARGE_CYCLES cycles after SETTLE_CYCLES at the first.
    """
    offsets = [CHARGE_OFFSETS[0]] * SETTLE_CYCLES
    for offset in CHARGE_OFFSETS:
        offsets += [offset] * CHARGE_CYCLES
    sense_first = len(offsets)
    offsets += SENSE_OFFSETS
    return offsets, list(range(SETTLE_CYCLES, len(offsets))), list(range(sense_first, len(offsets)))


def edge(cycle):
    return START + cycle * PERIOD


def active_edge(cycle):
    """Rising edge of ref and fb at the pfd: the sources fall half a period after their cycle starts."""
    return edge(cycle) + PERIOD / 2


def pump_stimulus(folder, vdd, offsets):
    fb = charge.pulse_train([edge(cycle) + offset for cycle, offset in enumerate(offsets)], PERIOD / 2, RAMP, vdd)
    lines = [f"vfb fbsrc 0 {charge.pwl(fb)}", f"vctrl vctrl 0 dc {vdd / 2:.6g}"]
    (Path(folder) / "stimulus.spice").write_text("\n".join(lines) + "\n")


def sign_delays(time, ref, sign, vdd, cycles):
    """ref pin to the first change of sign in each of the given cycles where it changes."""
    rises = crossings(time, ref, vdd / 2, "rise")
    changes = np.sort(np.concatenate([crossings(time, sign, vdd / 2, "rise"),
                                      crossings(time, sign, vdd / 2, "fall")]))
    delays = []
    for cycle in cycles:
        low, high = edge(cycle), edge(cycle + 1)
        clock = rises[(rises > low) & (rises < high)]
        if clock.size != 1:
            raise MeasurementError(f"cycle {cycle} has {clock.size} ref edges")
        # near the decision point sign can flip back within the cycle, so the first change counts
        after = changes[(changes > clock[0]) & (changes < high)]
        if after.size:
            delays.append(after[0] - clock[0])
    return np.asarray(delays)


def decisions(time, sign, vdd, cycles):
    """sign (1 = fb early) read late in each cycle."""
    read = [edge(cycle + 1) - SIGN_READ_BEFORE_EDGE for cycle in cycles]
    levels = np.interp(read, time, sign)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError("sign is between the rails when it is read")
    return [int(level > vdd / 2) for level in levels]


def pump_and_sense(folder, header, netlist, vdd):
    """Icp at code 2, the zero-charge offset, the minimum pulse and the sense decision point, from one run."""
    return pump_figures(pump_run(folder, header, netlist, vdd), vdd)


def pump_run(folder, header, netlist, vdd):
    """Waveforms of the pump and sense run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets, _, _ = pump_plan()
    pump_stimulus(folder, vdd, offsets)
    extra = [f'.include "{dtc.standard_cells()}"', f".csparam run_stop={edge(len(offsets)) + 0.5e-9:.6g}"]
    write_setup(folder, header, netlist, params={"period": PERIOD, "start": START}, extra=extra)
    (folder / "pump_icp.txt").unlink(missing_ok=True)
    run_deck(ROOT / "benches" / "pump_icp.sp", folder)
    return read_wrdata(folder / "pump_icp.txt")


def pump_slope(wave):
    """Net charge of every charge cycle, their offsets, and the zero and slope of the line within 40 ps."""
    offsets, charged, _ = pump_plan()
    if "i(vctrl)" not in wave:
        raise SimulationError("pump run wrote no i(vctrl)")
    charges = np.array([charge.net_charge(wave["time"], wave["i(vctrl)"], edge(cycle), edge(cycle + 1))
                        for cycle in charged])
    applied = np.array([offsets[cycle] for cycle in charged])
    small = np.abs(applied) <= SMALL_SIGNAL_S + 1e-15
    zero, slope = charge.zero_offset(applied[small], charges[small])
    return charges, applied, zero, slope


def pump_figures(wave, vdd):
    """Figures of the pump run from its waveforms (i(vctrl) is the charge into vctrl)."""
    offsets, charged, sensed = pump_plan()
    for name in ("i(vctrl)", "v(ref)", "v(dn)", "v(sign)"):
        if name not in wave:
            raise SimulationError(f"pump run wrote no {name}")
    time = wave["time"]

    charges, applied, zero, slope = pump_slope(wave)
    # the curve takes the fitted line near zero, so that its zero and slope there are those of Icp
    curve = [float(slope * (offset - zero)) if abs(offset) <= SMALL_SIGNAL_S + 1e-15
             else float(np.mean(charges[applied == offset])) for offset in CHARGE_OFFSETS]
    if np.any(np.diff(curve) <= 0):
        raise MeasurementError("the pump's charge does not rise with the offset")

    zero_cycle = offsets.index(0.0, SETTLE_CYCLES)
    pulse = pfd.pulse(time, wave["v(dn)"], vdd / 2, edge(zero_cycle), edge(zero_cycle + 1))
    if pulse is None:
        raise MeasurementError("no dn pulse at zero offset")

    decided = decisions(time, wave["v(sign)"], vdd, sensed)
    early, late = pfd.decision_bracket([offsets[cycle] for cycle in sensed], decided)
    if early is None or late is None:
        raise MeasurementError("the sense sweep does not bracket the decision point")
    delays = sign_delays(time, wave["v(ref)"], wave["v(sign)"], vdd, sensed)
    if delays.size < 3:
        raise MeasurementError(f"sign toggled in {delays.size} sense cycles, too few for its delay")
    return {
        "icp_a": float(slope),
        "pump_offset_s": float(zero),
        "charge_curve": {"offset_s": list(CHARGE_OFFSETS), "charge_c": curve},
        "pfd_reset_s": float(pulse[1] - pulse[0]),
        "decision_s": 0.5 * (early + late),
        "decision_resolution_s": float(late - early),
        "clk_to_sign_s": float(np.median(delays)),
    }


def rail_plan(vdd):
    """vctrl levels of the rail run, and the vctrl and fb offset of each cycle.

    The levels go out from the middle towards each rail in turn, because the pump recovers slowly
    from a large step near the bottom rail. Each level takes RAIL_SETTLE cycles at zero offset after
    vctrl steps (RAIL_RETURN_SETTLE after the step from the bottom rail to the top side), then RAIL_CYCLES at zero offset, RAIL_CYCLES with fb late by RAIL_OFFSET_S and
    RAIL_CYCLES with fb early by it. Returns the levels in run order, the offsets, the vctrl of each
    cycle and, for each level, its cycles at zero, late and early.
    """
    outwards = sorted(RAIL_LEVELS_V, reverse=True)
    levels = [vdd / 2] + outwards + [vdd - level for level in outwards]
    offsets = [0.0] * SETTLE_CYCLES
    volts = [vdd / 2] * SETTLE_CYCLES
    groups = []
    for index, level in enumerate(levels):
        settle = RAIL_RETURN_SETTLE if index == len(outwards) + 1 else RAIL_SETTLE
        offsets += [0.0] * settle
        volts += [level] * settle
        cycles = []
        for offset in (0.0, RAIL_OFFSET_S, -RAIL_OFFSET_S):
            cycles.append(list(range(len(offsets), len(offsets) + RAIL_CYCLES)))
            offsets += [offset] * RAIL_CYCLES
            volts += [level] * RAIL_CYCLES
        groups.append(cycles)
    return levels, offsets, volts, groups


def pump_rails(folder, header, netlist, vdd):
    """The pump's currents at code 2 from the middle of the window to RAIL_LEVELS_V[0] from each rail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels, offsets, volts, _ = rail_plan(vdd)
    fb = charge.pulse_train([edge(cycle) + offset for cycle, offset in enumerate(offsets)], PERIOD / 2, RAMP, vdd)
    changes = [cycle for cycle in range(1, len(volts)) if volts[cycle] != volts[cycle - 1]]
    vctrl = charge.steps([volts[0]] + [volts[cycle] for cycle in changes], [edge(cycle) for cycle in changes], 1e-9)
    (folder / "stimulus.spice").write_text(f"vfb fbsrc 0 {charge.pwl(fb)}\nvctrl vctrl 0 {charge.pwl(vctrl)}\n")
    extra = [f'.include "{dtc.standard_cells()}"', f".csparam run_stop={edge(len(offsets)) + 0.5e-9:.6g}"]
    write_setup(folder, header, netlist, params={"period": PERIOD, "start": START}, extra=extra)
    (folder / "pump_icp.txt").unlink(missing_ok=True)
    run_deck(ROOT / "benches" / "pump_icp.sp", folder)
    return rail_figures(read_wrdata(folder / "pump_icp.txt"), vdd)


def rail_currents(zero_charge, late_charge, early_charge, offset):
    """Source and sink currents, and the charge at zero offset, from the net charge of a cycle at zero
    offset, one with fb late by offset and one with fb early by it.

    fb late widens the source's pulse by offset and fb early the sink's, so each current is the
    change of charge over the offset. What the pump gives at zero offset stays as a charge a cycle.
    """
    values = np.array([zero_charge, late_charge, early_charge], dtype=float)
    if not np.all(np.isfinite(values)) or not (np.isfinite(offset) and offset > 0):
        raise MeasurementError("charges must be finite and the offset positive")
    return (late_charge - zero_charge) / offset, (zero_charge - early_charge) / offset, float(zero_charge)


def rail_figures(wave, vdd):
    """Source and sink currents and the zero-offset charge at every level of the rail run.

    i(vctrl) is the current into vctrl. Every level's cycles of one offset must agree within
    RAIL_AGREEMENT of the charge at the late offset in the middle of the window.
    """
    levels, _, _, groups = rail_plan(vdd)
    for name in ("time", "i(vctrl)"):
        if name not in wave:
            raise SimulationError(f"rail run wrote no {name}")
    time, current = wave["time"], wave["i(vctrl)"]

    def charges(cycles):
        return [charge.net_charge(time, current, edge(cycle), edge(cycle + 1)) for cycle in cycles]

    middle = levels.index(vdd / 2)
    scale = abs(np.mean(charges(groups[middle][1])))
    found = []
    for level, cycles in zip(levels, groups):
        measured = [charges(part) for part in cycles]
        for values in measured:
            if np.ptp(values) > RAIL_AGREEMENT * scale:
                raise MeasurementError(f"charge at {level:.2f} V moves by {np.ptp(values) * 1e15:.2f} fC "
                                       "between cycles")
        found.append((level, *rail_currents(*(np.mean(values) for values in measured), RAIL_OFFSET_S)))
    if not (found[middle][1] > 0 and found[middle][2] > 0):
        raise MeasurementError("the pump gives no current in the middle of the window")
    found.sort()
    return {"vctrl_v": [float(item[0]) for item in found], "source_a": [float(item[1]) for item in found],
            "sink_a": [float(item[2]) for item in found], "zero_charge_c": [float(item[3]) for item in found],
            "offset_s": RAIL_OFFSET_S}


def ring_outside(folder, header, netlist, vdd, bands):
    """Frequency of every band at RING_OUTSIDE_V from each rail, beyond the window's ends in bands.

    A run whose ring has not settled within the osc bench's settling time is run again with
    RING_OUTSIDE_SETTLE_S, because low in the supply the ring's bias settles slowly after a step.
    If that fails too, a third run takes the osc bench's largest step, osc.MAX_STEP_S.
    """
    def read(run, index, levels, low, high):
        for settle, capped in ((osc.SETTLE_S, False), (RING_OUTSIDE_SETTLE_S, False), (RING_OUTSIDE_SETTLE_S, True)):

            # plan_between has no cap on the step, and in the slowest bands trap's crossing scatter at
            # its step can fail the steadiness check on its own
            step, segment = osc.plan_between(low, high, settle)
            if capped:
                step = min(step, osc.MAX_STEP_S)
            try:
                return osc.simulate(Path(folder) / run, header, netlist, index, levels, settle=settle,
                                    plan=(step, segment))
            except MeasurementError as error:
                failure = error
        raise failure

    table = []
    for index, band in enumerate(bands):
        low, high = band["freq_hz"][0], band["freq_hz"][-1]
        below = read(f"band{index}_below", index, RING_OUTSIDE_V, 0.7 * low, low)
        above = read(f"band{index}_above", index, [vdd - level for level in reversed(RING_OUTSIDE_V)],
                     high, 1.2 * high)
        points = below + above
        table.append({"vctrl": [float(point["vctrl"]) for point in points],
                      "freq_hz": [float(point["freq_hz"]) for point in points]})
    return table


def limits(folder, header, netlist, vdd, bands):
    """The pump's currents near the rails and the ring beyond the window, with their CPU seconds."""
    folder = Path(folder)
    before = child_cpu_seconds()
    rails = pump_rails(folder / "rails", header, netlist, vdd)
    middle = child_cpu_seconds()
    outside = ring_outside(folder / "outside", header, netlist, vdd, bands)
    return {"pump_rails": rails, "ring_outside": outside,
            "limits_cpu_s": {"pump": round(middle - before, 1), "ring": round(child_cpu_seconds() - middle, 1)}}


def admittance(frequency, resistance, c1, c2):
    """vctrl to ground: C2 beside R in series with C1."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * resistance * c1)


def fit_filter(frequency, values):
    """R, C1 and C2 from the filter's admittance at vctrl, fitted by relative error over the band."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or values.shape != frequency.shape or frequency.size < 6:
        raise MeasurementError("need six or more admittance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))) or np.any(frequency <= 0):
        raise MeasurementError("admittance or frequency is not finite and positive")
    if np.any(values.imag <= 0):
        raise MeasurementError("the admittance is not capacitive")
    omega = 2 * np.pi * frequency

    # start from the total capacitance at the bottom, C2 at the top and R from the real part's peak
    total = values.imag[0] / omega[0]
    small = values.imag[-1] / omega[-1]
    peak = np.argmax(values.real / omega)
    guess = np.log([1 / (omega[peak] * max(total - small, 1e-15)), max(total - small, 1e-15), max(small, 1e-16)])

    def residual(logs):
        error = (admittance(frequency, *np.exp(logs)) - values) / np.abs(values)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    resistance, c1, c2 = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.02:
        raise MeasurementError(f"the filter does not fit R, C1 and C2 (worst error {100 * worst:.1f} %)")
    return float(resistance), float(c1), float(c2)


def loop_filter(folder, header, netlist, vdd):
    """R, C1, C2 of the filter cell, its preset voltage and the preset's resistance at mid-window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist)
    (folder / "filter_ac.txt").unlink(missing_ok=True)
    found = figures(run_deck(ROOT / "benches" / "filter.sp", folder))
    for name in ("vpreset", "ipreset_low", "ipreset_high"):
        if name not in found:
            raise SimulationError(f"filter run gave no {name}")
    path = folder / "filter_ac.txt"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if names != ["frequency", "yre", "yim"] or data.shape[1] != 3:
        raise SimulationError(f"garbled {path}")
    keep = (data[:, 0] >= FILTER_BAND_HZ[0]) & (data[:, 0] <= FILTER_BAND_HZ[1])
    resistance, c1, c2 = fit_filter(data[keep, 0], data[keep, 1] + 1j * data[keep, 2])
    spread = found["ipreset_low"] - found["ipreset_high"]
    if spread <= 0:
        raise MeasurementError("the preset does not pull vctrl towards its divider")
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2, "vpreset_v": found["vpreset"],
            "preset_ohm": 2 * PRESET_STEP_V / spread}


def converter(folder, header, netlist, vdd):
    """DTC gain curve, the gain code whose full scale is one 799 MHz period, its LSB, INL and base delay."""
    found = dtc.characterise(Path(folder), header, netlist, vdd, tvco_s=1 / (15 + 64225 / 65536) / FREF_HZ)
    found["inl_source"] = "venfracsynth.dtc.characterise: bit weights at the preset gain, checked by check codes"
    print(f"dtc_check_lsb = {found['check_lsb']:.3f}")
    return found


def loop_parameters(folder, header, netlist, vdd, presets):
    """Parameter set for the model's step run from the loop bench's own presets and two short runs.

    presets holds the band, vctrl, freq_hz and kvco_hz_per_v that osc.preset measured, and the gain
    and dtc_fullscale_s that dtc.gain_preset found. Only the preset band has a curve, a straight line
    through the preset point with the measured gain.
    """
    folder = Path(folder)
    corner = corner_name(header)
    pump = pump_and_sense(folder / "pump", header, netlist, vdd)
    filter_values = loop_filter(folder / "filter", header, netlist, vdd)
    delays, _, _ = dtc.sweep(folder / "base", header, netlist, presets["gain"], [0, 0], vdd)
    preset = {"gain": presets["gain"], "fullscale_s": presets["dtc_fullscale_s"],
              "lsb_s": presets["dtc_fullscale_s"] / dtc.FULL_CODE}
    vctrl, frequency, slope = presets["vctrl"], presets["freq_hz"], presets["kvco_hz_per_v"]
    points = [vctrl - osc.KVCO_STEP_V, vctrl, vctrl + osc.KVCO_STEP_V]
    band = {"vctrl": points, "freq_hz": [frequency + slope * (point - vctrl) for point in points]}
    return assemble(corner, vdd, pump, filter_values, converter_from_preset(preset, delays[-1]),
                    {presets["band"]: band})


def corner_name(header):
    name = os.environ.get("SIGNOFF_CORNER")
    if name:
        return name
    first = Path(header).read_text().splitlines()[:1]
    if first and first[0].startswith("*") and first[0][1:].strip() in TRIM_STEP_S:
        return first[0][1:].strip()
    raise ParameterError("corner unknown: SIGNOFF_CORNER unset and the header does not name it")


def measure(folder, header, netlist, vdd):
    """Every parameter of the loop model at the corner of header, as a JSON-ready dict."""
    folder = Path(folder)
    corner = corner_name(header)
    if corner not in TRIM_STEP_S:
        raise ParameterError(f"no trim step known for corner {corner}")
    header_vdd = osc.header_vdd(header)
    if abs(header_vdd - vdd) > 1e-6:
        raise ParameterError(f"vdd {vdd} V is not the header's {header_vdd} V")

    # the band table runs beside the other stages, one ngspice run each. stdout is flushed first,
    # because a forked worker flushes what it inherited when it exits.
    sys.stdout.flush()
    stages = {"bands": band_table, "pump": pump_and_sense, "dtc": converter, "filter": loop_filter}
    with ProcessPoolExecutor(max_workers=STAGE_WORKERS, mp_context=get_context("fork")) as pool:
        futures = {name: pool.submit(timed_stage, function, folder / name, header, netlist, vdd)
                   for name, function in stages.items()}
        done = {name: future.result() for name, future in futures.items()}
    values = {name: value for name, (value, _) in done.items()}
    result = assemble(corner, vdd, values["pump"], values["filter"], values["dtc"], values["bands"])
    result["cpu_s"] = {name: done[name][1] for name in ("pump", "filter", "dtc", "bands")}
    return result


def timed_stage(function, *arguments):
    """A stage's result and the CPU seconds of the simulations it ran."""
    before = child_cpu_seconds()
    value = function(*arguments)
    return value, round(child_cpu_seconds() - before, 1)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def assemble(corner, vdd, pump, filter_values, converter_values, bands):
    """Parameter set from the parts: pump_and_sense(), loop_filter(), a DTC dict and the band table.

    bands is a list of sixteen entries or a dict {band: entry}; a band left out is None, and the
    model refuses to run in it.
    """
    if isinstance(bands, dict):
        bands = [bands.get(band) for band in range(osc.BANDS)]
    result = {
        "corner": corner,
        "vdd": float(vdd),
        "fref_hz": FREF_HZ,
        "icp_code": ICP_CODE,
        "icp_a": pump["icp_a"],
        "pump_offset_s": pump["pump_offset_s"],
        "pump_charge": pump["charge_curve"],
        "pfd_reset_s": pump["pfd_reset_s"],
    }
    result.update(filter_values)
    result["sense"] = {
        "offset_s": pump["decision_s"] - pump["pump_offset_s"],
        "offset_resolution_s": pump["decision_resolution_s"],
        "trim_step_s": TRIM_STEP_S[corner],
        "trim_step_source": TRIM_STEP_SOURCE,
        "clk_to_sign_s": pump["clk_to_sign_s"],
    }
    result["dtc"] = converter_values
    result["bands"] = bands
    return check(result)


def converter_from_preset(preset, base_delay_s):
    """DTC parameters from one dtc.gain_preset() result alone (no gain curve beyond it, INL zero)."""
    return {
        "gain_codes": [int(preset["gain"])],
        "fullscale_s": [float(preset["fullscale_s"])],
        "preset_gain": int(preset["gain"]),
        "lsb_s": float(preset["lsb_s"]),
        "inl_lsb": [0.0] * (dtc.FULL_CODE + 1),
        "inl_source": "not measured: the INL is taken as zero",
        "base_delay_s": float(base_delay_s),
    }


def check(params):
    """Raises when a parameter set lacks a key or holds a value no corner could give."""
    needed = ("corner", "vdd", "fref_hz", "bands", "icp_a", "icp_code", "pump_offset_s", "r_ohm", "c1_f", "c2_f",
              "vpreset_v", "preset_ohm", "pfd_reset_s", "dtc", "sense")
    missing = [key for key in needed if key not in params]
    if missing:
        raise ParameterError("parameters lack " + ", ".join(missing))
    if len(params["bands"]) != osc.BANDS or all(band is None for band in params["bands"]):
        raise ParameterError(f"need {osc.BANDS} band entries, not all empty")
    for index, band in enumerate(params["bands"]):
        if band is None:
            continue
        volts, freqs = np.asarray(band["vctrl"], float), np.asarray(band["freq_hz"], float)
        if volts.shape != (3,) or freqs.shape != (3,) or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ParameterError(f"band {index} does not rise over three points")
    for key in ("icp_a", "r_ohm", "c1_f", "c2_f", "vpreset_v", "preset_ohm", "pfd_reset_s"):
        if not (np.isfinite(params[key]) and params[key] > 0):
            raise ParameterError(f"{key} must be finite and positive")
    converter_params = params["dtc"]
    for key in ("gain_codes", "fullscale_s", "preset_gain", "lsb_s", "inl_lsb", "base_delay_s"):
        if key not in converter_params:
            raise ParameterError(f"dtc parameters lack {key}")
    if len(converter_params["inl_lsb"]) != dtc.FULL_CODE + 1:
        raise ParameterError("dtc INL must hold 256 codes")
    scales = np.asarray(converter_params["fullscale_s"], float)
    if len(converter_params["gain_codes"]) != scales.size or scales.size < 1 or np.any(np.diff(scales) <= 0):
        raise ParameterError("dtc full scale must rise with the gain code")
    if "pump_charge" in params:
        offsets = np.asarray(params["pump_charge"].get("offset_s", []), float)
        charges = np.asarray(params["pump_charge"].get("charge_c", []), float)
        if offsets.size < 2 or charges.shape != offsets.shape or np.any(np.diff(offsets) <= 0) \
                or np.any(np.diff(charges) <= 0):
            raise ParameterError("the pump's charge curve must rise over two or more offsets")
    for key in ("offset_s", "trim_step_s", "clk_to_sign_s"):
        if key not in params["sense"] or not np.isfinite(params["sense"][key]):
            raise ParameterError(f"sense parameters lack {key}")
    if "pump_rails" in params:
        rails = params["pump_rails"]
        vdd = params["vdd"]
        try:
            volts = np.asarray(rails["vctrl_v"], float)
            currents = np.asarray([rails["source_a"], rails["sink_a"], rails["zero_charge_c"]], float)
        except (KeyError, TypeError, ValueError):
            raise ParameterError("pump rail currents lack vctrl_v, source_a, sink_a or zero_charge_c") from None
        if volts.ndim != 1 or volts.size < 3 or currents.shape != (3, volts.size) or np.any(np.diff(volts) <= 0) \
                or not np.all(np.isfinite(currents)) or not 0 < volts[0] < vdd / 2 < volts[-1] < vdd:
            raise ParameterError("pump rail currents must span both halves of the supply over rising vctrl")
    if "ring_outside" in params:
        outside = params["ring_outside"]
        if len(outside) != len(params["bands"]):
            raise ParameterError("ring_outside needs one entry a band")
        for index, (entry, band) in enumerate(zip(outside, params["bands"])):
            if entry is None or band is None:
                continue
            try:
                volts, freqs = np.asarray(entry["vctrl"], float), np.asarray(entry["freq_hz"], float)
            except (KeyError, TypeError, ValueError):
                raise ParameterError(f"ring_outside of band {index} lacks vctrl or freq_hz") from None
            if volts.shape != (4,) or freqs.shape != (4,) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) \
                    or np.any(np.diff(volts) <= 0) or not volts[1] < band["vctrl"][0] < band["vctrl"][-1] < volts[2]:
                raise ParameterError(f"ring_outside of band {index} must hold two levels below the window "
                                     "and two above")
    return params


def save(path, params):
    check(params)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(params)


def add_limits(path, generator):
    """Measures the limits at the corner of the signoff variables and adds them to the parameter file at path."""
    from venfracsynth.ngspice import corner_vdd, signoff_paths

    header, netlist, folder = signoff_paths()
    params = load(path)
    corner = corner_name(header)
    if params["corner"] != corner or abs(params["vdd"] - corner_vdd()) > 1e-6:
        raise ParameterError(f"{path} holds corner {params['corner']}, the signoff variables give {corner}")
    params.update(limits(folder / "limits", header, netlist, params["vdd"], params["bands"]))
    params["generator"] = params.get("generator", "unknown") + "; " + generator
    save(path, params)


def main(argv):
    from venfracsynth.ngspice import corner_vdd, signoff_paths

    if len(argv) == 3 and argv[1] == "--limits":
        command = "python3 -m venfracsynth.params --limits " + argv[2]
        add_limits(argv[2], os.environ.get("PARAMS_GENERATOR", f"pump_rails and ring_outside added by {command}"))
        return 0
    if len(argv) != 2:
        print("usage: python3 -m venfracsynth.params OUTPUT.json (with the signoff variables set)\n"
              "       python3 -m venfracsynth.params --limits FILE.json (adds the pump's rails and the ring "
              "beyond the window)", file=sys.stderr)
        return 2
    header, netlist, folder = signoff_paths()
    params = measure(folder / "params", header, netlist, corner_vdd())
    params["generator"] = os.environ.get("PARAMS_GENERATOR", "python3 -m venfracsynth.params " + argv[1])
    save(argv[1], params)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
