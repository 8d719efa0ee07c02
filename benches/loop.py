"""Closed loop at the corner that signoff gives, from preset codes and voltages, at ratio 15.98."""

import multiprocessing
import os
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from venfracsynth import counting, measure, ngspice  # noqa: E402
from venfracsynth.ngspice import ROOT  # noqa: E402

NINT = 15
FRAC = 64225
STEP_FRAC = 53740
RATIO = NINT + FRAC / 65536
STEP_RATIO = NINT + STEP_FRAC / 65536
REFERENCE_PERIOD = 20e-9
START_ERROR = 1e-9
SETTLE_CYCLES = 100
WHOLE_CYCLES = 150
LOCK_WINDOW = 32
LOCK_TOLERANCE = 100e-12
ICP_CODE = 2
TRIM_CODE = 128
STEP = 25e-12
SETTLE_STEP = 100e-12
TRTOL = 7
DIVIDER_SHARPNESS = 50
FIRST_PASS = 70e-9
RESET_RELEASE = 30e-9
# the whole deck's held passes are shorter, as its logic starts with the presets loaded
START_PASS = 50e-9
# the cosim wrapper's start-up clocks the accumulator once before the first fb edge
PREROLL_UPDATES = 1
# the first pass's reference source first falls at 5 ns; an edge before this is the start-up of the buffer
FIRST_REFERENCE_EDGE = 4e-9

# step run: 5 compared cycles at 15.98, then 15.82; frac changes half a cycle before fb edge 5
CYCLES_BEFORE_STEP = 5
CYCLES_AFTER_STEP = 70
# the first pass must run within 0.05 % of 799 MHz, a drift of 10 ps a cycle
START_TOLERANCE = 0.0005
START_PASSES = 4
# a correction is judged on comparisons with more error than the pump's worst static error
CORRECTION_THRESHOLD = 60e-12
# vctrl is compared one oscillator period either side of each comparison, 0.5 ns clear of its edges
CORRECTION_SETTLE = 0.5e-9
CORRECTION_WINDOW = 1.25e-9
# the untrimmed decision point lies within 5.3 ps of the pump's zero at every corner
SIGN_THRESHOLD = 10e-12
# settled: the output over the last 8 cycles within 10 % of the step of the new channel; the
# filter's zero leaves a tail of about 25 cycles a time constant
SETTLED_CYCLES = 8
SETTLED_TOLERANCE = 0.1

# wander runs: in lock at 15.98 with the LMS and offset loop held, at the bench's step and a finer
# one; the settled window is the last 50 cycles, one whole residue pattern with its wrap
WANDER_CYCLES = 70
WANDER_SKIP = 8
WANDER_SETTLED = 20
WANDER_PATTERN = 50
WANDER_FINE_STEP = 10e-12
WANDER_FINE_TRTOL = 1

WHOLE_DECK = ROOT / "benches" / "loop.sp"
SETTLE_DECK = ROOT / "benches" / "loop_settle.sp"
WHOLE_LEVELS = ["spice/ring.spice", "spice/counters.spice", "spice/monitor.spice", "spice/venfracsynth.spice"]
WHOLE_NAMES = {"ref": "v(xdut.ref)", "fb": "v(fb)", "vctrl": "v(xdut.vctrl)", "zero": "v(xdut.xfilter.zero)"}
SETTLE_NAMES = {"ref": "v(ref)", "fb": "v(fb)", "vctrl": "v(vctrl)", "zero": "v(xfilter.zero)"}
SETTLE_TIES = ("band", "icp", "trim", "gain", "en", "preset")
# gain and trim come from the fb-domain logic in the whole deck
WHOLE_TIES = ("band", "icp", "en", "preset")
WHOLE_VVP = "fb_domain.vvp"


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


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    return own_cpu_seconds() + child_cpu_seconds()


def side_by_side(*calls):
    """Run each (function, args) in its own process, two at a time, and return their results in order.

    Each process runs its own ngspice, so two runs take two cores. Forked workers keep this
    module's functions without importing it again.
    """
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=2, mp_context=context) as pool:
        futures = [pool.submit(function, *args) for function, args in calls]
        return [future.result() for future in futures]


def timed(function, *args):
    """function(*args) and the CPU seconds that it and its simulations took in this process."""
    before = cpu_seconds()
    result = function(*args)
    return result, cpu_seconds() - before


