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
# the first pass's reference source first falls at 5 ns; an edge before this is the start-up of the buffer
FIRST_REFERENCE_EDGE = 4e-9
# a correction is judged on comparisons with more error than the pump's worst static error
CORRECTION_THRESHOLD = 60e-12
# vctrl is compared one oscillator period either side of each comparison, 0.5 ns clear of its edges
CORRECTION_SETTLE = 0.5e-9
CORRECTION_WINDOW = 1.25e-9
# started in lock: the held first pass within 0.5 % of the target; farther off, the output would
# drift 100 ps a reference cycle, as much as the phase step that the ten cycles are to correct
START_FREQUENCY_TOLERANCE = 0.005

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
    """Operating-point guess on the bias side of the beta multiplier, for the settling deck.

    Without a guess Newton can settle in the beta multiplier's unstable low-current state, from
    which the start-up circuit takes about 0.7 us. The pump's dump node is also given vctrl by .ic,
    without which gmin stepping ended on a point that was not a solution. The whole deck does not
    use an operating point of its own; it starts from the settling deck's (operating_point_snapshot).
    """
    return {f"{prefix}xbias.nb": 0.75, f"{prefix}xbias.pb": vdd - 1.15, f"{prefix}idtc": 0.55, f"{prefix}ipump": 0.65}


def simulate(deck, folder, header, netlist, levels, presets, timing, initial, params=None, vvp="accumulator.vvp",
             guess=None, waves=True):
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
    pairs = [f"v({node})={value}" for node, value in initial.items()]
    for start in range(0, len(pairs), 8):
        extra.append(" ".join([".ic"] + pairs[start:start + 8]))
    if guess:
        extra.append(" ".join([".nodeset"] + [f"v({node})={value:.4f}" for node, value in guess.items()]))
    ngspice.write_setup(folder, header, netlist, levels, values, extra)
    before = child_cpu_seconds()
    ngspice.run_deck(deck, folder)
    seconds = child_cpu_seconds() - before
    if not waves:
        return None, seconds
    return ngspice.read_wrdata(folder / (deck.stem + "_waves.txt")), seconds


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def aligned(waves, names, vdd, step, error, cycles, after):
    """Timing that puts a reference edge `error` ahead of the first fb edge after `after` in the first pass."""
    reference = edges(waves, names["ref"], vdd)
    reference = reference[reference > FIRST_REFERENCE_EDGE]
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


def operating_point_holds(waves, vdd):
    """Whether a run started from a true operating point.

    hold is driven from a source at vdd through two inverters, so any solution has it at vdd. When
    gmin stepping ends on a point that is not a solution, the logic sits half way and hold with it.
    """
    return bool(waves["v(hold)"][0] > 0.9 * vdd)


# the blocks that the settling deck shares with the whole deck, and the nets between them that
# the whole deck keeps inside its top level
SHARED_BLOCKS = ("xrefbuf.", "xpfd.", "xbias.", "xpump.", "xfilter.", "xdtc.")
INNER_NETS = {"ref", "up", "up_b", "dn", "dn_b", "vctrl", "ipump", "idtc", "imon"}
RING_BIAS_NETS = {"vn", "vp", "bandb0", "bandb1", "bandb2", "bandb3"}
# nets that sources, behavioural sources or bridges drive, which take no initial condition
DRIVEN = {"vdd", "vss", "reference_source", "hold_source", "reset_analog", "div", "count"}


def settle_node(name):
    """Whether a node of the settling deck takes its snapshot value as an initial condition."""
    if "#" in name or ":" in name or name in DRIVEN or name.startswith(("nint_a", "frac_a")):
        return False
    if name.startswith("count") and name[len("count"):].isdigit():
        return False
    return not (name.startswith("code") and name.endswith("_x"))


def whole_node(name):
    """The whole deck's name for a node of the settling deck, or None where it has no such node."""
    if not settle_node(name) or name == "phase":
        return None
    if name.startswith(SHARED_BLOCKS) or name in INNER_NETS:
        return "xdut." + name
    if name.startswith("xvtoi."):
        return "xdut.xring.xbias." + name[len("xvtoi."):]
    if name in RING_BIAS_NETS:
        return "xdut.xring." + name
    if "." in name:
        return None
    return name


