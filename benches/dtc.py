#!/usr/bin/env python3
"""Command bench for the DTC."""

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
POWER_LIMIT_W = 1e-3
COARSE_GAINS = [0, 128, 256, 384, 511]
CARRY_GAINS = [gain for step in range(64, 512, 64) for gain in (step - 1, step)]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    header, netlist, folder = ngspice.signoff_paths()
    vdd = ngspice.corner_vdd()
    started = cpu_seconds()
    failures = []

    # gain dac: coarse codes and every carry into bits 6 to 8
    gains = sorted(set(COARSE_GAINS + CARRY_GAINS))
    scales = dtc.fullscales(folder / "gain", header, netlist, gains, vdd)
    values = np.array([scales[gain] for gain in gains])
    monotonic = bool(np.all(np.diff(values) > 0))
    per_code = (values[1:] / values[:-1]) ** (1 / np.diff(gains)) - 1
    carry_steps = [scales[gain] / scales[gain - 1] - 1 for gain in CARRY_GAINS[1::2]]
    gain_range = scales[511] / scales[0]
    print(f"fullscale_ps_gain0 = {scales[0] * 1e12:.1f}")
    print(f"fullscale_ps_gain511 = {scales[511] * 1e12:.1f}")
    print(f"gain_range = {gain_range:.3f}")
    print(f"gain_monotonic = {int(monotonic)}")
    print(f"gain_carry_step_pct_max = {100 * max(carry_steps):.3f}")
    print(f"gain_carry_step_pct_min = {100 * min(carry_steps):.3f}")
    print(f"gain_step_pct_max = {100 * np.max(per_code):.3f}")
    if not monotonic:
        failures.append("gain dac not monotonic")
    if gain_range < GAIN_RANGE_MIN:
        failures.append(f"gain range {gain_range:.2f} below {GAIN_RANGE_MIN}")
    if scales[0] > dtc.FULL_CODE / 256 * TVCO_800 or scales[511] < dtc.FULL_CODE / 256 * TVCO_400:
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

    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    if failures:
        print("FAIL: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