def characterise(folder, header, netlist, target_hz):
    """Preset band, vctrl and oscillator gain, and the DTC gain code, measured at this corner side by side."""
    from venfracsynth import dtc, osc

    (ring, ring_seconds), (converter, converter_seconds) = side_by_side(
        (timed, (osc.preset, folder / "osc", header, netlist, target_hz)),
        (timed, (dtc.gain_preset, folder / "dtc", header, netlist, 1 / target_hz)),
    )
    return {
        "band": ring["band"],
        "vctrl": ring["vctrl"],
        "freq_hz": ring["freq_hz"],
        "kvco_hz_per_v": ring["kvco_hz_per_v"],
        "icp": ICP_CODE,
        "trim": TRIM_CODE,
        "gain": converter["gain"],
        "dtc_fullscale_s": converter["fullscale_s"],
        "cpu_s": ring_seconds + converter_seconds,
    }


def bias_guess(prefix, vdd):
    """Operating-point guess on the bias side of the beta multiplier, for the settling deck.

    Without a guess Newton can settle in the beta multiplier's unstable low-current state, from
    which the start-up circuit takes about 0.7 us. The pump's dump node is also given vctrl by .ic,
    without which gmin stepping ended on a point that was not a solution. The whole deck does not
    use an operating point of its own; it starts from the settling deck's (operating_point_snapshot).
    """
    return {f"{prefix}xbias.nb": 0.75, f"{prefix}xbias.pb": vdd - 1.15, f"{prefix}idtc": 0.55, f"{prefix}ipump": 0.65}


DTC_CELLS = ("lead", "c7a", "c6a", "c7b", "fine", "c5", "c7c", "c6b", "c7d", "dum")


def chain_guess(prefix, vdd):
    """Operating-point guess for the DTC's delay chain in its cleared state, every cell's output high.

    At ff on the DTC's extraction with its head cell, gmin stepping failed from the bias guess
    alone, and source stepping then left the sense flip-flop halfway between its states.
    """
    return {f"{prefix}xdtc.o_{cell}": vdd for cell in DTC_CELLS}


def simulate(deck, folder, header, netlist, levels, presets, timing, initial, params=None, vvp="accumulator.vvp",
             guess=None, waves=True, tied=SETTLE_TIES):
    """One transient; returns its waveforms and CPU seconds.

    timing holds reference_delay, hold_release, step and stop, and may hold trtol, frac_step,
    frac_after, load_release and the logic's lms and offset enables.
    """
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "build" / "cosim" / vvp, folder / vvp)
    codes = {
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
        "frac_before": FRAC,
        "frac_after": timing.get("frac_after", FRAC),
        "frac_step": timing.get("frac_step", 1.0),
        "gain_setting": presets["gain"],
        "trim_setting": presets["trim"],
        "lms_setting": timing.get("lms", 1),
        "offset_setting": timing.get("offset", 1),
        "reference_delay": timing["reference_delay"],
        "hold_release": timing["hold_release"],
        "load_release": timing.get("load_release", timing["hold_release"]),
        "reset_release": timing.get("reset_release", RESET_RELEASE),
    }
    values.update(params or {})
    extra = ties({name: codes[name] for name in tied})
    extra.append(f".csparam step_value={timing['step']}")
    extra.append(f".csparam stop_value={timing['stop']}")
    extra.append(f".csparam trtol_value={timing.get('trtol', TRTOL)}")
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
    if name.startswith(("tie_gain", "tie_trim")):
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


def require_no_bypass(text, name):
    """Raise unless every .option line of a deck turns device bypass off, and one of them says so.

    Device bypass scatters the DTC's edges and the ring's frequency in these decks, and gmin
    stepping under it can end on a point that is not a solution.
    """
    settings = [token.lower() for line in text.splitlines() if line.lower().startswith((".option", ".options"))
                for token in line.split()[1:]]
    values = [token.split("=", 1)[1] for token in settings if token.startswith("bypass=")]
    if not values or any(value != "0" for value in values) or "bypass" in settings:
        raise measure.MeasurementError(f"{name} does not set bypass=0")


def operating_point_snapshot(folder, header, netlist, presets, params, initial, guess, vdd):
    """Every node voltage of the settling deck's operating point, as {node: volts}.

    Neither deck has a reliable operating point under device bypass: gmin stepping then fails at
    some corners, and its last step ends on a point that is not a solution. Without bypass the
    settling deck converges, so this one-step run takes its operating point, and both runs pin
    their nodes to it by .ic. The whole deck holds the same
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
    require_no_bypass(text, "the settling deck")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_settle_snapshot.sp"
    deck.write_text(text)
    simulate(deck, folder, header, netlist, [], presets, timing, initial, params=params, vvp="settle.vvp",
             guess=guess, waves=False)
    log = (folder / "loop_settle_snapshot.log").read_text(errors="replace")
    if "True gmin stepping" in log or "source stepping" in log:
        raise measure.MeasurementError("dynamic gmin stepping failed on the settling deck's operating point")
    values = ngspice.read_ascii_raw(folder / "snapshot.raw")
    if values.get("hold", 0.0) < 0.9 * vdd or values.get("ipump", 0.0) < 0.3:
        raise measure.MeasurementError("the settling deck's operating point has hold low or the bias off")
    return values


def settle_parameters(presets):
    """Fitted oscillator of the settling deck."""
    return {
        "oscillator_hz": presets["freq_hz"],
        "oscillator_gain": presets["kvco_hz_per_v"],
        "oscillator_vctrl": presets["vctrl"],
        "divider_sharpness": DIVIDER_SHARPNESS,
    }


def snapshot_at(folder, header, netlist, presets, vdd, vctrl):
    """The settling deck's operating point with vctrl, the filter and the dump node held at vctrl."""
    initial = {"vctrl": vctrl, "xfilter.zero": vctrl, "xpump.dump": vctrl, "phase": -4}
    guess = bias_guess("", vdd) | chain_guess("", vdd)
    return operating_point_snapshot(folder, header, netlist, presets, settle_parameters(presets), initial, guess,
                                    vdd)


