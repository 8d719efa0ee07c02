"""Closed loop at the corner that signoff gives, from preset codes and voltages, at ratio 15.98.

The whole transistor deck takes longer than 25 minutes of CPU a corner, so by default the loop is
judged by two runs: a settling run of the transistor reference path, pump, filter, bias and DTC
around a behavioural oscillator and dividers fitted at this corner, and ten reference cycles of the
whole transistor deck started in lock. --whole runs the whole transistor deck until it settles.
"""

import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from venfracsynth import accumulator, counting, measure, ngspice  # noqa: E402
from venfracsynth.ngspice import ROOT  # noqa: E402

NINT = 15
FRAC = 64225
RATIO = NINT + FRAC / 65536
REFERENCE_PERIOD = 20e-9
START_ERROR = 1e-9
SETTLE_CYCLES = 150
LOCK_WINDOW = 32
LOCK_TOLERANCE = 100e-12
TRANSISTOR_CYCLES = 10
TRANSISTOR_OFFSET = 100e-12
ICP_CODE = 2
TRIM_CODE = 128
STEP = 25e-12
SETTLE_STEP = 100e-12
DIVIDER_SHARPNESS = 50
FIRST_PASS = 70e-9
RESET_RELEASE = 30e-9

WHOLE_DECK = ROOT / "benches" / "loop.sp"
SETTLE_DECK = ROOT / "benches" / "loop_settle.sp"
WHOLE_LEVELS = ["spice/ring.spice", "spice/counters.spice", "spice/venfracsynth.spice"]
WHOLE_NAMES = {"ref": "v(xdut.ref)", "fb": "v(fb)", "vctrl": "v(xdut.vctrl)", "zero": "v(xdut.xfilter.zero)"}
SETTLE_NAMES = {"ref": "v(ref)", "fb": "v(fb)", "vctrl": "v(vctrl)", "zero": "v(xfilter.zero)"}


def ties(settings):
    """Static register outputs as kit tie cells, one per bit."""
    lines = []
    for name, (value, width) in settings.items():
        for index in range(width):
            net = f"{name}{index}" if width > 1 else name
            high = (value >> index) & 1
            outputs = f"{net} tie_{net}_low" if high else f"tie_{net}_high {net}"
            lines.append(f"xtie_{net} vss vss vdd vdd {outputs} sky130_fd_sc_hd__conb_1")
    return lines


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(folder, header, netlist, target_hz):
    """Preset band, vctrl and oscillator gain, and the DTC gain code, measured at this corner."""
    from venfracsynth import dtc, osc

    ring = osc.preset(folder / "osc", header, netlist, target_hz)
    converter = dtc.gain_preset(folder / "dtc", header, netlist, 1 / target_hz)
    return {
        "band": ring["band"],
        "vctrl": ring["vctrl"],
        "freq_hz": ring["freq_hz"],
        "kvco_hz_per_v": ring["kvco_hz_per_v"],
        "icp": ICP_CODE,
        "trim": TRIM_CODE,
        "gain": converter["gain"],
    }


def bias_guess(prefix, vdd):
    """Operating-point guess on the bias side of the beta multiplier.

    The loop starts from its operating point, and without a guess Newton can settle in the beta
    multiplier's unstable low-current state, from which the start-up circuit takes about 0.7 us.
    The pump's dump node is also given vctrl by .ic, without which gmin stepping ended on a point
    that was not a solution (inverters half way with their inputs at a rail); an .ic on a ring node
    did the same, so the ring starts from its operating point.
    """
    return {f"{prefix}xbias.nb": 0.75, f"{prefix}xbias.pb": vdd - 1.15, f"{prefix}idtc": 0.55, f"{prefix}ipump": 0.65}


