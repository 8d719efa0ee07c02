#!/usr/bin/env python3
"""Command bench for the DTC."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from venfracsynth import dtc, measure, ngspice  # noqa: E402

TVCO_800 = 1.25e-9
TVCO_400 = 2.5e-9
INL_LIMIT = 1.0
GAIN_RANGE_MIN = 5.2
GAIN_STEP_LIMIT = 0.01
POWER_LIMIT_W = 1e-3
CARRY_GAINS = [gain for step in range(64, max(dtc.COARSE_GAINS) + 1, 64) for gain in (step - 1, step)]
STEPS_FILE = "gain_steps.json"
STEPS_DATA = dtc.ROOT / "venfracsynth" / "data" / "dtc_gain_steps.json"

# mismatch moves the 799 MHz code by up to about 25 codes from the nominal curve's, so the search first
# measures a code this far either side of it, which gives the sample's slope as well as its offset
SEARCH_SPAN = 12
# the nominal curve is the tt one; the span is centred this far from its guess at the other corners, by
# the 799 MHz codes of the extraction without mismatch
CORNER_SHIFT = {"ss": 10, "ff": 3}
# the shape through those two codes put the crossing within 0.2 of a code in the five runs tried, so a
# crossing predicted this close to a code has that code measured alone, and one further from every code
# has the two codes around it measured
SEARCH_MARGIN = 0.3


def pulse_widths(time, value, level, period, start=None):
    """High time of every pulse that rises at or after start, up to the falling crossing after it."""
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasurementError("period must be positive")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if rises.size == 0:
        raise measure.MeasurementError("no pulse")
    place = np.searchsorted(falls, rises, side="right")
    if np.any(place >= falls.size):
        raise measure.MeasurementError("a pulse is still high at the end of the run")
    widths = falls[place] - rises
    if np.any(widths >= period):
        raise measure.MeasurementError("a pulse is high for a whole period")
    return widths


def print_fb_pulse(wave, vdd):
    """Narrowest and widest fb pulse after the second div edge, the first following the operating point."""
    for name in ("time", "v(div)", "v(fb)"):
        if name not in wave:
            raise measure.MeasurementError(f"waveform lacks {name}")
    edges = measure.crossings(wave["time"], wave["v(div)"], 0.5 * vdd, "rise")
    if edges.size < 2:
        raise measure.MeasurementError("fewer than two div edges")
    widths = pulse_widths(wave["time"], wave["v(fb)"], 0.5 * vdd, dtc.PERIOD, start=edges[1])
    print(f"fb_pulse_ns = {np.min(widths) * 1e9:.3f}")
    print(f"fb_pulse_widest_ns = {np.max(widths) * 1e9:.3f}")
    return widths


def check_latch_reset(wave, vdd):
    """The start latch's q at the operating point, which the decks' nodeset holds low."""
    if "v(xdtc.q)" not in wave:
        raise measure.MeasurementError("waveform lacks v(xdtc.q)")
    start = float(wave["v(xdtc.q)"][0])
    if not start < 0.1 * vdd:
        raise measure.MeasurementError(f"start latch not reset at the operating point (q at {start:.3f} V)")
    return start


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def full_sweep(header, netlist, folder, vdd):
    failures = []

    # gain dac: coarse codes and every carry into bits 6 to 8
    gains = sorted(set(dtc.COARSE_GAINS + CARRY_GAINS))
    scales = dtc.fullscales(folder / "gain", header, netlist, gains, vdd)
    values = np.array([scales[gain] for gain in gains])
    monotonic = bool(np.all(np.diff(values) > 0))
    per_code = (values[1:] / values[:-1]) ** (1 / np.diff(gains)) - 1
    carry_steps = [scales[gain] / scales[gain - 1] - 1 for gain in CARRY_GAINS[1::2]]
    top = max(gains)
    gain_range = scales[top] / scales[0]
    print(f"fullscale_ps_gain0 = {scales[0] * 1e12:.1f}")
    print(f"fullscale_ps_gain{top} = {scales[top] * 1e12:.1f}")
    print(f"gain_range = {gain_range:.3f}")
    print(f"gain_monotonic = {int(monotonic)}")
    print(f"gain_carry_step_pct_max = {100 * max(carry_steps):.3f}")
    print(f"gain_carry_step_pct_min = {100 * min(carry_steps):.3f}")
    print(f"gain_step_pct_max = {100 * np.max(per_code):.3f}")
    if not monotonic:
        failures.append("gain dac not monotonic")
    if gain_range < GAIN_RANGE_MIN:
        failures.append(f"gain range {gain_range:.2f} below {GAIN_RANGE_MIN}")
    if scales[0] > dtc.FULL_CODE / 256 * TVCO_800 or scales[top] < dtc.FULL_CODE / 256 * TVCO_400:
        failures.append("full scale range misses 1.25 to 2.5 ns")

    # preset for 800 MHz, then the code sweep
    preset = dtc.gain_preset(folder / "preset", header, netlist, TVCO_800, vdd, known=scales)
    print(f"preset_gain = {preset['gain']}")
    print(f"preset_fullscale_ps = {preset['fullscale_s'] * 1e12:.2f}")

    # one settling period, the sweep, then large jumps to show the code settles in one period
    codes = [0] + list(range(dtc.FULL_CODE + 1)) + [0, dtc.FULL_CODE, 0]
    delays, power, wave = dtc.sweep(folder / "sweep", header, netlist, preset["gain"], codes, vdd)
    table = delays[1:dtc.FULL_CODE + 2] - delays[1]
    for code, delay in enumerate(table):
        print(f"delay_ps_code{code} = {delay * 1e12:.3f}")
    inl, lsb = measure.inl_lsb(table)
    dnl = dtc.dnl_lsb(table)
    settle = np.array([delays[-3] - delays[1], delays[-2] - delays[dtc.FULL_CODE + 1], delays[-1] - delays[1]])
    print(f"base_delay_ps = {delays[1] * 1e12:.1f}")
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"fullscale_ps = {table[-1] * 1e12:.2f}")
    print(f"inl_lsb = {measure.worst(inl):.3f}")
    print(f"dnl_lsb = {measure.worst(dnl):.3f}")
    print(f"settle_ps = {measure.worst(settle) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    if abs(measure.worst(inl)) > INL_LIMIT:
        failures.append("inl above 1 lsb")
    if np.any(dnl <= -1):
        failures.append("delay not monotonic in code")
    if power > POWER_LIMIT_W:
        failures.append("power above 1 mW")

    # edge rates: fb output and the slowest starved ramp (first cell, fully loaded)
    rise = dtc.transition_times(wave["time"], wave["v(fb)"], 0.1 * vdd, 0.9 * vdd, "rise")
    fall = dtc.transition_times(wave["time"], wave["v(fb)"], 0.1 * vdd, 0.9 * vdd, "fall")
    ramp = dtc.transition_times(wave["time"], wave["v(xdtc.x_c7a)"], 0.4, 0.6, "rise")
    print(f"fb_rise_ps = {np.mean(rise) * 1e12:.1f}")
    print(f"fb_fall_ps = {np.mean(fall) * 1e12:.1f}")
    print(f"ramp_v_per_ns_slowest = {0.2 / np.max(ramp) * 1e-9:.3f}")
    print(f"ramp_v_per_ns_fastest = {0.2 / np.min(ramp) * 1e-9:.3f}")
    print_fb_pulse(wave, vdd)
    check_latch_reset(wave, vdd)
    return failures


def span_crossing(scales, target):
    """Code, with its fraction, where the unit-count shape through two measured codes meets target."""
    return span_fit(scales, target)[0]


def span_fit(scales, target):
    """Crossing of the unit-count shape through two measured codes, and that shape's log full scale a code there."""
    low, high = sorted(scales)
    codes = np.arange(dtc.GAIN_CODES)
    shape = dtc._dac_shape(codes)
    slope = np.log(scales[high] / scales[low]) / (shape[high] - shape[low])
    if not (np.isfinite(slope) and slope > 0):
        raise measure.MeasurementError(f"full scale does not rise from gain {low} to gain {high}")
    model = np.log(scales[low]) + slope * (shape - shape[low])
    crossing = float(np.interp(np.log(target), model, codes))
    per_code = slope * float(np.interp(crossing, codes, np.gradient(shape)))
    return crossing, per_code