# nets of the whole deck that sources or bridges drive, besides those the settling deck shares
WHOLE_DRIVEN = {"load_analog", "lms_analog", "offset_analog"}
WHOLE_DRIVEN_PREFIXES = ("nint_a", "frac_a", "gain_preset_a", "trim_preset_a")


def monitor_guess(prefix, vdd):
    """Initial state of the monitor, off in the top level, for the whole deck's operating point.

    With en low both flip-flop clocks stand low, so the timing's flip-flop outputs hang on leakage,
    and the output latch is a NOR pair with nothing to decide it; left free, gmin stepping put them
    halfway (q at 1.13 V, cmp at 0.86 V at ff). They start in the state in which the logic's reset
    cycle leaves the monitor, as the monitor bench starts it.
    """
    timing = {f"{prefix}xmonitor.xtiming.q{index}": 0.0 for index in (1, 2, 3)}
    return timing | {f"{prefix}mon_cmp": 0.0, f"{prefix}xmonitor.xlatch.cmp_b": vdd}


def whole_operating_point(folder, header, netlist, presets, start, vdd):
    """Every node voltage of the whole deck's operating point, taken once.

    Left to each run, the whole deck's operating point needs true gmin stepping under bypass, about
    110 s of CPU at tt. Taken once, from the settling deck's nodes, and given to every later run by
    .ic, it leaves each run about 5 s of operating point.
    """
    text = WHOLE_DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    snapshot = (".control\nset num_threads=1\nsave all\ntran {0} {0} 0 {0}\nset filetype=ascii\n"
                "write whole_op.raw\nquit\n")
    text = text.replace(control, snapshot.format(STEP))
    require_no_bypass(text, "the whole deck")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_operating_point.sp"
    deck.write_text(text)
    timing = {"reference_delay": 5e-9, "hold_release": 2 * START_PASS, "stop": STEP, "step": STEP}
    simulate(deck, folder, header, netlist, WHOLE_LEVELS, presets, timing, start | monitor_guess("xdut.", vdd),
             vvp=WHOLE_VVP, tied=WHOLE_TIES, waves=False)
    log = (folder / "loop_operating_point.log").read_text(errors="replace")
    # every shared node is pinned to the settling deck's point, which must converge by dynamic gmin
    # stepping; the ring, combiner and dividers left here sit at their symmetric points, where at ff
    # only true gmin stepping converges, and hold at vdd tells a solution from the halfway state
    if "True gmin stepping completed" not in log and "Dynamic gmin stepping completed" not in log:
        raise measure.MeasurementError("gmin stepping failed on the whole deck's operating point")
    if "source stepping" in log:
        raise measure.MeasurementError("the whole deck's operating point needed source stepping")
    values = ngspice.read_ascii_raw(folder / "whole_op.raw")
    if values.get("hold", 0.0) < 0.9 * vdd:
        raise measure.MeasurementError("the whole deck's operating point has hold low")
    return {name: value for name, value in values.items()
            if settle_node(name) and not name.endswith("_x") and name not in WHOLE_DRIVEN
            and not name.startswith(WHOLE_DRIVEN_PREFIXES)}


def held_frequency(waves, vdd, span=30e-9):
    """Output frequency over the last span of a pass with the phase detector held."""
    time = waves["time"]
    return measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=time[-1] - span)


def first_pass(deck, folder, header, netlist, levels, presets, initial, step, length=FIRST_PASS, settings=None,
               **options):
    """The loop with the phase detector held throughout: where the edges fall when nothing corrects."""
    timing = {"reference_delay": 5e-9, "hold_release": 2 * length, "stop": length, "step": step}
    timing.update(settings or {})
    return simulate(deck, folder / "align", header, netlist, levels, presets, timing, initial, **options)


