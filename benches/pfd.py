"""Phase detector, hold, reset delay and sense flip-flop trim of the pfd cell, fed by refbuf."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth.measure import MeasurementError, crossings, worst  # noqa: E402
from venfracsynth.ngspice import corner_vdd, read_wrdata, run_deck, signoff_paths, write_setup  # noqa: E402
from venfracsynth.pfd import decision_bracket, pulse, pulse_balance, transition_time  # noqa: E402

DECK = Path(__file__).resolve().parent / "pfd.sp"
PERIOD = 10e-9
START = 5e-9
EDGE = 100e-12
MID = 128
PS = 1e-12

OFFSETS = [-500, -200, -50, 0, 50, 200, 500]
TRIM_CODES = [0, 1, 64, 127, 128, 129, 192, 254, 255]
SEARCH_CODES = [0, MID, 255]


class Cycle:
    def __init__(self, offset, code=MID, hold=False):
        self.offset = offset
        self.code = code
        self.hold = hold


def pwl(points):
    return " ".join(f"{time:.15g} {value:.6g}" for time, value in points)


def stimulus(cycles, vdd):
    # every source is inverted by its kit inverter
    ref = [(0.0, vdd)]
    fb = [(0.0, vdd)]

    # hold is high at the operating point and falls before the first cycle, so both flip-flops start
    # reset as they do in the loop; with hold low the operating point can leave qb_u and qb_d half way
    hold = [(0.0, 0.0)]
    trims = [[(0.0, vdd)] for _ in range(8)]

    def pulse(points, start):
        points += [(start, vdd), (start + EDGE, 0.0), (start + PERIOD / 2, 0.0), (start + PERIOD / 2 + EDGE, vdd)]

    def level(points, time, value):
        if points[-1][1] != value:
            points += [(time, points[-1][1]), (time + EDGE, value)]

    for index, cycle in enumerate(cycles):
        start = START + index * PERIOD
        change = start - PERIOD / 4
        level(hold, change, 0.0 if cycle.hold else vdd)
        for bit in range(8):
            level(trims[bit], change, 0.0 if (cycle.code >> bit) & 1 else vdd)
        pulse(ref, start)
        pulse(fb, start + cycle.offset)
    stop = START + len(cycles) * PERIOD
    lines = [f"vref_source ref_source 0 pwl({pwl(ref)})",
             f"vfb_source fb_source 0 pwl({pwl(fb)})",
             f"vhold_source hold_source 0 pwl({pwl(hold)})"]
    lines += [f"vtrim_source{bit} trim_source{bit} 0 pwl({pwl(points)})" for bit, points in enumerate(trims)]
    lines.append(f".tran 20p {stop:.15g} 0 100p")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.skew = 0.0
        self.ref_to_sign = []
        self.clock_to_sign = []
        self.near_point = []
        self.samples = {}

    def run(self, cycles, name):
        (self.folder / "stimulus.spice").write_text(stimulus(cycles, self.vdd))
        run_deck(DECK, self.folder, log_name=f"{name}.log")
        path = self.folder / "waves.txt"
        waves = read_wrdata(path)
        path.rename(self.folder / f"{name}.txt")
        results = analyse(waves, cycles, self.vdd)
        for result in results:
            if result.sign_edge is not None:
                self.clock_to_sign.append(result.sign_edge - result.clock)
                self.ref_to_sign.append(result.sign_edge - result.ref)
                self.near_point.append(name.startswith("search"))
        return waves, results

    def at_pins(self, offsets, **options):
        return [Cycle(offset - self.skew, **options) for offset in offsets]


def first(times, low, high):
    inside = times[(times >= low) & (times < high)]
    return inside[0] if inside.size else None


class Result:
    pass


def analyse(waves, cycles, vdd):
    time = waves["time"]
    edge = {}
    for node in ("ref", "fb", "sign", "xpfd.ck", "xpfd.op", "xpfd.on"):
        for kind in ("rise", "fall"):
            edge[node, kind] = crossings(time, waves[f"v({node})"], vdd / 2, kind)
    results = []
    for index, cycle in enumerate(cycles):
        start = START + index * PERIOD
        low, high = start - 2e-9, start + PERIOD / 2 - 1e-9
        result = Result()
        result.cycle = cycle
        result.ref = first(edge["ref", "rise"], low, high)
        result.fb = first(edge["fb", "rise"], low, high)
        result.clock = first(edge["xpfd.ck", "rise"], low, high)
        if result.ref is None or result.fb is None or result.clock is None:
            raise MeasurementError(f"cycle {index}: ref, fb or the sense clock did not rise")
        result.pin_offset = result.fb - result.ref
        result.pulses = {name: pulse(time, waves[f"v({name})"], vdd / 2, low, high, "low" if name.endswith("_b") else "high")
                         for name in ("up", "up_b", "dn", "dn_b")}

        # the latch node that falls first carries the decision: on falls when fb was early
        falls = {node: first(edge[f"xpfd.{node}", "fall"], result.clock, result.clock + 3e-9) for node in ("on", "op")}
        decided = [node for node in falls if falls[node] is not None]
        if decided:
            node = min(decided, key=lambda name: falls[name])
            result.decision = 1 if node == "on" else 0
            result.resolve = falls[node] - result.clock
        else:
            result.decision, result.resolve = None, None
        changes = [first(edge["sign", kind], result.clock, result.clock + 3e-9) for kind in ("rise", "fall")]
        changes = [value for value in changes if value is not None]
        result.sign_edge = min(changes) if changes else None
        results.append(result)
    return results


def width(edges):
    return None if edges is None else edges[1] - edges[0]


def report(name, value, scale=1 / PS, digits=2):
    print(f"{name} = {value * scale:.{digits}f}")


def calibrate(bench):
    _, results = bench.run([Cycle(0.0)], "calibrate")
    bench.skew = float(np.mean([result.pin_offset for result in results]))


def core(bench):
    offsets = [value * PS for value in OFFSETS]
    cycles = bench.at_pins(offsets)
    cycles += bench.at_pins([-300 * PS, 0.0, 300 * PS], hold=True)
    cycles += bench.at_pins([-300 * PS, 300 * PS])
    waves, results = bench.run(cycles, "core")
    vdd = bench.vdd

    # pulse widths against offset
    rows = results[:len(offsets)]
    if any(result.pulses[name] is None for result in rows for name in result.pulses):
        raise MeasurementError("an output pulse is missing outside hold")
    pin = np.array([result.pin_offset for result in rows])
    up = np.array([width(result.pulses["up"]) for result in rows])
    dn = np.array([width(result.pulses["dn"]) for result in rows])
    for result, up_width, dn_width in zip(rows, up, dn):
        print(f"offset {result.pin_offset / PS:8.1f} ps: up {up_width / PS:7.1f} ps, dn {dn_width / PS:7.1f} ps")
    slope, balance, residual = pulse_balance(pin, up, dn)
    report("pulse_gain", slope, 1, 4)
    report("pulse_linearity_ps", residual)
    report("pfd_balance_ps", balance)
    report("min_pulse_ps", float(np.min(np.minimum(up, dn))))
    report("max_min_pulse_ps", float(np.max(np.minimum(up, dn))))

    # each output against its complement, at both edges
    for true, complement in (("up", "up_b"), ("dn", "dn_b")):
        for side, label in ((0, "on"), (1, "off")):
            skews = [result.pulses[complement][side] - result.pulses[true][side] for result in rows]
            report(f"{true}_skew_{label}_ps", worst(skews))

    # reset delay from the later flip-flop to the reset node
    time = waves["time"]
    reset = crossings(time, waves["v(xpfd.rst)"], vdd / 2, "rise")
    stored = {side: crossings(time, waves[f"v(xpfd.qb_{side})"], vdd / 2, "fall") for side in ("u", "d")}
    delays = []
    for result in rows:
        later = max(first(stored[side], result.ref - 1.5e-9, result.ref + 1.5e-9) for side in ("u", "d"))
        delays.append(first(reset, later, later + 1e-9) - later)
    report("reset_delay_ps", float(np.mean(delays)))

    # hold, then a clean start on release
    held = results[len(offsets):len(offsets) + 3]
    print(f"hold_pulses = {sum(1 for result in held for name in ('up', 'dn') if result.pulses[name] is not None)}")
    errors = []
    for result in results[len(offsets) + 3:]:
        up_width, dn_width = width(result.pulses["up"]), width(result.pulses["dn"])
        if up_width is None or dn_width is None:
            raise MeasurementError("no pulse after hold was released")
        errors.append(up_width - dn_width - slope * (result.pin_offset - balance))
    report("release_error_ps", worst(errors))

    # supply power and reference edges
    for name, node in (("refbuf_power_uw", "vdd_refbuf"), ("pfd_power_uw", "vdd_pfd")):
        current = -np.trapezoid(waves[f"i({node})"], time) / (time[-1] - time[0])
        report(name, current * vdd, 1e6, 1)
    for name in ("ref_in", "ref", "fb"):
        for edge in ("rise", "fall"):
            value = transition_time(time, waves[f"v({name})"], 0.1 * vdd, 0.9 * vdd, edge, index=1)
            report(f"{name}_{edge}_ps", value, digits=1)
    return balance


def trim(bench):
    # fb stays well late of the sense clock, so the reset activity is the same in every cycle
    cycles = bench.at_pins([1e-9] * len(TRIM_CODES))
    for cycle, code in zip(cycles, TRIM_CODES):
        cycle.code = code
    _, results = bench.run(cycles, "trim")
    delay = {result.cycle.code: result.clock - result.ref for result in results}
    for code in TRIM_CODES:
        print(f"trim {code:3d}: sense clock {delay[code] / PS:8.2f} ps after ref")
    steps = [delay[high] - delay[low] for low, high in zip(TRIM_CODES[:-1], TRIM_CODES[1:]) if high - low == 1]
    report("trim_step_ps", max(steps))
    report("trim_step_min_ps", min(steps))
    return delay


def search(bench, brackets, points, name):
    """One run that narrows a bracket of pin offsets around each code's decision point."""
    plan = [(code, offset) for code, (low, high) in brackets.items()
            for offset in np.linspace(low, high, points + 2)[1:-1]]
    cycles = bench.at_pins([offset for _, offset in plan])
    for cycle, (code, _) in zip(cycles, plan):
        cycle.code = code
    _, results = bench.run(cycles, name)
    for code, (low, high) in brackets.items():
        rows = [(result.cycle.offset + bench.skew, result) for result in results if result.cycle.code == code]
        early, late = decision_bracket([offset for offset, _ in rows], [result.decision for _, result in rows])
        brackets[code] = (low if early is None else early, high if late is None else late)
        bench.samples.setdefault(code, []).extend(rows)
    return brackets