def operating_point_snapshot(folder, header, netlist, presets, params, initial, guess, vdd):
    """Every node voltage of the settling deck's operating point, as {node: volts}.

    Neither deck has a reliable operating point under the device bypass that keeps its transient
    fast: gmin stepping then fails at some corners, and its last step ends on a point that is not a
    solution. Without bypass the settling deck converges, so this one-step run takes its operating
    point with bypass off, and both runs pin their nodes to it by .ic. The whole deck holds the same
    bias, pump, DTC and reference path, so only its ring, combiner and dividers are left to the
    operating point; they run within a few nanoseconds whatever point gmin stepping leaves them at.
    (Starting from uic instead left every transistor's internal body nodes at zero, and the first
    step then threw the logic above the supply and stopped the DTC at ss.)
    """
    timing = {"reference_delay": 5e-9, "hold_release": 2 * FIRST_PASS, "stop": SETTLE_STEP, "step": SETTLE_STEP}
    text = SETTLE_DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    snapshot = ".control\nset num_threads=1\nsave all\ntran {0} {0} 0 {0}\nset filetype=ascii\nwrite snapshot.raw\nquit\n"
    text = text.replace(control, snapshot.format(SETTLE_STEP))
    if "bypass=1" not in text:
        raise measure.MeasurementError("the settling deck no longer sets bypass=1, so the snapshot cannot turn it off")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_settle_snapshot.sp"
    deck.write_text(text.replace("bypass=1", "bypass=0"))
    simulate(deck, folder, header, netlist, [], presets, timing, initial, params=params, vvp="settle.vvp",
             guess=guess, waves=False)
    log = (folder / "loop_settle_snapshot.log").read_text(errors="replace")
    if "True gmin stepping" in log or "source stepping" in log:
        raise measure.MeasurementError("dynamic gmin stepping failed on the settling deck's operating point")
    values = ngspice.read_ascii_raw(folder / "snapshot.raw")
    if values.get("hold", 0.0) < 0.9 * vdd or values.get("ipump", 0.0) < 0.3:
        raise measure.MeasurementError("the settling deck's operating point has hold low or the bias off")
    return values


def held_frequency(waves, vdd, span=30e-9):
    """Output frequency over the last span of a pass with the phase detector held."""
    time = waves["time"]
    return measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=time[-1] - span)


def first_pass(deck, folder, header, netlist, levels, presets, initial, step, length=FIRST_PASS, **options):
    """The loop with the phase detector held throughout: where the edges fall when nothing corrects."""
    timing = {"reference_delay": 5e-9, "hold_release": 2 * length, "stop": length, "step": step}
    return simulate(deck, folder / "align", header, netlist, levels, presets, timing, initial, **options)


def run_aligned(deck, folder, header, netlist, levels, presets, initial, names, vdd, step, error, cycles, first,
                length=FIRST_PASS, **options):
    """The run whose reference edge leads the first compared fb edge of the first pass by `error`."""
    timing, target = aligned(first, names, vdd, step, error, cycles, length - 25e-9)
    waves, seconds = simulate(deck, folder / "run", header, netlist, levels, presets, timing, initial, **options)
    return waves, target, seconds