def simulate(deck, folder, header, netlist, levels, presets, timing, initial, params=None, vvp="accumulator.vvp",
             guess=None):
    """One transient; returns its waveforms and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "build" / "cosim" / vvp, folder / vvp)
    settings = {
        "band": (presets["band"], 4),
        "icp": (presets["icp"], 3),
        "trim": (presets["trim"], 8),
        "gain": (presets["gain"], 9),
        "en": (1, 1),
        "preset": (0, 1),
    }
    values = {
        "nint_setting": NINT,
        "frac_setting": FRAC,
        "reference_delay": timing["reference_delay"],
        "hold_release": timing["hold_release"],
        "reset_release": RESET_RELEASE,
    }
    values.update(params or {})
    extra = ties(settings)
    extra.append(f".csparam step_value={timing['step']}")
    extra.append(f".csparam stop_value={timing['stop']}")
    extra.append(" ".join([".ic"] + [f"v({node})={value}" for node, value in initial.items()]))
    if guess:
        extra.append(" ".join([".nodeset"] + [f"v({node})={value:.4f}" for node, value in guess.items()]))
    ngspice.write_setup(folder, header, netlist, levels, values, extra)
    before = child_cpu_seconds()
    ngspice.run_deck(deck, folder)
    seconds = child_cpu_seconds() - before
    waves = ngspice.read_wrdata(folder / (deck.stem + "_waves.txt"))
    return waves, seconds


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def aligned(waves, names, vdd, step, error, cycles, after):
    """Timing that puts a reference edge `error` ahead of the first fb edge after `after` in the first pass."""
    reference = edges(waves, names["ref"], vdd)
    feedback = edges(waves, names["fb"], vdd)
    chosen = feedback[feedback > after]
    if chosen.size == 0 or reference.size == 0:
        raise measure.MeasurementError("no fb or reference edge in the first pass")
    target = chosen[0] - error
    delay = 5e-9 + (target - reference[0]) % REFERENCE_PERIOD
    if delay < 1e-9:
        delay += REFERENCE_PERIOD
    timing = {
        "reference_delay": delay,
        "hold_release": target - 5e-9,
        "stop": target + cycles * REFERENCE_PERIOD + 5e-9,
        "step": step,
    }
    return timing, target


def run_from_error(deck, folder, header, netlist, levels, presets, initial, names, vdd, step, error, cycles,
                   first_pass=FIRST_PASS, **options):
    """First pass with the phase detector held, then the run that starts `error` away from lock."""
    first = {"reference_delay": 5e-9, "hold_release": 2 * first_pass, "stop": first_pass, "step": step}
    waves, first_seconds = simulate(deck, folder / "align", header, netlist, levels, presets, first, initial, **options)
    timing, target = aligned(waves, names, vdd, step, error, cycles, first_pass - 25e-9)
    waves, seconds = simulate(deck, folder / "run", header, netlist, levels, presets, timing, initial, **options)
    return waves, target, first_seconds + seconds


def compared_edges(waves, names, vdd, target):
    reference = edges(waves, names["ref"], vdd)
    feedback = edges(waves, names["fb"], vdd)
    keep = target - REFERENCE_PERIOD / 2
    return reference[reference > keep], feedback[feedback > keep]


def settle_report(waves, names, vdd, target):
    reference, feedback = compared_edges(waves, names, vdd, target)
    errors = measure.phase_errors(reference, feedback)
    locked, mean, spread = measure.lock_state(reference, feedback, LOCK_WINDOW, LOCK_TOLERANCE)
    figures = {
        "locked": int(locked),
        "start_error_ps": errors[0] * 1e12,
        "phase_error_ps": mean * 1e12,
        "phase_error_spread_ps": spread * 1e12,
        "vctrl_v": waves[names["vctrl"]][-1],
    }
    for cycle in (10, 25, 50, 100):
        if cycle < errors.size:
            figures[f"error_ps_cycle{cycle}"] = errors[cycle] * 1e12
    return figures


def transistor_report(waves, vdd, target):
    """Counts, correction and output of the whole transistor deck started near lock."""
    names = WHOLE_NAMES
    reference, feedback = compared_edges(waves, names, vdd, target)
    errors = measure.phase_errors(reference, feedback)
    time = waves["time"]

    # every division cycle against the accumulator's carries
    clock = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(xdut.div)"], vdd / 2, "rise")
    fb_all = edges(waves, names["fb"], vdd)
    divider = divider[divider > RESET_RELEASE + REFERENCE_PERIOD]
    counts = counting.clock_counts(clock, divider)
    updates = [int(np.sum((fb_all > RESET_RELEASE) & (fb_all < start))) for start in divider[:-1]]
    expected = accumulator.moduli(NINT, FRAC, updates)
    count_errors = int(np.sum(np.asarray(counts) != np.asarray(expected)))

    # correction: fb starts late, so the pump must raise vctrl and the error must shrink
    before, after = np.interp([reference[0] - 0.5e-9, feedback[0] + 3e-9], time, waves[names["vctrl"]])
    correction = after - before
    shrinking = abs(np.mean(errors[-3:])) < abs(errors[0])
    right_sign = bool(correction > 0 and shrinking)
    slips = abs(reference.size - feedback.size)
    start = feedback[0]
    return {
        "transistor_cycles": int(feedback.size),
        "transistor_count_errors": count_errors,
        "transistor_counted_cycles": int(len(expected)),
        "transistor_slips": int(slips),
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": float(np.mean(errors[-3:])) * 1e12,
        "transistor_vctrl_step_mv": correction * 1e3,
        "transistor_correction_right": int(right_sign),
        "duty_pct": measure.duty_cycle(time, waves["v(clk_out)"], vdd / 2, start=start),
        "output_mhz": measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=start) / 1e6,
    }


def save_transient(path, waves, names, vdd, target):
    """Phase error and vctrl at every compared edge, for the lock plot."""
    reference, feedback = compared_edges(waves, names, vdd, target)
    errors = measure.phase_errors(reference, feedback)
    vctrl = np.interp(feedback, waves["time"], waves[names["vctrl"]])
    rows = np.column_stack([feedback - target, errors * 1e12, vctrl])
    np.savetxt(path, rows, delimiter=",", header="time_s,phase_error_ps,vctrl_v", comments="")


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def main():
    header, netlist, folder = ngspice.signoff_paths()
    vdd = ngspice.corner_vdd()
    whole = "--whole" in sys.argv[1:]
    target_hz = RATIO / REFERENCE_PERIOD

    before = child_cpu_seconds()
    presets = characterise(folder, header, netlist, target_hz)
    characterise_seconds = child_cpu_seconds() - before
    preset_initial = {"xdut.vctrl": presets["vctrl"], "xdut.xfilter.zero": presets["vctrl"],
                      "xdut.xpump.dump": presets["vctrl"]}
    print(f"preset_band = {presets['band']}")
    print(f"preset_vctrl_v = {presets['vctrl']:.4f}")
    print(f"preset_gain = {presets['gain']}")
    print(f"kvco_mhz_per_v = {presets['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"characterise_cpu_s = {characterise_seconds:.1f}")

    if whole:
        waves, target, seconds = run_from_error(
            WHOLE_DECK, folder / "whole", header, netlist, WHOLE_LEVELS, presets, preset_initial,
            WHOLE_NAMES, vdd, STEP, START_ERROR, SETTLE_CYCLES, guess=bias_guess("xdut.", vdd))
        figures = settle_report(waves, WHOLE_NAMES, vdd, target)
        start = target + (SETTLE_CYCLES - LOCK_WINDOW) * REFERENCE_PERIOD
        figures["duty_pct"] = measure.duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, start=start)
        figures["output_mhz"] = measure.frequency(waves["time"], waves["v(clk_out)"], vdd / 2, start=start) / 1e6
        save_transient(folder / "lock_transient.csv", waves, WHOLE_NAMES, vdd, target)
        print_figures(figures)
        print(f"whole_cpu_s = {seconds:.1f}")
        return

    # settling run: behavioural oscillator and dividers fitted at this corner
    params = {
        "oscillator_hz": presets["freq_hz"],
        "oscillator_gain": presets["kvco_hz_per_v"],
        "oscillator_vctrl": presets["vctrl"],
        "divider_sharpness": DIVIDER_SHARPNESS,
    }
    settle_initial = {"vctrl": presets["vctrl"], "xfilter.zero": presets["vctrl"], "xpump.dump": presets["vctrl"],
                      "phase": -4}
    waves, target, settle_seconds = run_from_error(
        SETTLE_DECK, folder / "settle", header, netlist, [], presets, settle_initial, SETTLE_NAMES, vdd,
        SETTLE_STEP, START_ERROR, SETTLE_CYCLES, params=params, vvp="settle.vvp", guess=bias_guess("", vdd))
    settled = settle_report(waves, SETTLE_NAMES, vdd, target)
    save_transient(folder / "lock_transient.csv", waves, SETTLE_NAMES, vdd, target)
    end = {"xdut.vctrl": waves[SETTLE_NAMES["vctrl"]][-1], "xdut.xfilter.zero": waves[SETTLE_NAMES["zero"]][-1],
           "xdut.xpump.dump": waves[SETTLE_NAMES["vctrl"]][-1]}

    # ten reference cycles of the whole transistor deck, started in lock with fb made late
    start_error = settled["phase_error_ps"] * 1e-12 + TRANSISTOR_OFFSET
    waves, target, transistor_seconds = run_from_error(
        WHOLE_DECK, folder / "transistor", header, netlist, WHOLE_LEVELS, presets, end, WHOLE_NAMES, vdd,
        STEP, start_error, TRANSISTOR_CYCLES, guess=bias_guess("xdut.", vdd))
    checked = transistor_report(waves, vdd, target)

    locked = (settled["locked"] == 1 and checked["transistor_count_errors"] == 0
              and checked["transistor_counted_cycles"] >= TRANSISTOR_CYCLES - 1
              and checked["transistor_slips"] == 0 and checked["transistor_correction_right"] == 1)
    print(f"locked = {int(locked)}")
    print_figures({name: value for name, value in settled.items() if name != "locked"}, "settle_")
    print(f"settle_locked = {settled['locked']}")
    print_figures(checked)
    print(f"settle_cpu_s = {settle_seconds:.1f}")
    print(f"transistor_cpu_s = {transistor_seconds:.1f}")


if __name__ == "__main__":
    main()
