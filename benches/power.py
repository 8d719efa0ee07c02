#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from venfracsynth import counting, dtc, measure, ngspice, osc  # noqa: E402
from venfracsynth.ngspice import ROOT, SimulationError  # noqa: E402

DECK = ROOT / "benches" / "power.sp"
TOP = ROOT / "spice" / "venfracsynth.spice"
LEVELS = ["spice/ring.spice", "spice/counters.spice", "spice/monitor.spice"]

# the top level's blocks, in the order of the deck's supply pins
BLOCKS = ["refbuf", "pfd", "bias", "pump", "filter", "ring", "combiner", "prescaler", "counters", "dtc", "monitor"]
BUDGET_GROUPS = {
    "ring_combiner": ["ring", "combiner"],
    "divider": ["prescaler", "counters"],
    "pump_pfd_buffer_bias": ["pump", "pfd", "refbuf", "bias", "filter"],
}

# at F = 1 the accumulator carries on every fb edge and its residue stays 0, so p, s and the
# DTC code are static and come from tie cells
NINT = 15
FRAC = 65536
DIVISION = NINT + FRAC // 2**16
REFERENCE_PERIOD = 20e-9
TARGET_HZ = DIVISION / REFERENCE_PERIOD
ICP_CODE = 2
TRIM_CODE = 128
STEP = 25e-12
FIRST_PASS = 30e-9
# the first fb edge after this in the held pass is the one that the reference is placed on
ALIGN_AFTER = 20e-9
# the held pass's output frequency is read from here to its end
FREQUENCY_FROM = 12e-9
HELD_PASSES = 3
START_TOLERANCE = 5e-4
HOLD_LEAD = 5e-9
# the reference source first falls at 5 ns; an edge before this is the buffer starting up
FIRST_REFERENCE_EDGE = 4e-9
SETTLE_CYCLES = 2
POWER_CYCLES = 5
LOCK_TOLERANCE = 100e-12
PERIOD_TOLERANCE = 0.01

DRIVEN = {"vdd", "vss", "bench_vdd", "reference_source", "hold_source"}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def metered_top(text):
    """The top-level subcircuit with its vdd pin split into one supply pin per block.

    Every instance of the top must be one of BLOCKS, and vdd may reach nothing else, so that the
    meters see every microampere that the top draws.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt venfracsynth ")]
    if len(starts) != 1:
        raise SimulationError("the top level holds no single .subckt venfracsynth")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SimulationError("the top level's subcircuit has no .ends")
    ports = lines[starts[0]].split()[2:]
    if ports.count("vdd") != 1:
        raise SimulationError("the top level has no single vdd pin")
    index = ports.index("vdd")
    ports[index:index + 1] = [f"vdd_{block}" for block in BLOCKS]

    body, found = [], []
    for line in lines[starts[0] + 1:ends[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower().startswith("x"):
            block = tokens[0][1:]
            if tokens[1:-1].count("vdd") != 1:
                raise SimulationError(f"instance {tokens[0]} of the top level has no single vdd pin")
            tokens = [f"vdd_{block}" if token == "vdd" else token for token in tokens]
            found.append(block)
        elif "vdd" in tokens[1:]:
            raise SimulationError(f"'{tokens[0]}' of the top level draws on vdd outside any block")
        body.append(" ".join(tokens))
    if sorted(found) != sorted(BLOCKS):
        raise SimulationError(f"the top level's blocks {sorted(found)} are not {sorted(BLOCKS)}")
    return [".subckt venfracsynth_metered " + " ".join(ports), *body, ".ends venfracsynth_metered"]


def ties(settings):
    """Static register outputs as kit tie cells on the bench supply, one per bit."""
    lines = []
    for name, (value, width) in settings.items():
        for index in range(width):
            net = f"{name}{index}" if width > 1 else name
            outputs = f"{net} tie_{net}_low" if (value >> index) & 1 else f"tie_{net}_high {net}"
            lines.append(f"xtie_{net} vss vss bench_vdd bench_vdd {outputs} sky130_fd_sc_hd__conb_1")
    return lines


def whole_cycles(edges, first, count, period, tolerance=PERIOD_TOLERANCE):
    """Start and stop of count whole periods from edges[first], each within tolerance of period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasurementError("edge times must be a finite vector")
    if count < 1 or first < 0 or first + count >= edges.size:
        raise measure.MeasurementError(f"{edges.size} edges do not hold {count} periods from edge {first}")
    periods = np.diff(edges[first:first + count + 1])
    if np.any(np.abs(periods / period - 1) > tolerance):
        raise measure.MeasurementError(f"a period of {periods.min() * 1e9:.3f} to {periods.max() * 1e9:.3f} ns")
    return float(edges[first]), float(edges[first + count])