def run_aligned(deck, folder, header, netlist, levels, presets, initial, names, vdd, step, error, cycles, first,
                length=FIRST_PASS, settings=None, **options):
    """The run whose reference edge leads the first compared fb edge of the first pass by `error`.

    settings adds to the run's timing: trtol, the frac step (frac_after and frac_step, the latter
    in reference cycles after the first compared edge) and the logic's enables.
    """
    timing, target = aligned(first, names, vdd, step, error, cycles, length - 25e-9)
    settings = dict(settings or {})
    if "frac_step" in settings:
        settings["frac_step"] = target + settings["frac_step"] * REFERENCE_PERIOD
    timing.update(settings)
    waves, seconds = simulate(deck, folder / "run", header, netlist, levels, presets, timing, initial, **options)
    return waves, target, seconds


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


def expected_moduli(nint, fracs, updates_before):
    """Division ratio of the cycle that starts after each given number of fb updates since reset.

    fracs[j] is the frac that fb update j + 1 adds, so a channel change can fall between updates.
    """
    if not 8 <= nint <= 15:
        raise ValueError(f"nint {nint} outside 8 to 15")
    needed = max(updates_before, default=0)
    if needed > len(fracs):
        raise ValueError(f"{needed} updates asked for, {len(fracs)} fracs given")
    residue, carry = 0, [0]
    for frac in fracs[:needed]:
        if not 0 <= frac <= 1 << 16:
            raise ValueError(f"frac {frac} outside 0 to 65536")
        total = residue + frac
        carry.append(total >> 16)
        residue = total & 0xFFFF
    return [nint + carry[count] for count in updates_before]


def word(levels):
    """Integers from a (samples, bits) array of logic levels, bit 0 first."""
    levels = np.asarray(levels, dtype=int)
    return levels @ (1 << np.arange(levels.shape[1]))


def sampled_word(waves, name, width, at, vdd):
    bits = [counting.logic_levels(waves["time"], waves[f"v({name}{index})"], at, vdd) for index in range(width)]
    return word(np.column_stack(bits))


def division_cycles(waves, vdd, fracs_at):
    """Count errors over every division cycle of a whole-deck run, against the accumulator's carries.

    fracs_at(times) gives the frac that an fb update at each time adds.
    """
    time = waves["time"]
    clock = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(xdut.div)"], vdd / 2, "rise")
    fb_all = edges(waves, "v(fb)", vdd)
    counts = counting.clock_counts(clock, divider)
    updates = [PREROLL_UPDATES + int(np.sum(fb_all < start)) for start in divider[:-1]]
    fracs = [fracs_at(np.zeros(1))[0]] * PREROLL_UPDATES + list(fracs_at(fb_all))
    expected = expected_moduli(NINT, fracs, updates)
    return int(np.sum(np.asarray(counts) != np.asarray(expected))), len(expected)


def step_report(waves, vdd, target, frac_step_time):
    """Counts, slips, correction, sense sign and per-cycle output of the step run."""
    names = WHOLE_NAMES
    time = waves["time"]
    reference, feedback = compared_edges(waves, names, vdd, target)

    # every division cycle against the accumulator's carries, across the step
    def fracs_at(times):
        return np.where(times < frac_step_time, FRAC, STEP_FRAC)

    count_errors, counted = division_cycles(waves, vdd, fracs_at)

    # correction: every comparison with more than the static error moves vctrl the way it should
    errors, steps = measure.control_steps(time, waves[names["vctrl"]], reference, feedback, CORRECTION_SETTLE,
                                          CORRECTION_WINDOW)
    right_sign, judged = measure.correction_agrees(errors, steps, CORRECTION_THRESHOLD)

    # sense flip-flop against the measured error, read where the logic captures it
    sampled = (feedback - errors) + REFERENCE_PERIOD / 2 < time[-1]
    signs = counting.logic_levels(time, waves["v(sign)"], (feedback - errors)[sampled] + REFERENCE_PERIOD / 2, vdd)
    sign_right, sign_judged, sign_wrong = measure.sign_agreement(errors[sampled], signs.astype(int), SIGN_THRESHOLD)

    # output frequency of every division cycle from the first compared one
    clock = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(xdut.div)"], vdd / 2, "rise")
    first = np.searchsorted(divider, feedback[0]) - 1
    if first < 0:
        raise measure.MeasurementError("the first compared fb edge has no div edge before it")
    marks = divider[first:]
    cycles = measure.cycle_frequencies(clock, marks)
    step_hz = (STEP_RATIO - RATIO) / REFERENCE_PERIOD
    settled, settle_share = measure.step_settled(cycles, STEP_RATIO / REFERENCE_PERIOD, step_hz, SETTLED_CYCLES,
                                                 SETTLED_TOLERANCE)

    gain = sampled_word(waves, "gain", 9, [time[-1]], vdd)[0]
    trim = sampled_word(waves, "trim", 8, [time[-1]], vdd)[0]
    last = feedback[-SETTLED_CYCLES - 1]
    figures = {
        "cycles": int(feedback.size),
        "count_errors": count_errors,
        "counted_cycles": counted,
        "slips": int(abs(reference.size - feedback.size)),
        "first_error_ps": errors[0] * 1e12,
        "peak_error_ps": measure.worst(errors) * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "judged_cycles": judged,
        "correction_right": int(right_sign),
        "sign_judged": sign_judged,
        "sign_wrong": sign_wrong,
        "sign_right": int(sign_right),
        "settled": int(settled),
        "settle_share_pct": 100 * settle_share,
        "gain_end": int(gain),
        "trim_end": int(trim),
        "duty_pct": measure.duty_cycle(time, waves["v(clk_out)"], vdd / 2, start=feedback[0]),
        "output_mhz": measure.frequency(time, waves["v(clk_out)"], vdd / 2, start=last) / 1e6,
    }
    fb_all = edges(waves, "v(fb)", vdd)
    record = {"time": marks[:-1] - target, "frequency": cycles, "step_hz": step_hz,
              "held_updates": PREROLL_UPDATES + int(np.sum(fb_all < feedback[0] - REFERENCE_PERIOD / 2))}
    return figures, record


