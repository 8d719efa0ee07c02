#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth.measure import (  # noqa: E402
    MeasurementError, crossings, duty_cycle, monitor_code, monitor_duty_pct, monitor_flag)
from venfracsynth.ngspice import SimulationError, corner_vdd, read_wrdata, signoff_paths, write_setup  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["spice/monitor.spice"]

CLOCK_HZ = 800e6
CLOCK_PERIOD = 1 / CLOCK_HZ
REFERENCE_PERIOD = 20e-9
SETTLE_CYCLES = 3
INTEGRATE_CYCLES = 1
WINDOW_PERIODS = round(INTEGRATE_CYCLES * REFERENCE_PERIOD / CLOCK_PERIOD)
WINDOW_LOW, WINDOW_HIGH = 48, 80

# the logic's outputs switch with 100 ps edges; the first comparison follows SETTLE_CYCLES reference
# cycles of reset after en rises, as the search's RESET state holds it
EN_RISE = 1e-9
FIRST_START = EN_RISE + SETTLE_CYCLES * REFERENCE_PERIOD
START = 1e-9
EDGE = 100e-12
# the kit inverter between each source and its pin delays the edge by about this much
DRIVER_DELAY = 30e-12
# the reference edges reach start this long before a clk rise, the case of the design review that a
# latch fired on the reference edge gets wrong; MONITOR_EDGE_NS moves them
EDGE_BEFORE_RISE = float(os.environ.get("MONITOR_EDGE_NS", "0.66")) * 1e-9
# the latch fires one clk period after the window closes; cmp is read this long after start rises
READ_DELAY = 3.5e-9
# the window may differ from whole periods by its gate's rise and fall delays, tens of ps, but never by a period
WINDOW_TOLERANCE = 0.2
# breakpoints every 15 ps from 0.1 ns before to 0.5 ns after the clk rise that fires the latch
GRID_START, GRID_STEP, GRID_POINTS = -0.1e-9, 15e-12, 40

CLOCK_EDGE = 100e-12
CLOCK_RUN = 8e-9
CLOCK_STEPS = 3
CLOCK_TOLERANCE = 0.1
CLOCK_LIMIT = 0.5
CLOCK_SETTLE = 2e-9
IMON_RANGE = (7e-6, 14e-6)

FATAL = re.compile(r"(^error|\berror:|could not find a valid modelname|unknown subckt|timestep too small|"
                   r"singular matrix|no such vector|fatal|failed!|unable to open)", re.IGNORECASE | re.MULTILINE)


class Search:
    """The monitor search of the logic, one latch decision at a time.

    It keeps the logic's registers: the DAC code under trial, the bit mask, swap and the first
    search's result. A high cmp keeps the bit under trial.
    """

    def __init__(self):
        self.swap = 0
        self.mask = 32
        self.dac = 32
        self.first = None
        self.second = None

    @property
    def done(self):
        return self.second is not None

    def decide(self, cmp):
        if self.done:
            raise MeasurementError("the search has already ended")
        if cmp not in (0, 1):
            raise MeasurementError(f"latch decision {cmp!r} is not 0 or 1")
        decided = self.dac if cmp else self.dac & ~self.mask
        if self.mask != 1:
            self.mask >>= 1
            self.dac = decided | self.mask
        elif not self.swap:
            self.first = decided
            self.swap = 1
            self.mask = 32
            self.dac = 32
        else:
            self.second = decided

    def code(self):
        if not self.done:
            raise MeasurementError("the search has not ended")
        return monitor_code(self.first, self.second)