def block_powers(waves, vdd, start, stop):
    """Mean power of the whole supply and of each block's meter over [start, stop], in watts.

    ngspice gives the supply's own current as negative, since it flows out of its positive pin;
    each meter carries its block's current into its positive pin.
    """
    names = ["i(vsupply)"] + [f"i(vmeter_{block})" for block in BLOCKS]
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasurementError(f"no current for {', '.join(missing)}")
    time = waves["time"]
    powers = {"total": -osc.mean_power(time, waves["i(vsupply)"], vdd, start, stop)}
    for block in BLOCKS:
        powers[block] = osc.mean_power(time, waves[f"i(vmeter_{block})"], vdd, start, stop)
    metered = sum(powers[block] for block in BLOCKS)
    if not abs(metered - powers["total"]) <= 1e-3 * abs(powers["total"]):
        raise measure.MeasurementError(f"the meters add up to {metered * 1e3:.4f} mW, "
                                       f"the supply gives {powers['total'] * 1e3:.4f} mW")
    return powers


def lock_figures(waves, vdd, start, stop):
    """Phase errors and clk_out counts of the fb edges inside [start, stop]."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(xdut.ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    clock = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    inside = feedback[(feedback > start - REFERENCE_PERIOD / 2) & (feedback < stop + REFERENCE_PERIOD / 2)]
    if inside.size < 2:
        raise measure.MeasurementError(f"{inside.size} fb edges in the power window")
    errors = measure.phase_errors(reference, inside)
    counts = counting.clock_counts(clock, inside)
    return errors, counts


def window_frequency(waves, vdd, start, stop):
    """Mean clk_out frequency from its rising edges inside [start, stop]."""
    rises = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasurementError("fewer than two clk_out edges in the window")
    return (rises.size - 1) / (rises[-1] - rises[0])


def worst_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no finite phase errors")
    return float(np.max(np.abs(errors)))


def characterise(folder, header, netlist, vdd):
    ring = osc.preset(folder / "osc", header, netlist, TARGET_HZ)
    converter = dtc.gain_preset(folder / "dtc", header, netlist, 1 / TARGET_HZ, vdd=vdd)
    presets = {key: ring[key] for key in ("band", "vctrl", "freq_hz", "kvco_hz_per_v")}
    presets["gain"] = converter["gain"]
    return presets


def write_setup(folder, header, netlist, presets, timing, initial, guess=None):
    settings = {
        "band": (presets["band"], 4),
        "icp": (ICP_CODE, 3),
        "trim": (TRIM_CODE, 8),
        "gain": (presets["gain"], 9),
        "en": (1, 1),
        "preset": (0, 1),
        "p": (DIVISION // 2, 4),
        "s": (DIVISION % 2, 1),
        "code": (0, 8),
    }
    extra = metered_top(TOP.read_text()) + ties(settings)
    extra.append(f".csparam step_value={timing['step']:.6g}")
    extra.append(f".csparam stop_value={timing['stop']:.6g}")
    pairs = [f"v({node})={value:.6g}" for node, value in initial.items()]
    for begin in range(0, len(pairs), 8):
        extra.append(" ".join([".ic"] + pairs[begin:begin + 8]))
    if guess:
        pairs = [f"v({node})={value:.6g}" for node, value in guess.items()]
        for begin in range(0, len(pairs), 8):
            extra.append(" ".join([".nodeset"] + pairs[begin:begin + 8]))
    params = {"reference_delay": f"{timing['reference_delay']:.6g}", "hold_release": f"{timing['hold_release']:.6g}"}
    ngspice.write_setup(folder, header, netlist, LEVELS, params, extra)


def run(folder, header, netlist, presets, timing, initial):
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist, presets, timing, initial)
    (folder / "power_waves.txt").unlink(missing_ok=True)
    ngspice.run_deck(DECK, folder)
    return ngspice.read_wrdata(folder / "power_waves.txt")


def operating_point(folder, header, netlist, presets, vctrl, vdd, previous=None):
    """Every node voltage at the operating point, taken with device bypass off.

    Under bypass, gmin stepping can end on a point that is not a solution, so this one-step run
    takes the point without it. The beta multiplier is guessed on, and the filter and the pump's
    dump node are held at vctrl. With a previous point, taken a few millivolts of vctrl away,
    every node is guessed there, because dynamic gmin stepping from the bias guesses alone failed
    at tt on the second pass.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    if "bypass=1" not in text:
        raise SimulationError("the power deck no longer sets bypass=1, so the operating point cannot turn it off")
    snapshot = "\n".join([".control", "set num_threads=1", "save all", f"tran {STEP} {STEP} 0 {STEP}",
                          "set filetype=ascii", "write snapshot.raw", "quit", ""])
    deck = folder / "power_snapshot.sp"
    deck.write_text(text.replace(control, snapshot).replace("bypass=1", "bypass=0"))
    timing = {"step": STEP, "stop": STEP, "reference_delay": 5e-9, "hold_release": 1e-6}
    held = {"xdut.vctrl": vctrl, "xdut.xfilter.zero": vctrl, "xdut.xpump.dump": vctrl}
    guess = {"xdut.xbias.nb": 0.75, "xdut.xbias.pb": vdd - 1.15, "xdut.idtc": 0.55, "xdut.ipump": 0.65}
    if previous:
        guess = {name: value for name, value in pinned(previous).items() if name not in held}
    write_setup(folder, header, netlist, presets, timing, held, guess)
    log = ngspice.run_deck(deck, folder)
    if "True gmin stepping" in log or "source stepping" in log:
        raise SimulationError("dynamic gmin stepping failed on the power deck's operating point")
    values = ngspice.read_ascii_raw(folder / "snapshot.raw")
    if values.get("hold", 0.0) < 0.9 * vdd or values.get("xdut.ipump", 0.0) < 0.3:
        raise SimulationError("the operating point has hold low or the bias off")
    return values