def settle_run(folder, header, netlist, presets, snapshot, vdd):
    """Behavioural oscillator and dividers fitted at this corner, from the preset vctrl and 1 ns of phase error."""
    before = cpu_seconds()
    params = settle_parameters(presets)
    initial = {"vctrl": presets["vctrl"], "xfilter.zero": presets["vctrl"], "xpump.dump": presets["vctrl"],
               "phase": -4}
    start = {name: value for name, value in snapshot.items() if settle_node(name)}
    start.update(initial)
    first, _ = first_pass(SETTLE_DECK, folder, header, netlist, [], presets, start, SETTLE_STEP, params=params,
                          vvp="settle.vvp")
    if not operating_point_holds(first, vdd):
        raise measure.MeasurementError("the settling deck did not start from the snapshot's operating point")
    waves, target, _ = run_aligned(SETTLE_DECK, folder, header, netlist, [], presets, start, SETTLE_NAMES, vdd,
                                   SETTLE_STEP, START_ERROR, SETTLE_CYCLES, first, params=params, vvp="settle.vvp")
    figures = settle_report(waves, SETTLE_NAMES, vdd, target)
    save_transient(folder.parent / "lock_transient.csv", waves, SETTLE_NAMES, vdd, target)
    figures["cpu_s"] = cpu_seconds() - before
    return figures


def settle_and_parameters(folder, header, netlist, presets, snapshot, vdd):
    """The settling run, then the model's parameters at this corner, on the core that the settling run frees."""
    from venfracsynth import params

    figures = settle_run(folder / "settle", header, netlist, presets, snapshot, vdd)
    before = cpu_seconds()
    corner = params.loop_parameters(folder / "params", header, netlist, vdd, presets)
    return figures, corner, cpu_seconds() - before


def model_frequencies(corner, presets, step, record):
    """The model's per-cycle output for the step run, started where the transistor run started.

    The model's oscillator is the straight line through the preset with the measured gain, so it
    starts at the vctrl where that line gives the frequency of the held first pass.
    """
    from venfracsynth import model

    vctrl0 = presets["vctrl"] + (step["start_mhz"] * 1e6 - presets["freq_hz"]) / presets["kvco_hz_per_v"]
    return model.step_run(corner, NINT, FRAC, STEP_FRAC, CYCLES_BEFORE_STEP, CYCLES_AFTER_STEP, vctrl0,
                          start_error=step["first_error_ps"] * 1e-12, held_cycles=record["held_updates"],
                          lms=True, offset=True)


def whole_start(snapshot, vctrl):
    start = {name: value for name, value in ((whole_node(name), value) for name, value in snapshot.items())
             if name is not None}
    start.update({"xdut.vctrl": vctrl, "xdut.xfilter.zero": vctrl, "xdut.xpump.dump": vctrl})
    return start