class Session:
    """ngspice in pipe mode: one circuit, several transients."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.log = open(self.folder / (Path(deck).stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))

    def run(self, commands):
        self.process.stdin.write("\n".join(commands) + "\necho @@end@@\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended, see {self.log.name}")
            self.log.write(line)
            if line.strip() == "@@end@@":
                break
            lines.append(line)
        text = "".join(lines)
        match = FATAL.search(text)
        if match:
            self.log.flush()
            raise SimulationError(f"ngspice reported '{match.group(0)}', see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def value(text, name):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                break
    raise SimulationError(f"no value for {name}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def target_duty():
    text = os.environ.get("SIGNOFF_DUTY")
    if text is None:
        raise MeasurementError("SIGNOFF_DUTY unset: the row gives the duty to read with at = {duty = [...]}")
    duty = float(text)
    if not 40 <= duty <= 60:
        raise MeasurementError(f"duty {duty} % outside the 40 to 60 % this bench drives")
    return duty


def clock_duty(folder, header, netlist, vdd, target):
    """Width of the source's pulse that gives the target duty at clk, the duty it gives and the phase
    of clk's rising edges. The duty follows the width, so secant steps reach the target in one or two
    runs after the first two.
    """
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vdd": vdd, "clock_frequency": CLOCK_HZ, "clock_edge": CLOCK_EDGE, "clock_width": CLOCK_PERIOD / 2}
    write_setup(folder, header, netlist, LEVELS, params, [f'.include "{STDCELLS}"'])
    (folder / "monitor_clock.sp").write_text((ROOT / "benches/monitor_clock.sp").read_text())
    session = Session(folder, "monitor_clock.sp")
    try:
        session.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

        rises = {}

        def measure(width, run):
            session.run([f"alter vclock pulse = [ 0 {vdd:g} 0 {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {width:.6g} "
                         f"{CLOCK_PERIOD:.6g} ]",
                         f"tran 1p {CLOCK_RUN:.4g} 0 3p", f"wrdata clock{run}.txt v(clk)"])
            wave = read_wrdata(folder / f"clock{run}.txt")
            rises[run] = crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
            return duty_cycle(wave["time"], wave["v(clk)"], vdd / 2, start=CLOCK_SETTLE)

        first = CLOCK_PERIOD * target / 100 - CLOCK_EDGE
        widths = [first, first + 20e-12]
        duties = [measure(width, run) for run, width in enumerate(widths)]
        for run in range(2, 2 + CLOCK_STEPS):
            slope = (duties[-1] - duties[-2]) / (widths[-1] - widths[-2])
            if not slope > 0:
                raise MeasurementError("the clock's duty does not rise with the pulse's width")
            width = widths[-1] + (target - duties[-1]) / slope
            if not 0.2 * CLOCK_PERIOD < width < 0.8 * CLOCK_PERIOD - 2 * CLOCK_EDGE:
                raise MeasurementError(f"duty {target} % is out of the clock's reach")
            widths.append(width)
            duties.append(measure(width, run))
            if abs(duties[-1] - target) < CLOCK_TOLERANCE:
                break
        width, duty = widths[-1], duties[-1]
        if abs(duty - target) > CLOCK_LIMIT:
            raise MeasurementError(f"the clock reached {duty:.2f} %, not the {target} % asked for")
        late = [time for time in rises[len(widths) - 1] if time > CLOCK_SETTLE]
        if not late:
            raise MeasurementError("the clock run shows no rising edge at clk")
    finally:
        session.close()
    return width, duty, late[0] % CLOCK_PERIOD


def start_edge(after, rise_phase):
    """Time of start's falling edge: EDGE_BEFORE_RISE ahead of the first clk rise that leaves room."""
    cycles = math.ceil((after + EDGE_BEFORE_RISE - rise_phase) / CLOCK_PERIOD)
    return rise_phase + cycles * CLOCK_PERIOD - EDGE_BEFORE_RISE