def run_from_error(deck, folder, header, netlist, levels, presets, initial, names, vdd, step, error, cycles,
                   length=FIRST_PASS, **options):
    """First pass with the phase detector held, then the run that starts `error` away from lock."""
    first, first_seconds = first_pass(deck, folder, header, netlist, levels, presets, initial, step, length,
                                      **options)
    waves, target, seconds = run_aligned(deck, folder, header, netlist, levels, presets, initial, names, vdd, step,
                                         error, cycles, first, length, **options)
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

    # correction: every comparison with more than the static error moves vctrl the way it should
    errors, steps = measure.control_steps(time, waves[names["vctrl"]], reference, feedback, CORRECTION_SETTLE,
                                          CORRECTION_WINDOW)
    right_sign, judged = measure.correction_agrees(errors, steps, CORRECTION_THRESHOLD)
    slips = abs(reference.size - feedback.size)
    start = feedback[0]
    return {
        "transistor_cycles": int(feedback.size),
        "transistor_count_errors": count_errors,
        "transistor_counted_cycles": int(len(expected)),
        "transistor_slips": int(slips),
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": float(np.mean(errors[-3:])) * 1e12,
        "transistor_first_step_mv": steps[0] * 1e3,
        "transistor_judged_cycles": judged,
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
    if "--model" in sys.argv[1:]:
        from venfracsynth import model
        return model.bench()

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

    settle_params = {
        "oscillator_hz": presets["freq_hz"],
        "oscillator_gain": presets["kvco_hz_per_v"],
        "oscillator_vctrl": presets["vctrl"],
        "divider_sharpness": DIVIDER_SHARPNESS,
    }
    settle_initial = {"vctrl": presets["vctrl"], "xfilter.zero": presets["vctrl"], "xpump.dump": presets["vctrl"],
                      "phase": -4}
    before = child_cpu_seconds()
    snapshot = operating_point_snapshot(folder / "snapshot", header, netlist, presets, settle_params, settle_initial,
                                        bias_guess("", vdd), vdd)
    print(f"snapshot_cpu_s = {child_cpu_seconds() - before:.1f}")
    renamed = ((whole_node(name), value) for name, value in snapshot.items())
    whole_start = {name: value for name, value in renamed if name is not None}

    if whole:
        start = dict(whole_start)
        start.update(preset_initial)
        first, first_seconds = first_pass(WHOLE_DECK, folder / "whole", header, netlist, WHOLE_LEVELS, presets, start,
                                          STEP)
        if not operating_point_holds(first, vdd):
            raise measure.MeasurementError("the whole deck did not start from the snapshot's operating point")
        waves, target, seconds = run_aligned(WHOLE_DECK, folder / "whole", header, netlist, WHOLE_LEVELS, presets,
                                             start, WHOLE_NAMES, vdd, STEP, START_ERROR, SETTLE_CYCLES, first)
        figures = settle_report(waves, WHOLE_NAMES, vdd, target)
        window = target + (SETTLE_CYCLES - LOCK_WINDOW) * REFERENCE_PERIOD
        figures["duty_pct"] = measure.duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, start=window)
        figures["output_mhz"] = measure.frequency(waves["time"], waves["v(clk_out)"], vdd / 2, start=window) / 1e6
        save_transient(folder / "lock_transient.csv", waves, WHOLE_NAMES, vdd, target)
        print_figures(figures)
        print(f"whole_cpu_s = {first_seconds + seconds:.1f}")
        return

    # settling run: behavioural oscillator and dividers fitted at this corner
    start = {name: value for name, value in snapshot.items() if settle_node(name)}
    start.update(settle_initial)
    first, settle_seconds = first_pass(SETTLE_DECK, folder / "settle", header, netlist, [], presets, start,
                                       SETTLE_STEP, params=settle_params, vvp="settle.vvp")
    if not operating_point_holds(first, vdd):
        raise measure.MeasurementError("the settling deck did not start from the snapshot's operating point")
    waves, target, seconds = run_aligned(SETTLE_DECK, folder / "settle", header, netlist, [], presets, start,
                                         SETTLE_NAMES, vdd, SETTLE_STEP, START_ERROR, SETTLE_CYCLES, first,
                                         params=settle_params, vvp="settle.vvp")
    settle_seconds += seconds
    settled = settle_report(waves, SETTLE_NAMES, vdd, target)
    save_transient(folder / "lock_transient.csv", waves, SETTLE_NAMES, vdd, target)
    end = {"xdut.vctrl": waves[SETTLE_NAMES["vctrl"]][-1], "xdut.xfilter.zero": waves[SETTLE_NAMES["zero"]][-1],
           "xdut.xpump.dump": waves[SETTLE_NAMES["vctrl"]][-1]}

    # ten reference cycles of the whole transistor deck, started in lock with fb made late
    start_error = settled["phase_error_ps"] * 1e-12 + TRANSISTOR_OFFSET
    transistor = folder / "transistor"
    start = dict(whole_start)
    start.update(end)
    first, transistor_seconds = first_pass(WHOLE_DECK, transistor, header, netlist, WHOLE_LEVELS, presets, start, STEP)
    if not operating_point_holds(first, vdd):
        raise measure.MeasurementError("the whole deck did not start from the snapshot's operating point")
    start_hz = held_frequency(first, vdd)
    in_lock = abs(start_hz / target_hz - 1) <= START_FREQUENCY_TOLERANCE
    waves, target, seconds = run_aligned(WHOLE_DECK, transistor, header, netlist, WHOLE_LEVELS, presets, start,
                                         WHOLE_NAMES, vdd, STEP, start_error, TRANSISTOR_CYCLES, first)
    transistor_seconds += seconds
    checked = {"transistor_start_mhz": start_hz / 1e6}
    checked.update(transistor_report(waves, vdd, target))

    locked = (settled["locked"] == 1 and in_lock and checked["transistor_count_errors"] == 0
              and checked["transistor_counted_cycles"] >= TRANSISTOR_CYCLES - 1
              and checked["transistor_slips"] == 0 and checked["transistor_correction_right"] == 1)
    print(f"locked = {int(locked)}")
    print_figures({name: value for name, value in settled.items() if name != "locked"}, "settle_")
    print(f"settle_locked = {settled['locked']}")
    print_figures(checked)
    print(f"settle_cpu_s = {settle_seconds:.1f}")
    print(f"transistor_cpu_s = {transistor_seconds:.1f}")


if __name__ == "__main__":
    sys.exit(main())