def search_window(crossing, top=dtc.GAIN_CODES - 1):
    """The two codes around a predicted crossing."""
    low = min(max(int(np.floor(crossing)), 0), top - 1)
    return [low, low + 1]


def gain_search(folder, header, netlist, tvco_s, vdd):
    """Gain code whose full scale is closest to 255/256 of tvco_s, in two runs of the gain deck as a rule.

    The first run takes the codes SEARCH_SPAN either side of the nominal curve's guess. A crossing that the
    unit-count shape through them predicts within SEARCH_MARGIN of a code has that code measured alone,
    and it is the answer when its full scale lies within SEARCH_MARGIN of a code from the target along the
    shape's slope. Any other crossing has the two codes around it measured. dtc.gain_preset goes on from
    there with the neighbour towards the target, or with pairs of codes, until two adjacent codes bracket it.
    """
    target = dtc.FULL_CODE / 2**dtc.CODE_BITS * tvco_s
    top = dtc.GAIN_CODES - 1
    nominal, _ = dtc._model_guess({}, target)
    nominal += CORNER_SHIFT.get(os.environ.get("SIGNOFF_CORNER", ""), 0)
    span = sorted({min(max(nominal + step, 0), top) for step in (-SEARCH_SPAN, SEARCH_SPAN)})
    scales = dtc.fullscales(Path(folder) / "span", header, netlist, span, vdd)
    crossing, per_code = span_fit(scales, target)
    nearest = min(max(int(np.round(crossing)), 0), top)
    if abs(crossing - nearest) >= SEARCH_MARGIN:
        return dtc.gain_preset(folder, header, netlist, tvco_s, vdd, known=scales,
                               anchors=search_window(crossing, top))
    if nearest not in scales:
        scales.update(dtc.fullscales(Path(folder) / "nearest", header, netlist, [nearest], vdd))
    offset = code_offset(scales[nearest], target, per_code)
    if abs(offset) <= SEARCH_MARGIN:
        return {"gain": nearest, "fullscale_s": scales[nearest], "lsb_s": scales[nearest] / dtc.FULL_CODE,
                "scales": scales}
    step = 1 if offset > 0 else -1
    return dtc.gain_preset(folder, header, netlist, tvco_s, vdd, known=scales,
                           anchors=[min(max(nearest + step, 0), top)])