def comparison(session, vdd, search, previous, first, rise_phase):
    """One comparison as the logic makes it.

    Returns cmp, the integrators' voltages when the latch fires, imon over the window, and the edge
    and window timing that the first comparison checks.
    """
    level = {0: vdd, 1: 0.0}
    bit_level = {0: 0.0, 1: vdd}
    start_fall = start_edge(FIRST_START if first else START, rise_phase)
    start_rise = start_fall + INTEGRATE_CYCLES * REFERENCE_PERIOD
    stop = start_rise + READ_DELAY
    source_fall = start_fall - DRIVER_DELAY - EDGE / 2
    source_rise = start_rise - DRIVER_DELAY - EDGE / 2

    def step(old, new, levels=level):
        return f"[ 0 {levels[old]:g} {source_fall:.6g} {levels[old]:g} {source_fall + EDGE:.6g} {levels[new]:g} ]"

    commands = []
    if first:
        commands.append(f"alter ven pwl = [ 0 {vdd:g} {EN_RISE:.4g} {vdd:g} {EN_RISE + EDGE:.4g} 0 ]")
    else:
        commands.append("alter ven pwl = [ 0 0 ]")
    commands.append(f"alter vstart pwl = [ 0 0 {source_fall:.6g} 0 {source_fall + EDGE:.6g} {vdd:g} "
                    f"{source_rise:.6g} {vdd:g} {source_rise + EDGE:.6g} 0 ]")
    commands.append(f"alter vswap pwl = {step(previous['swap'], search.swap)}")
    for bit in range(6):
        commands.append(f"alter vdac{bit} pwl = {step((previous['dac'] >> bit) & 1, (search.dac >> bit) & 1, bit_level)}")
    fire = start_rise + EDGE_BEFORE_RISE + CLOCK_PERIOD
    grid = " ".join(f"{fire + GRID_START + index * GRID_STEP:.6g} {index % 2}" for index in range(GRID_POINTS))
    commands.append(f"alter vgrid pwl = [ 0 0 {grid} ]")
    commands += [
        f"tran 5p {stop:.6g} 0 1n",
        f"meas tran fire when v(xmonitor.lclk)={vdd / 2:g} rise=1 from={start_rise:.6g}",
        "meas tran node_a find v(xmonitor.int_a) at=fire",
        "meas tran node_b find v(xmonitor.int_b) at=fire",
        f"meas tran decision find v(cmp) at={stop - 0.05e-9:.6g}",
        f"meas tran imon avg i(vimon) from={start_fall + 5e-9:.6g} to={start_rise - 1e-9:.6g}",
        f"meas tran start_up when v(start)={vdd / 2:g} rise=1 from={start_rise - 1e-9:.6g}",
        f"meas tran clk_up when v(clk)={vdd / 2:g} rise=1 from=start_up",
        f"meas tran window_open when v(xmonitor.window_b)={vdd / 2:g} fall=1 from={start_fall - 1e-9:.6g}",
        f"meas tran window_shut when v(xmonitor.window_b)={vdd / 2:g} rise=1 from=window_open",
    ]
    text = session.run(commands)
    decision = value(text, "decision")
    if 0.1 * vdd < decision < 0.9 * vdd:
        raise MeasurementError(f"cmp at {decision:.3f} V, neither 0 nor 1")
    timing = {"edge": value(text, "clk_up") - value(text, "start_up"),
              "window": value(text, "window_shut") - value(text, "window_open"),
              "fire": value(text, "fire") - value(text, "window_shut")}
    return int(decision > vdd / 2), value(text, "node_a"), value(text, "node_b"), value(text, "imon"), timing


