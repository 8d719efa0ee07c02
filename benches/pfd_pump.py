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
CYCLES = 2
RAMP = 100e-12

# source edges sit at START + k * PERIOD, and the active edges of ref and fb half a period later,
# so every window runs from one source edge to another and never cuts a pump pulse
START = 1e-9
HOLD_TIME = 40e-9

# every run starts from its own operating point with the pfd held reset, and one cycle of pulses
# brings the cascode gate lines to their periodic state
SETTLE = 1

# hold moves 2 ns after a source edge, well clear of the pulses
HOLD_DELAY = 2e-9

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def label(volts):
    return "v" + f"{volts:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def plan():
    """Offset of every cycle of a point's run, and the measured cycles of each offset."""
    offsets, measured = [OFFSETS[0]] * SETTLE, {}
    for offset in OFFSETS:
        measured[offset] = (len(offsets), len(offsets) + CYCLES)
        offsets += [offset] * CYCLES
    return offsets, measured


def edge(cycle):
    return START + cycle * PERIOD


def stimulus(folder, vdd, offsets):
    """fb and hold sources shared by the three runs: the charge cycles, then hold high while fb beats.

    Hold is high at the operating point, so the pfd starts reset, and falls before the first active
    edges. Only the last run goes on into the second hold.
    """
    hold_start = edge(len(offsets))
    fb_starts = [edge(cycle) + offset for cycle, offset in enumerate(offsets)]
    beats = int(((edge(len(offsets) + 1) + HOLD_TIME) - hold_start) / HOLD_PERIOD) + 1
    fb_starts += [hold_start + beat * HOLD_PERIOD for beat in range(beats)]
    fb = pulse_train(fb_starts, PERIOD / 2, RAMP, vdd)

    # hold comes through an inverter, so its source rises to release it
    hold = steps([0.0, vdd, 0.0], [START + HOLD_DELAY, hold_start + HOLD_DELAY], RAMP)

    lines = [f"vfb fbsrc 0 {pwl(fb)}", f"vhold holdsrc 0 {pwl(hold)}"]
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


def charge_fit(wave, measured):
    """Mean net charge a cycle at each offset, the largest change between the first and last cycle
    of an offset, and the offset of zero charge with the slope of the fitted line."""
    charges, drift = [], 0.0
    for offset in OFFSETS:
        first, last = measured[offset]
        charges.append(net_charge(wave["time"], wave["i(vctrl)"], edge(first), edge(last)) / (last - first))
        ends = [net_charge(wave["time"], wave["i(vctrl)"], edge(cycle), edge(cycle + 1)) for cycle in (first, last - 1)]
        drift = max(drift, abs(ends[1] - ends[0]))
    error, slope = zero_offset(OFFSETS, charges)
    return charges, drift, error, slope


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()

    bias_startup(folder, header, netlist)

    # one run a vctrl point from its own operating point, the middle last with hold after it.
    # a vctrl step within a run leaves the mirror nodes of the switched-off segments charging through
    # their cascodes for some 30 cycles, at a steady current that moves the charge but not the drift.
    points = (0.5, vdd - 0.5, vdd / 2)
    offsets, measured = plan()
    hold_start = stimulus(folder, vdd, offsets)
    hold_window = (edge(len(offsets) + 1), edge(len(offsets) + 1) + HOLD_TIME)
    stops = (edge(len(offsets)) + 0.5e-9, edge(len(offsets)) + 0.5e-9, hold_window[1] + 0.5e-9)
    params = {"period": PERIOD, "start": START}
    extra = [f'.include "{STDCELLS}"']
    for run, (vctrl, stop) in enumerate(zip(points, stops), 1):
        extra += [f".csparam point_{run}={vctrl:.6g}", f".csparam stop_{run}={stop:.6g}"]
        (folder / f"pfd_pump_{run}.txt").unlink(missing_ok=True)
    write_setup(folder, header, netlist, params=params, extra=extra)
    run_deck(ROOT / "benches/pfd_pump.sp", folder)
    waves = {vctrl: read_wrdata(folder / f"pfd_pump_{run}.txt") for run, vctrl in enumerate(points, 1)}

    # net charge per reference cycle against offset
    for vctrl in sorted(points):
        name = label(vctrl)
        wave = waves[vctrl]
        charges, drift, error, slope = charge_fit(wave, measured)
        window = tuple(edge(cycle) for cycle in measured[0.0])
        print(f"net_charge_fc_{name} = {charges[OFFSETS.index(0.0)] * 1e15:.4g}")
        print(f"pump_power_uw_{name} = {-mean(wave, 'i(vpump)', window) * vdd * 1e6:.4g}")
        if vctrl == 0.5:
            print(f"bias_power_uw = {-mean(wave, 'i(vbias)', window) * vdd * 1e6:.4g}")
        print(f"reset_pulse_ps_{name} = {reset_pulse(wave, window, vdd) * 1e12:.4g}")
        print(f"drift_fc_{name} = {drift * 1e15:.3g}")
        print(f"icp_ua_{name} = {slope * 1e6:.4g}")
        print(f"phase_error_ps_{name} = {error * 1e12:.4g}")
        print(f"static_phase_error_ps = {abs(error) * 1e12:.4g}")

    # hold: fb beats against ref and the pump must stay idle
    wave = waves[points[-1]]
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
