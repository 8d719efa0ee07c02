"""Closed loop on transistors at the corner signoff gives, from preset codes and voltages."""

import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from venfracsynth import measure, ngspice  # noqa: E402
from venfracsynth.ngspice import ROOT  # noqa: E402

NINT = 15
FRAC = 64225
RATIO = NINT + FRAC / 65536
REFERENCE_PERIOD = 20e-9
START_ERROR = 1e-9
SETTLE_CYCLES = 150
LOCK_WINDOW = 32
LOCK_TOLERANCE = 100e-12
ICP_CODE = 2
TRIM_CODE = 128
STEP = 25e-12
LEVELS = ["spice/ring.spice", "spice/counters.spice", "spice/venfracsynth.spice"]
DECK = ROOT / "benches" / "loop.sp"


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


def simulate(folder, header, netlist, levels, presets, timing):
    """One transient of the whole loop; returns the waveforms and the CPU seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "build" / "cosim" / "accumulator.vvp", folder / "accumulator.vvp")
    settings = {
        "band": (presets["band"], 4),
        "icp": (presets["icp"], 3),
        "trim": (presets["trim"], 8),
        "gain": (presets["gain"], 9),
        "en": (1, 1),
        "preset": (0, 1),
    }
    params = {
        "nint_setting": NINT,
        "frac_setting": FRAC,
        "reference_delay": timing["reference_delay"],
        "hold_release": timing["hold_release"],
        "reset_release": timing["reset_release"],
    }
    extra = ties(settings)
    extra.append(f".csparam step_value={STEP}")
    extra.append(f".csparam stop_value={timing['stop']}")
    extra.append(" ".join([".ic"] + [f"v({node})={presets['vctrl']}" for node in presets["vctrl_nodes"]]))
    ngspice.write_setup(folder, header, netlist, levels, params, extra)
    before = child_cpu_seconds()
    ngspice.run_deck(DECK, folder)
    seconds = child_cpu_seconds() - before
    return ngspice.read_wrdata(folder / "loop_waves.txt"), seconds


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def first_pass_timing(stop):
    return {"reference_delay": 5e-9, "hold_release": 2 * stop, "reset_release": 30e-9, "stop": stop}


def aligned_timing(waves, vdd, first):
    """Move the reference so that its edge leads a chosen fb edge by START_ERROR."""
    reference = edges(waves, "v(xdut.ref)", vdd)
    feedback = edges(waves, "v(fb)", vdd)
    chosen = feedback[feedback > 45e-9]
    if chosen.size == 0 or reference.size == 0:
        raise measure.MeasurementError("no fb or reference edge in the first pass")
    target = chosen[0] - START_ERROR
    shift = (target - reference[0]) % REFERENCE_PERIOD
    delay = first["reference_delay"] + shift
    if delay < 1e-9:
        delay += REFERENCE_PERIOD
    timing = dict(first)
    timing["reference_delay"] = delay
    timing["hold_release"] = target - 5e-9
    timing["stop"] = target + SETTLE_CYCLES * REFERENCE_PERIOD + 5e-9
    return timing, target


def report(waves, vdd, target, timing):
    reference = edges(waves, "v(xdut.ref)", vdd)
    feedback = edges(waves, "v(fb)", vdd)
    reference = reference[reference > target - REFERENCE_PERIOD / 2]
    feedback = feedback[feedback > target - REFERENCE_PERIOD / 2]
    errors = measure.phase_errors(reference, feedback)
    locked, mean, spread = measure.lock_state(reference, feedback, LOCK_WINDOW, LOCK_TOLERANCE)
    window_start = reference[-LOCK_WINDOW]
    duty = measure.duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, start=window_start)
    frequency = measure.frequency(waves["time"], waves["v(clk_out)"], vdd / 2, start=window_start)
    vctrl = waves["v(xdut.vctrl)"][-1]
    figures = {
        "locked": int(locked),
        "start_error_ps": errors[0] * 1e12,
        "phase_error_ps": mean * 1e12,
        "phase_error_spread_ps": spread * 1e12,
        "duty_pct": duty,
        "output_mhz": frequency / 1e6,
        "vctrl_v": vctrl,
    }
    for cycle in (10, 25, 50, 100):
        if cycle < errors.size:
            figures[f"error_ps_cycle{cycle}"] = errors[cycle] * 1e12
    return figures, errors


def main():
    header, netlist, folder = ngspice.signoff_paths()
    vdd = ngspice.corner_vdd()
    target_hz = RATIO / REFERENCE_PERIOD

    from venfracsynth import dtc, osc

    before = child_cpu_seconds()
    ring = osc.preset(folder / "osc", header, netlist, target_hz)
    converter = dtc.gain_preset(folder / "dtc", header, netlist, 1 / target_hz)
    characterise_seconds = child_cpu_seconds() - before
    presets = {
        "band": ring["band"],
        "vctrl": ring["vctrl"],
        "vctrl_nodes": ["xdut.vctrl", "xdut.xfilter.zero"],
        "icp": ICP_CODE,
        "trim": TRIM_CODE,
        "gain": converter["gain"],
    }

    first = first_pass_timing(70e-9)
    waves, first_seconds = simulate(folder / "align", header, netlist, LEVELS, presets, first)
    timing, target = aligned_timing(waves, vdd, first)
    waves, loop_seconds = simulate(folder / "settle", header, netlist, LEVELS, presets, timing)
    figures, errors = report(waves, vdd, target, timing)

    np.savetxt(folder / "loop_errors.txt", errors * 1e12, header="phase error per reference cycle, ps")
    print(f"preset_band = {presets['band']}")
    print(f"preset_vctrl_v = {presets['vctrl']:.4f}")
    print(f"preset_gain = {presets['gain']}")
    print(f"kvco_mhz_per_v = {ring['kvco_hz_per_v'] / 1e6:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"characterise_cpu_s = {characterise_seconds:.1f}")
    print(f"align_cpu_s = {first_seconds:.1f}")
    print(f"loop_cpu_s = {loop_seconds:.1f}")


if __name__ == "__main__":
    main()