def start_in_lock(folder, header, netlist, presets, snapshot, vdd, target_hz, base=None, step=STEP, trtol=TRTOL):
    """Held first passes of the whole deck, vctrl corrected by the measured gain until the output is on target.

    Every pass starts from the whole deck's operating point (base, taken here if not given), with
    the nodes that the settling deck shares taken again at its vctrl, because the ring's V-to-I
    pinned at another vctrl drifts for tens of nanoseconds. Returns the last pass, its start, and
    every pass as (vctrl, frequency).
    """
    vctrl = presets["vctrl"]
    passes = []
    if base is None:
        base = whole_operating_point(folder / "operating_point", header, netlist, presets,
                                     whole_start(snapshot, vctrl), vdd)
    for attempt in range(START_PASSES):
        if attempt:
            snapshot = snapshot_at(folder / f"start{attempt}" / "snapshot", header, netlist, presets, vdd, vctrl)
        start = dict(base)
        start.update(whole_start(snapshot, vctrl))
        first, _ = first_pass(WHOLE_DECK, folder / f"start{attempt}", header, netlist, WHOLE_LEVELS, presets, start,
                              step, START_PASS, {"trtol": trtol}, vvp=WHOLE_VVP, tied=WHOLE_TIES)
        if not operating_point_holds(first, vdd):
            raise measure.MeasurementError("the whole deck did not start from the snapshot's operating point")
        frequency = held_frequency(first, vdd, START_PASS - 10e-9)
        passes.append((vctrl, frequency))
        if abs(frequency / target_hz - 1) <= START_TOLERANCE:
            break
        vctrl -= (frequency - target_hz) / presets["kvco_hz_per_v"]
    return first, start, passes


def step_run(folder, header, netlist, presets, snapshot, vdd, target_hz):
    """The whole transistor deck started in lock at 15.98, stepped to 15.82 through the accumulator."""
    before = cpu_seconds()
    first, start, passes = start_in_lock(folder, header, netlist, presets, snapshot, vdd, target_hz)
    start_hz = passes[-1][1]
    figures = {
        "start_mhz": start_hz / 1e6,
        "start_error_pct": 100 * (start_hz / target_hz - 1),
        "start_passes": len(passes),
        "start_vctrl_v": passes[-1][0],
    }
    if abs(start_hz / target_hz - 1) > START_TOLERANCE:
        figures["cpu_s"] = cpu_seconds() - before
        return figures, None

    settings = {"frac_after": STEP_FRAC, "frac_step": CYCLES_BEFORE_STEP - 0.5, "lms": 1, "offset": 1}
    waves, target, _ = run_aligned(WHOLE_DECK, folder, header, netlist, WHOLE_LEVELS, presets, start, WHOLE_NAMES,
                                   vdd, STEP, 0.0, CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP, first, START_PASS,
                                   settings, vvp=WHOLE_VVP, tied=WHOLE_TIES)
    frac_step_time = target + (CYCLES_BEFORE_STEP - 0.5) * REFERENCE_PERIOD
    checked, record = step_report(waves, vdd, target, frac_step_time)
    figures.update(checked)
    figures["cpu_s"] = cpu_seconds() - before
    return figures, record


def step_comparison(folder, record, model_hz):
    """Per-cycle output of the transistors and the model after the step, and the largest difference."""
    cycles = np.arange(record["frequency"].size)
    after = cycles >= CYCLES_BEFORE_STEP
    count = min(int(np.sum(after)), len(model_hz) - CYCLES_BEFORE_STEP)
    if count < CYCLES_AFTER_STEP - 5:
        raise measure.MeasurementError(f"only {count} cycles after the step to compare with the model")
    chosen = np.nonzero(after)[0][:count]
    model = np.asarray(model_hz, dtype=float)[chosen]
    rows = np.column_stack([chosen, record["time"][chosen], record["frequency"][chosen] / 1e6, model / 1e6])
    np.savetxt(folder / "step_frequency.csv", rows, delimiter=",", fmt=["%d", "%.6e", "%.4f", "%.4f"],
               header="cycle,time_s,transistor_mhz,model_mhz", comments="")
    return measure.model_error_pct(record["frequency"][chosen], model, record["step_hz"])


def whole_run(folder, header, netlist, presets, snapshot, vdd):
    """The whole transistor deck from the preset vctrl and 1 ns of phase error until it settles."""
    before = cpu_seconds()
    start = whole_start(snapshot, presets["vctrl"])
    start.update(whole_operating_point(folder / "operating_point", header, netlist, presets, start, vdd))
    start.update(whole_start(snapshot, presets["vctrl"]))
    first, _ = first_pass(WHOLE_DECK, folder, header, netlist, WHOLE_LEVELS, presets, start, STEP, vvp=WHOLE_VVP,
                          tied=WHOLE_TIES)
    if not operating_point_holds(first, vdd):
        raise measure.MeasurementError("the whole deck did not start from the snapshot's operating point")
    waves, target, _ = run_aligned(WHOLE_DECK, folder, header, netlist, WHOLE_LEVELS, presets, start, WHOLE_NAMES,
                                   vdd, STEP, START_ERROR, WHOLE_CYCLES, first, vvp=WHOLE_VVP, tied=WHOLE_TIES)
    figures = settle_report(waves, WHOLE_NAMES, vdd, target)
    window = target + (WHOLE_CYCLES - LOCK_WINDOW) * REFERENCE_PERIOD
    figures["duty_pct"] = measure.duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, start=window)
    figures["output_mhz"] = measure.frequency(waves["time"], waves["v(clk_out)"], vdd / 2, start=window) / 1e6
    save_transient(folder.parent / "lock_transient.csv", waves, WHOLE_NAMES, vdd, target)
    figures["cpu_s"] = cpu_seconds() - before
    return figures