def code_offset(fullscale, target, per_code):
    """Codes from the one whose full scale was measured to the target, along the local slope."""
    if not (fullscale > 0 and per_code > 0):
        raise measure.MeasurementError("full scale and slope must be positive")
    return float(np.log(target / fullscale) / per_code)


def inl_measurement(folder, header, netlist, vdd, tvco_s=dtc.TVCO_799):
    """dtc.inl_measurement with the bench's own gain search."""
    folder = Path(folder)
    preset = gain_search(folder / "preset", header, netlist, tvco_s, vdd)
    run = folder / "inl"
    delays, power = dtc.inl_run(run, header, netlist, preset["gain"], vdd)
    found = {"preset": preset, "delays": delays, "power_w": power, "waves": run / "dtc_sweep.txt"}
    try:
        found.update(dtc.weighted_inl(delays))
    except dtc.AdditivityError as error:
        found.update(error.result)
        raise dtc.AdditivityError(str(error), found) from None
    return found


def fast_inl(header, netlist, folder, vdd):
    failures = []
    for old in (folder / "inl").glob("inl*/dtc_sweep.txt"):
        old.unlink()
    try:
        found = inl_measurement(folder / "inl", header, netlist, vdd, dtc.TVCO_799)
    except dtc.AdditivityError as error:
        found = error.result
        failures.append(str(error))

    # gain search
    preset = found["preset"]
    print(f"preset_gain = {preset['gain']}")
    print(f"preset_fullscale_ps = {preset['fullscale_s'] * 1e12:.2f}")
    print(f"gain_codes_run = {len(preset['scales'])}")

    # weights, checks and the INL they give
    for bit, weight in enumerate(found["weights_s"]):
        print(f"weight_ps_bit{bit} = {weight * 1e12:.3f}")
    for code, error in found["checks_lsb"].items():
        print(f"check_lsb_code{code} = {error:.3f}")
    inl = found["inl_lsb"]
    worst_code = int(np.argmax(np.abs(inl)))
    print(f"base_delay_ps = {found['base_s'] * 1e12:.1f}")
    print(f"lsb_ps = {found['lsb_s'] * 1e12:.4f}")
    print(f"fullscale_ps = {found['lsb_s'] * dtc.FULL_CODE * 1e12:.2f}")
    print(f"inl_signed_lsb = {inl[worst_code]:.3f}")
    print(f"inl_code = {worst_code}")
    print(f"inl_lsb = {abs(inl[worst_code]):.3f}")
    print(f"power_mw = {found['power_w'] * 1e3:.4f}")

    # the sense flip-flop samples the level of fb, so its pulse must outlast the largest early error
    wave = ngspice.read_wrdata(found["waves"])
    print_fb_pulse(wave, vdd)
    check_latch_reset(wave, vdd)
    return failures