def reading(folder, header, netlist, vdd, width, rise_phase):
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vdd": vdd, "clock_frequency": CLOCK_HZ, "clock_edge": CLOCK_EDGE, "clock_width": width}
    write_setup(folder, header, netlist, LEVELS, params, [f'.include "{STDCELLS}"'])
    # each comparison starts where the logic's reference cycle of reset leaves the monitor: the window shut,
    # the latch decided and the integrators held at vdd
    state = {"xmonitor.int_a": vdd, "xmonitor.int_b": vdd, "xmonitor.xtiming.q1": 0, "xmonitor.xtiming.q2": 0,
             "xmonitor.xtiming.q3": 0, "xmonitor.out_a_b": vdd, "xmonitor.out_b_b": 0}
    initial = " ".join(f"v({node})={level:g}" for node, level in state.items())
    deck = (ROOT / "benches/monitor.sp").read_text().replace("\n.end", f"\n.ic {initial}\n.end")
    (folder / "monitor.sp").write_text(deck)
    session = Session(folder, "monitor.sp")
    search = Search()
    # the logic sets the DAC to mid-scale with en, a reference cycle before the first comparison
    previous = {"dac": search.dac, "swap": search.swap}
    records = []
    try:
        session.run(["set num_threads=1"])
        while not search.done:
            decision, node_a, node_b, imon, timing = comparison(session, vdd, search, previous, not records,
                                                                rise_phase)
            periods = timing["window"] / CLOCK_PERIOD
            if abs(periods - WINDOW_PERIODS) > WINDOW_TOLERANCE:
                raise MeasurementError(f"window of {periods:.3f} clk periods in comparison {len(records) + 1}, "
                                       f"not {WINDOW_PERIODS}")
            # the first window comes while the bias still settles from en, so only its floor is checked
            if imon < IMON_RANGE[0] or (records and imon > IMON_RANGE[1]):
                raise MeasurementError(f"imon {imon * 1e6:.2f} uA in comparison {len(records) + 1}, outside "
                                       f"{IMON_RANGE[0] * 1e6:g} to {IMON_RANGE[1] * 1e6:g} uA")
            records.append({"dac": search.dac, "swap": search.swap, "cmp": decision, "node_a": node_a,
                            "node_b": node_b, "imon": imon, **timing})
            previous = {"dac": search.dac, "swap": search.swap}
            search.decide(decision)
    finally:
        session.close()
    return search, records


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    target = target_duty()

    width, measured, rise_phase = clock_duty(folder / "clock", header, netlist, vdd, target)
    search, records = reading(folder / "reading", header, netlist, vdd, width, rise_phase)

    code = search.code()
    reading_pct = monitor_duty_pct(code)
    with open(folder / "comparisons.csv", "w") as handle:
        handle.write("dac,swap,cmp,node_a_v,node_b_v,imon_a,edge_s,window_s,fire_s\n")
        for record in records:
            handle.write(f"{record['dac']},{record['swap']},{record['cmp']},{record['node_a']:.6f},"
                         f"{record['node_b']:.6f},{record['imon']:.4e},{record['edge']:.4e},"
                         f"{record['window']:.5e},{record['fire']:.4e}\n")

    print(f"clock_width_ps = {width * 1e12:.1f}")
    print(f"duty_pct = {measured:.3f}")
    print(f"first_search = {search.first}")
    print(f"second_search = {search.second}")
    print(f"code = {code}")
    print(f"code_duty_pct = {reading_pct:.2f}")
    print(f"flag = {int(monitor_flag(code, WINDOW_LOW, WINDOW_HIGH))}")
    # integrators at the first comparison (DAC at mid-scale, swap low): B above A when the duty is above the DAC point
    print(f"difference_mv = {(records[0]['node_b'] - records[0]['node_a']) * 1e3:.3f}")
    print(f"imon_ua = {sum(record['imon'] for record in records) / len(records) * 1e6:.3f}")
    # closing reference edge ahead of the next clk rise, window length and latch firing after it
    print(f"edge_ns = {records[0]['edge'] * 1e9:.3f}")
    print(f"window_periods = {max((record['window'] for record in records), key=lambda w: abs(w / CLOCK_PERIOD - WINDOW_PERIODS)) / CLOCK_PERIOD:.3f}")
    print(f"fire_ns = {records[0]['fire'] * 1e9:.3f}")
    print(f"error_pct = {abs(reading_pct - measured):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"monitor failed: {error}", file=sys.stderr)
        sys.exit(1)