def wander_record(waves, vdd, target):
    """Phase error and applied code at every compared edge of an in-lock run."""
    reference, feedback = compared_edges(waves, WHOLE_NAMES, vdd, target)
    errors = measure.phase_errors(reference, feedback)
    divider = edges(waves, "v(xdut.div)", vdd)
    place = np.searchsorted(divider, feedback) - 1
    if np.any(place < 0):
        raise measure.MeasurementError("an fb edge has no div edge before it")
    codes = sampled_word(waves, "code", 8, divider[place], vdd)
    return {"time": feedback - target, "error": errors, "code": codes}


def wander_fits(record, skip, prefix):
    """The error's part that follows the applied code, its high-pass and the code of nearby edges."""
    errors = record["error"][skip:]
    times = record["time"][skip:]
    codes = record["code"]
    # the code is a ramp between wraps, which a fit with a trend cannot tell from the trend
    if not np.any(np.diff(codes[skip:]) > 128) and not np.any(np.diff(codes[skip:]) < -128):
        raise measure.MeasurementError("the window holds no wrap of the residue")
    figures = {
        f"{prefix}cycles": int(errors.size),
        f"{prefix}mean_ps": float(np.mean(errors)) * 1e12,
        f"{prefix}spread_ps": float(np.ptp(errors)) * 1e12,
        f"{prefix}rms_ps": float(np.std(errors)) * 1e12,
        f"{prefix}step_rms_ps": measure.repeat_difference(errors, 1) * 1e12,
    }
    slope, spread, rms = measure.correlated_part(errors, codes[skip:], times)
    figures.update({f"{prefix}code_slope_fs": slope * 1e15, f"{prefix}code_pp_ps": spread * 1e12,
                    f"{prefix}code_rest_ps": rms * 1e12})
    slope, spread, rms = measure.correlated_part(errors, measure.highpassed(codes)[skip:], times)
    figures.update({f"{prefix}highpass_slope_fs": slope * 1e15, f"{prefix}highpass_pp_ps": spread * 1e12,
                    f"{prefix}highpass_rest_ps": rms * 1e12})

    # the code of the edges before and after, to show which edge the error follows
    for shift, name in ((2, "second_before"), (1, "before"), (-1, "after"), (-2, "second_after")):
        _, spread, _ = measure.correlated_part(errors, np.roll(codes, shift)[skip:], times)
        figures[f"{prefix}code_{name}_pp_ps"] = spread * 1e12
    if errors.size >= WANDER_PATTERN + 2:
        figures[f"{prefix}pattern_repeat_rms_ps"] = measure.repeat_difference(errors, WANDER_PATTERN) * 1e12
    return figures


def wander_run(folder, header, netlist, presets, snapshot, base, vdd, target_hz, step, trtol, cycles):
    """The whole deck started in lock at its own time step, with the LMS and the offset loop held."""
    before = cpu_seconds()
    first, start, passes = start_in_lock(folder, header, netlist, presets, snapshot, vdd, target_hz, base, step, trtol)
    start_hz = passes[-1][1]
    if abs(start_hz / target_hz - 1) > START_TOLERANCE:
        raise measure.MeasurementError(f"the whole deck at a {step * 1e12:.0f} ps step did not start within 0.05 %")
    settings = {"trtol": trtol, "lms": 0, "offset": 0}
    waves, target, _ = run_aligned(WHOLE_DECK, folder, header, netlist, WHOLE_LEVELS, presets, start, WHOLE_NAMES,
                                   vdd, step, 0.0, cycles, first, START_PASS, settings, vvp=WHOLE_VVP, tied=WHOLE_TIES)
    record = wander_record(waves, vdd, target)
    count_errors, counted = division_cycles(waves, vdd, lambda times: np.full(times.size, FRAC))
    figures = {"start_mhz": start_hz / 1e6, "start_vctrl_v": passes[-1][0], "count_errors": count_errors,
               "counted_cycles": counted, "cpu_s": cpu_seconds() - before}
    return record, figures