def gain_mismatch(header, netlist, folder, vdd):
    gains = dtc.carry_gains()
    scales = dtc.fullscales(folder / "gain", header, netlist, gains, vdd)
    steps = dtc.one_code_steps(scales)
    for gain in gains:
        print(f"fullscale_ps_gain{gain} = {scales[gain] * 1e12:.2f}")
    for gain, step in steps.items():
        print(f"gain_step_pct_{gain} = {100 * step:.3f}")
    carries = [steps[carry] for carry in dtc.GAIN_CARRIES]
    worst = measure.worst(list(steps.values()))
    print(f"gain_carry_step_pct_max = {100 * max(carries):.3f}")
    print(f"gain_carry_step_pct_min = {100 * min(carries):.3f}")
    print(f"gain_step_pct_worst = {100 * worst:.3f}")

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
              "fullscale_s": {str(gain): scales[gain] for gain in gains},
              "step": {str(gain): step for gain, step in steps.items()}}
    (folder / STEPS_FILE).write_text(json.dumps(record, indent=1) + "\n")
    if abs(worst) > GAIN_STEP_LIMIT:
        return [f"a one-code step of {100 * worst:+.2f} % of the gain, over {100 * GAIN_STEP_LIMIT:.0f} %"]
    return []


def collect_gain_steps(folder, output, command):
    """Every sample's gain_steps.json under folder, by corner, into one data file."""
    corners = {}
    for path in sorted(Path(folder).rglob(STEPS_FILE)):
        record = json.loads(path.read_text())
        for key in ("corner", "seed", "fullscale_s", "step"):
            if key not in record:
                raise measure.MeasurementError(f"{path} lacks {key}")
        corners.setdefault(record["corner"], []).append(
            {"seed": record["seed"], "fullscale_s": record["fullscale_s"], "step": record["step"]})
    if not corners:
        raise measure.MeasurementError(f"no {STEPS_FILE} under {folder}")
    for samples in corners.values():
        samples.sort(key=lambda sample: int(sample["seed"]))
    data = {
        "generator": command,
        "source": "extracted layout, mismatch samples of signoff sim signoff/dtc.toml dtc_gain",
        "carries": dtc.GAIN_CARRIES,
        "step_limit": GAIN_STEP_LIMIT,
        "corners": corners,
    }
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(data, indent=1) + "\n")
    return data


def main(argv):
    parser = argparse.ArgumentParser(description="DTC bench, run by signoff")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--inl", action="store_true", help="gain search and INL from bit weights")
    mode.add_argument("--gain-mismatch", action="store_true", help="full scale around the gain DAC's carries")
    mode.add_argument("--collect-gain-steps", metavar="FOLDER",
                      help="gather the --gain-mismatch samples under FOLDER into the data file")
    parser.add_argument("--output", default=str(STEPS_DATA), help="data file for --collect-gain-steps")
    args = parser.parse_args(argv)

    if args.collect_gain_steps:
        command = " ".join(["python3", "benches/dtc.py"] + argv)
        data = collect_gain_steps(args.collect_gain_steps, args.output, command)
        for corner, samples in data["corners"].items():
            print(f"{corner}: {len(samples)} samples")
        return 0

    header, netlist, folder = ngspice.signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = ngspice.corner_vdd()
    started = cpu_seconds()
    if args.inl:
        failures = fast_inl(header, netlist, folder, vdd)
    elif args.gain_mismatch:
        failures = gain_mismatch(header, netlist, folder, vdd)
    else:
        failures = full_sweep(header, netlist, folder, vdd)
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    if failures:
        print("FAIL: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
