#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from venfracsynth import counting, measure
from venfracsynth.ngspice import ROOT, SimulationError, corner_vdd, read_wrdata, run_deck, signoff_paths, write_setup
from venfracsynth.osc import cell_library, mean_power

DECK = ROOT / "benches" / "divider.sp"
LEVELS = ["spice/counters.spice"]

NOMINAL_HZ = 800e6
NOMINAL_LAG_S = 3e-9
NOMINAL_STEPS = 200
# static cases first, then the 15/16 alternation of the 799 MHz channel
NOMINAL_PATTERN = [8, 8, 9, 15, 16, 16, 15, 16, 15, 16]

SWEEP_HZ = [1.5e9, 2.0e9, 2.5e9]
SWEEP_STEPS = 50
SWEEP_LAG_PERIODS = 2.5
SWEEP_PATTERN = [8, 16, 9, 15, 10, 14, 11, 13, 12]

# below the ring's lowest band at every corner, so the dynamic nodes hold longest here
SLOW_HZ = 200e6
SLOW_PATTERN = [8, 9, 16]

# the first div edge comes within 8 prescaler cycles of any starting state
START_PERIODS = 24


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def word(ratio):
    program, swallow = divmod(ratio, 2)
    return [(program >> bit) & 1 for bit in range(4)] + [swallow]


def write_states(path, pattern):
    lines = []
    for index, ratio in enumerate(pattern):
        levels = " ".join("1s" if bit else "0s" for bit in word(ratio))
        following = (index + 1) % len(pattern)
        lines.append(f"{index} {levels} 0 -> {following}")
        lines.append(f"{index} {levels} 1 -> {following}")
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, header, netlist, frequency, pattern, lag, steps):
    """One run; returns edge times, the ratio each division cycle was given and the supply current."""
    vdd = corner_vdd()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / frequency
    stop = (START_PERIODS + sum(pattern) + 2) * period
    write_states(folder / "states.txt", pattern)
    extra = [f'.include "{cell_library()}"', f".csparam run_step={period / steps:.4g}", f".csparam run_stop={stop:.4g}"]
    write_setup(folder, header, netlist, levels=LEVELS,
                params={"period": f"{period:.6g}", "lag": f"{lag:.4g}"}, extra=extra)
    (folder / "divider.dat").unlink(missing_ok=True)
    run_deck(DECK, folder)
    data = read_wrdata(folder / "divider.dat")
    time_s = data["time"]
    supply = float(np.median(data["v(sup)"]))
    if abs(supply - vdd) > 1e-3:
        raise SimulationError(f"simulated supply {supply} V is not the corner's {vdd} V")

    clock = measure.crossings(time_s, data["v(clk)"], vdd / 2, "rise")
    prescaled = measure.crossings(time_s, data["v(in)"], vdd / 2, "rise")
    divided = measure.crossings(time_s, data["v(div)"], vdd / 2, "rise")
    if clock.size < 0.9 * stop / period:
        raise SimulationError(f"the bench clock has {clock.size} edges at {frequency / 1e6:.0f} MHz")

    # a div edge before the first or after the last clock edge bounds no countable cycle
    divided = divided[(divided > clock[0]) & (divided < clock[-1])]

    result = {"time": time_s, "current": data["i(vsense)"], "clock": clock, "prescaled": prescaled,
              "divided": divided, "counts": np.array([], dtype=int), "ratios": np.array([], dtype=int)}
    if divided.size >= 2:
        bits = [counting.logic_levels(time_s, data[f"v({name})"], divided[:-1], vdd)
                for name in ("p0", "p1", "p2", "p3", "s")]
        program = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
        result["ratios"] = 2 * program.astype(int) + bits[4].astype(int)
        result["counts"] = counting.clock_counts(clock, divided)
    result["missing"] = max(0, len(pattern) - result["counts"].size)
    result["errors"] = int(np.sum(result["counts"] != result["ratios"])) + result["missing"]
    return result


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    wall = time.monotonic()

    # counting, delay and power at 800 MHz
    nominal = simulate(folder / "nominal", header, netlist, NOMINAL_HZ, NOMINAL_PATTERN,
                       NOMINAL_LAG_S, NOMINAL_STEPS)
    given = list(nominal["ratios"][:len(NOMINAL_PATTERN)])
    if nominal["missing"] == 0 and given != NOMINAL_PATTERN:
        raise SimulationError(f"the sequencer gave {given}, not {NOMINAL_PATTERN}")
    divided = nominal["divided"]
    if divided.size < 2:
        raise measure.MeasurementError("div has fewer than two rising edges at 800 MHz")
    to_div = counting.latest_before(nominal["prescaled"], divided)
    to_prescaled = counting.latest_before(nominal["clock"], divided - to_div)
    delays = to_prescaled + to_div
    for ratio, count in zip(nominal["ratios"], nominal["counts"]):
        print(f"# ratio {ratio} counted {count}")
    print(f"cycles_checked = {nominal['counts'].size}")
    print(f"count_errors = {nominal['errors']}")
    print(f"first_div_clock_cycles = {np.searchsorted(nominal['clock'], divided[0])}")
    print(f"div_delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"div_delay_spread_ps = {(np.max(delays) - np.min(delays)) * 1e12:.2f}")
    print(f"prescaler_delay_ps = {np.mean(to_prescaled) * 1e12:.1f}")

    # power over the two N = 16 cycles, the integer channel at 800 MHz
    sixteen = [index for index in range(1, len(NOMINAL_PATTERN)) if NOMINAL_PATTERN[index - 1:index + 1] == [16, 16]]
    if not sixteen or sixteen[0] + 1 >= divided.size:
        raise measure.MeasurementError("no complete N = 16 cycles for the power figure")
    first = sixteen[0] - 1
    print(f"power_mw = {mean_power(nominal['time'], nominal['current'], vdd, divided[first], divided[first + 2]) * 1e3:.4f}")
    print(f"power_alternating_mw = {mean_power(nominal['time'], nominal['current'], vdd, divided[-5], divided[-1]) * 1e3:.4f}")

    # slowest clock
    slow = simulate(folder / "slow", header, netlist, SLOW_HZ, SLOW_PATTERN, NOMINAL_LAG_S, SWEEP_STEPS)
    print(f"slow_cycles_checked = {slow['counts'].size}")
    print(f"slow_count_errors = {slow['errors']}")

    # short sweep for the highest clock that divides every ratio from 8 to 16
    fmax = 0.0
    for frequency in SWEEP_HZ:
        try:
            point = simulate(folder / f"sweep_{frequency / 1e6:.0f}", header, netlist, frequency, SWEEP_PATTERN,
                             SWEEP_LAG_PERIODS / frequency, SWEEP_STEPS)
            failed = point["errors"]
        except measure.MeasurementError as error:
            if fmax == 0.0:
                raise
            print(f"# {frequency / 1e6:.0f} MHz: {error}")
            failed = 1
        print(f"# {frequency / 1e6:.0f} MHz: {failed} cycles wrong")
        if failed:
            break
        fmax = frequency
    print(f"fmax_mhz = {fmax / 1e6:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    main()