def at_pin(bench, code, planned):
    """Planned offset corrected by the pin offsets measured in the cycles nearest to it."""
    rows = sorted(bench.samples[code], key=lambda row: abs(row[0] - planned))[:4]
    return planned + float(np.mean([result.pin_offset - offset for offset, result in rows]))


def resolution(bench, point):
    rows = sorted(((offset - point, result) for offset, result in bench.samples[MID]), key=lambda row: row[0])
    for distance, result in rows:
        print(f"offset {distance / PS:+9.3f} ps from the decision point: decides {result.decision}"
              f" {result.resolve / PS:6.1f} ps after the sense clock")

    # the runs of the search must agree with each other as well
    decision_bracket([distance for distance, _ in rows], [result.decision for _, result in rows])
    nominal = float(np.median([result.resolve for distance, result in rows if abs(distance) >= 5 * PS]))
    report("sense_resolve_ps", nominal)
    report("sense_slowest_ps", max(result.resolve for _, result in rows))

    # band of offsets where the latch takes more than twice its nominal time
    slow = [distance for distance, result in rows if result.resolve > 2 * nominal]
    report("sense_slow_band_ps", max(slow) - min(slow) if slow else 0.0)
    near = [(abs(distance), result.resolve) for distance, result in rows if 0.05 * PS < abs(distance) < 5 * PS]
    if len(near) >= 3:
        slope = np.polyfit(np.log([distance for distance, _ in near]), [value for _, value in near], 1)[0]
        report("sense_tau_ps", -slope)


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    write_setup(folder, header, netlist, extra=[f'.include "{library}"'])
    bench = Bench(folder, vdd)

    calibrate(bench)
    balance = core(bench)
    delay = trim(bench)

    # decision point at the mid code, then at the ends from where the clock delay puts them
    brackets = search(bench, {MID: (balance - 80 * PS, balance + 80 * PS)}, 4, "search0")
    guess = sum(brackets[MID]) / 2
    for code in SEARCH_CODES:
        if code != MID:
            brackets[code] = (guess + delay[code] - delay[MID] - 20 * PS, guess + delay[code] - delay[MID] + 20 * PS)
    brackets = search(bench, brackets, 4, "search1")
    brackets = search(bench, brackets, 4, "search2")
    brackets = search(bench, {MID: brackets[MID]}, 7, "search3") | {code: brackets[code] for code in SEARCH_CODES if code != MID}
    planned = {code: sum(brackets[code]) / 2 for code in SEARCH_CODES}
    points = {code: at_pin(bench, code, planned[code]) for code in SEARCH_CODES}
    for code in SEARCH_CODES:
        print(f"trim {code:3d}: decides at {points[code] / PS:8.2f} ps, within {(brackets[code][1] - brackets[code][0]) / PS:.2f} ps")
    report("sense_offset_ps", points[MID] - balance)
    report("trim_range_low_ps", points[0] - points[MID])
    report("trim_range_high_ps", points[255] - points[MID])
    report("trim_range_ps", min(points[MID] - points[0], points[255] - points[MID]))

    resolution(bench, planned[MID])
    far = [value for value, near in zip(bench.clock_to_sign, bench.near_point) if not near]
    if not far:
        raise MeasurementError("sign never changed")
    report("clk_to_q_ps", float(np.median(far)))
    report("clk_to_q_max_ps", max(bench.clock_to_sign))
    report("ref_to_sign_ps", float(np.median(bench.ref_to_sign)))


if __name__ == "__main__":
    main()