def wander(folder, header, netlist, presets, snapshot, vdd, target_hz):
    """Settled error against the applied DTC code, in lock at 15.98, at the bench's step and a finer one."""
    folder = folder / "wander"
    base = whole_operating_point(folder / "operating_point", header, netlist, presets,
                                 whole_start(snapshot, presets["vctrl"]), vdd)
    (coarse, coarse_figures), (fine, fine_figures) = side_by_side(
        (wander_run, (folder / "coarse", header, netlist, presets, snapshot, base, vdd, target_hz, STEP, TRTOL,
                      WANDER_CYCLES)),
        (wander_run, (folder / "fine", header, netlist, presets, snapshot, base, vdd, target_hz, WANDER_FINE_STEP,
                      WANDER_FINE_TRTOL, WANDER_CYCLES)),
    )
    common = min(coarse["error"].size, fine["error"].size)
    coarse = {name: values[:common] for name, values in coarse.items()}
    fine = {name: values[:common] for name, values in fine.items()}
    if not np.array_equal(coarse["code"], fine["code"]):
        raise measure.MeasurementError("the two runs applied different codes")
    figures = {}
    figures.update({f"wander_coarse_{name}": value for name, value in coarse_figures.items()})
    figures.update({f"wander_fine_{name}": value for name, value in fine_figures.items()})
    figures.update(wander_fits(coarse, WANDER_SKIP, "wander_coarse_all_"))
    figures.update(wander_fits(coarse, WANDER_SETTLED, "wander_coarse_settled_"))
    figures.update(wander_fits(fine, WANDER_SETTLED, "wander_fine_settled_"))

    # the same edges at both steps, their static difference and what changes from edge to edge
    difference = (coarse["error"] - fine["error"])[WANDER_SETTLED:] * 1e12
    figures["wander_step_difference_mean_ps"] = float(np.mean(difference))
    figures["wander_step_difference_rms_ps"] = float(np.std(difference))
    figures["wander_step_difference_pp_ps"] = float(np.ptp(difference))
    rows = np.column_stack([np.arange(coarse["error"].size), coarse["time"], coarse["code"],
                            measure.highpassed(coarse["code"]), coarse["error"] * 1e12, fine["error"] * 1e12])
    np.savetxt(folder.parent / "wander.csv", rows, delimiter=",", fmt=["%d", "%.6e", "%d", "%d", "%.3f", "%.3f"],
               header="cycle,time_s,code,highpass,error_ps,fine_error_ps", comments="")
    return figures


def main():
    if "--model" in sys.argv[1:]:
        from venfracsynth import model
        return model.bench()

    header, netlist, folder = ngspice.signoff_paths()
    vdd = ngspice.corner_vdd()
    target_hz = RATIO / REFERENCE_PERIOD
    mode = "wander" if "--wander" in sys.argv[1:] else "whole" if "--whole" in sys.argv[1:] else "loop"
    # the wander runs go through the loop_whole bench, whose command the configuration fixes
    if mode == "whole":
        mode = os.environ.get("LOOP_MODE", "whole")
        if mode not in ("whole", "wander"):
            raise measure.MeasurementError(f"LOOP_MODE {mode} is neither whole nor wander")

    presets = characterise(folder, header, netlist, target_hz)
    print(f"preset_band = {presets['band']}")
    print(f"preset_vctrl_v = {presets['vctrl']:.4f}")
    print(f"preset_gain = {presets['gain']}")
    print(f"kvco_mhz_per_v = {presets['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"characterise_cpu_s = {presets['cpu_s']:.1f}")

    before = cpu_seconds()
    snapshot = snapshot_at(folder / "snapshot", header, netlist, presets, vdd, presets["vctrl"])
    print(f"snapshot_cpu_s = {cpu_seconds() - before:.1f}")

    if mode == "whole":
        figures = whole_run(folder / "whole", header, netlist, presets, snapshot, vdd)
        print_figures(figures, "whole_")
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        return 0

    if mode == "wander":
        print_figures(wander(folder, header, netlist, presets, snapshot, vdd, target_hz))
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        return 0

    (settled, corner, parameters_seconds), (step, record) = side_by_side(
        (settle_and_parameters, (folder, header, netlist, presets, snapshot, vdd)),
        (step_run, (folder / "step", header, netlist, presets, snapshot, vdd, target_hz)),
    )
    print(f"parameters_cpu_s = {parameters_seconds:.1f}")
    model_error = None
    if record is not None:
        model_error = step_comparison(folder, record, model_frequencies(corner, presets, step, record))

    locked = (settled["locked"] == 1 and abs(step["start_error_pct"]) <= 100 * START_TOLERANCE
              and record is not None and step["count_errors"] == 0
              and step["counted_cycles"] >= CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP - 2
              and step["slips"] == 0 and step["correction_right"] == 1 and step["sign_right"] == 1
              and step["settled"] == 1)
    print(f"locked = {int(locked)}")
    print_figures(settled, "settle_")
    print_figures(step, "step_")
    if model_error is not None:
        print(f"model_error_pct = {model_error:.6g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