def pinned(values):
    """The snapshot's nodes that the runs start from by .ic: all but those that a source drives.

    The ring is pinned too, at its balanced point, and starts within 2 ns. Leaving the ring and
    dividers to the operating point instead made gmin stepping under bypass end on a point that was
    no solution, which kicked vctrl by 11 mV at the first step and took minutes of CPU.
    """
    return {name: value for name, value in values.items()
            if not ("#" in name or ":" in name or name in DRIVEN or name.startswith("vdd_"))}


def main():
    header, netlist, folder = ngspice.signoff_paths()
    vdd = ngspice.corner_vdd()
    started = cpu_seconds()

    presets = characterise(folder, header, netlist, vdd)
    print(f"preset_band = {presets['band']}")
    print(f"preset_vctrl_v = {presets['vctrl']:.4f}")
    print(f"preset_freq_mhz = {presets['freq_hz'] / 1e6:.3f}")
    print(f"preset_kvco_mhz_per_v = {presets['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"preset_gain = {presets['gain']}")
    print(f"characterise_cpu_s = {cpu_seconds() - started:.1f}")

    before = cpu_seconds()

    # held passes: vctrl corrected by the measured gain until the output is on 800 MHz. Every
    # pass starts from its own operating point, because nodes pinned at another vctrl kicked it.
    vctrl = presets["vctrl"]
    held = {"step": STEP, "stop": FIRST_PASS, "reference_delay": 5e-9, "hold_release": 2 * FIRST_PASS}
    point = None
    for attempt in range(HELD_PASSES):
        point = operating_point(folder / f"snapshot{attempt}", header, netlist, presets, vctrl, vdd, point)
        initial = pinned(point)
        first = run(folder / f"held{attempt}", header, netlist, presets, held, initial)
        if first["v(hold)"][0] < 0.9 * vdd:
            raise SimulationError("the held pass did not start from the operating point")
        start_hz = measure.frequency(first["time"], first["v(clk_out)"], vdd / 2, start=FREQUENCY_FROM)
        if abs(start_hz / TARGET_HZ - 1) <= START_TOLERANCE:
            break
        vctrl += (TARGET_HZ - start_hz) / presets["kvco_hz_per_v"]
    else:
        raise measure.MeasurementError(f"the held pass ran at {start_hz / 1e6:.3f} MHz after {HELD_PASSES} passes")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_mhz = {start_hz / 1e6:.3f}")

    feedback = measure.crossings(first["time"], first["v(fb)"], vdd / 2, "rise")
    reference = measure.crossings(first["time"], first["v(xdut.ref)"], vdd / 2, "rise")
    chosen = feedback[feedback > ALIGN_AFTER]
    reference = reference[reference > FIRST_REFERENCE_EDGE]
    if chosen.size == 0 or reference.size == 0:
        raise measure.MeasurementError("no fb or reference edge in the held pass")
    target = chosen[0]

    # locked run: a reference edge on that fb edge, hold released just before it
    delay = 5e-9 + (target - reference[0]) % REFERENCE_PERIOD
    stop = target + (SETTLE_CYCLES + POWER_CYCLES + 0.5) * REFERENCE_PERIOD
    timing = {"step": STEP, "stop": stop, "reference_delay": delay, "hold_release": target - HOLD_LEAD}
    waves = run(folder / "locked", header, netlist, presets, timing, initial)

    reference = measure.crossings(waves["time"], waves["v(xdut.ref)"], vdd / 2, "rise")
    first_edge = int(np.searchsorted(reference, target - REFERENCE_PERIOD / 2)) + SETTLE_CYCLES
    start, end = whole_cycles(reference, first_edge, POWER_CYCLES, REFERENCE_PERIOD)
    errors, counts = lock_figures(waves, vdd, start, end)
    powers = block_powers(waves, vdd, start, end)

    print(f"window_cycles = {POWER_CYCLES}")
    print(f"phase_error_ps_max = {worst_error(errors) * 1e12:.1f}")
    print(f"clk_out_per_fb_min = {int(np.min(counts))}")
    print(f"clk_out_per_fb_max = {int(np.max(counts))}")
    print(f"output_mhz = {window_frequency(waves, vdd, start, end) / 1e6:.3f}")
    for block in BLOCKS:
        print(f"{block}_mw = {powers[block] * 1e3:.4f}")
    for group, members in BUDGET_GROUPS.items():
        print(f"group_{group}_mw = {sum(powers[block] for block in members) * 1e3:.4f}")
    print("logic power not included: the flow bench prints it as flow.power_mw")
    print("monitor off: en held low in the top level")
    print(f"total_mw = {powers['total'] * 1e3:.4f}")
    print(f"run_cpu_s = {cpu_seconds() - before:.1f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")

    if worst_error(errors) > LOCK_TOLERANCE or np.any(counts != DIVISION):
        raise measure.MeasurementError("the loop was not in lock over the power window")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        sys.exit(1)
