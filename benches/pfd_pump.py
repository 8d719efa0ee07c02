#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth.charge import net_charge, pulse_train, pwl, steps, zero_offset  # noqa: E402
from venfracsynth.measure import MeasurementError, crossings  # noqa: E402
from venfracsynth.ngspice import (  # noqa: E402
    SimulationError, corner_vdd, figures, read_wrdata, run_deck, signoff_paths, write_setup)

PERIOD = 20e-9
HOLD_PERIOD = 1 / 49e6
OFFSETS = (-40e-12, 0.0, 40e-12)
CYCLES = 3
RAMP = 100e-12

# source edges sit at START + k * PERIOD, and the active edges of ref and fb half a period later,
# so every window runs from one source edge to another and never cuts a pump pulse
START = 1e-9
HOLD_TIME = 100e-9

# the cascode gate lines take five cycles to recover from the first edges, and six at ss from a
# vctrl step across the window, which couples into them through the cascodes
FIRST_SETTLE = 5
SETTLE = 6

# vctrl moves 2 ns after a source edge, well clear of the pulses
STEP_DELAY = 2e-9
STEP_RAMP = 1e-9

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def label(volts):
    return "v" + f"{volts:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def plan(points):
    """Offset of every cycle, vctrl of every cycle, and the measured cycles of each point and offset.

    The middle of the window comes last so that the hold cycles follow it without a step.
    """
    offsets, levels, measured = [], [], {}
    for index, vctrl in enumerate(points):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        offsets += [OFFSETS[0]] * settle
        levels += [vctrl] * settle
        for offset in OFFSETS:
            measured[vctrl, offset] = (len(offsets), len(offsets) + CYCLES)
            offsets += [offset] * CYCLES
            levels += [vctrl] * CYCLES
    return offsets, levels, measured


def edge(cycle):
    return START + cycle * PERIOD


def stimulus(folder, vdd, offsets, levels):
    """fb, vctrl and hold sources for one run: the charge cycles, then hold high while fb beats."""
    hold_start = edge(len(offsets))
    fb_starts = [edge(cycle) + offset for cycle, offset in enumerate(offsets)]
    beats = int(((edge(len(offsets) + 1) + HOLD_TIME) - hold_start) / HOLD_PERIOD) + 1
    fb_starts += [hold_start + beat * HOLD_PERIOD for beat in range(beats)]
    fb = pulse_train(fb_starts, PERIOD / 2, RAMP, vdd)

    moves = [cycle for cycle in range(1, len(levels)) if levels[cycle] != levels[cycle - 1]]
    vctrl = steps([levels[0]] + [levels[cycle] for cycle in moves],
                  [edge(cycle) + STEP_DELAY for cycle in moves], STEP_RAMP)

    # hold comes through an inverter, so its source falls to raise it
    hold = steps([vdd, 0.0], [hold_start + STEP_DELAY], RAMP)

    lines = [f"vfb fbsrc 0 {pwl(fb)}", f"vctrl vctrl 0 {pwl(vctrl)}", f"vhold holdsrc 0 {pwl(hold)}"]
    (Path(folder) / "stimulus.spice").write_text("\n".join(lines) + "\n")
    return hold_start


def bias_startup(folder, header, netlist):
    write_setup(folder, header, netlist)
    found = figures(run_deck(ROOT / "benches/pfd_pump_bias.sp", folder))
    names = ("bias_ipump", "bias_idtc", "bias_imon", "bias_ipump_off", "bias_start")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("bias deck gave no " + ", ".join(missing))
    for name in names[:4]:
        print(f"{name}_ua = {found[name] * 1e6:.4g}")
    print(f"bias_start_us = {found['bias_start'] * 1e6:.4g}")
    if found["bias_ipump"] < 5e-6:
        raise MeasurementError("bias did not start")


def mean(wave, name, window):
    return net_charge(wave["time"], wave[name], *window) / (window[1] - window[0])


def reset_pulse(wave, window, vdd):
    rises = crossings(wave["time"], wave["v(dn)"], vdd / 2, "rise")
    falls = crossings(wave["time"], wave["v(dn)"], vdd / 2, "fall")
    rises = rises[(rises > window[0]) & (rises < window[1])]
    if not rises.size:
        raise MeasurementError("no down pulse at zero offset")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasurementError("down pulse never ends")
    return falls[0] - rises[0]


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()

    bias_startup(folder, header, netlist)

    # one run: each vctrl point settles, then takes every offset in turn, and hold follows
    points = (0.5, vdd - 0.5, vdd / 2)
    offsets, levels, measured = plan(points)
    hold_start = stimulus(folder, vdd, offsets, levels)
    hold_window = (edge(len(offsets) + 1), edge(len(offsets) + 1) + HOLD_TIME)
    params = {"period": PERIOD, "start": START}
    extra = [f'.include "{STDCELLS}"', f".csparam run_stop={hold_window[1] + 0.5e-9:.6g}"]
    write_setup(folder, header, netlist, params=params, extra=extra)
    (folder / "pfd_pump.txt").unlink(missing_ok=True)
    run_deck(ROOT / "benches/pfd_pump.sp", folder)
    wave = read_wrdata(folder / "pfd_pump.txt")

    # net charge per reference cycle against offset
    for vctrl in sorted(points):
        name = label(vctrl)
        charges = []
        drift = 0.0
        for offset in OFFSETS:
            first, last = measured[vctrl, offset]
            window = (edge(first), edge(last))
            charges.append(net_charge(wave["time"], wave["i(vctrl)"], *window) / (last - first))
            ends = [net_charge(wave["time"], wave["i(vctrl)"], edge(cycle), edge(cycle + 1)) for cycle in (first, last - 1)]
            drift = max(drift, abs(ends[1] - ends[0]))
            if offset == 0.0:
                print(f"net_charge_fc_{name} = {charges[-1] * 1e15:.4g}")
                print(f"pump_power_uw_{name} = {-mean(wave, 'i(vpump)', window) * vdd * 1e6:.4g}")
                if vctrl == 0.5:
                    print(f"bias_power_uw = {-mean(wave, 'i(vbias)', window) * vdd * 1e6:.4g}")
                print(f"reset_pulse_ps_{name} = {reset_pulse(wave, window, vdd) * 1e12:.4g}")
        error, slope = zero_offset(OFFSETS, charges)
        print(f"drift_fc_{name} = {drift * 1e15:.3g}")
        print(f"icp_ua_{name} = {slope * 1e6:.4g}")
        print(f"phase_error_ps_{name} = {error * 1e12:.4g}")
        print(f"static_phase_error_ps = {abs(error) * 1e12:.4g}")

    # hold: fb beats against ref and the pump must stay idle
    raised = crossings(wave["time"], wave["v(hold)"], vdd / 2, "rise")
    raised = raised[raised > hold_start]
    if not raised.size or raised[0] > hold_window[0]:
        raise MeasurementError("hold never rose")
    pulses = 0
    for node in ("v(up)", "v(dn)"):
        rises = crossings(wave["time"], wave[node], vdd / 2, "rise")
        pulses += int(((rises > raised[0]) & (rises < hold_window[1])).sum())
    print(f"hold_pulses = {pulses}")
    print(f"hold_charge_fc = {net_charge(wave['time'], wave['i(vctrl)'], *hold_window) * 1e15:.4g}")
    if pulses:
        raise MeasurementError("pump pulses while hold is high")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pfd_pump failed: {error}", file=sys.stderr)
        sys.exit(1)
