#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth.charge import net_charge, zero_offset  # noqa: E402
from venfracsynth.measure import MeasurementError, crossings  # noqa: E402
from venfracsynth.ngspice import (  # noqa: E402
    SimulationError, corner_vdd, figures, read_wrdata, run_deck, signoff_paths, write_setup)

PERIOD = 20e-9
HOLD_PERIOD = 1 / 49e6
OFFSETS = (-40e-12, 0.0, 40e-12)

# edges sit near 11 ns + k * 20 ns, so windows start and stop between them
WINDOW = (41e-9, 101e-9)
HOLD_WINDOW = (1e-9, 101e-9)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def label(volts):
    return "v" + f"{volts:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def transient(folder, header, netlist, vctrl, offset, hold=0, fb_period=PERIOD):
    params = {"vc": vctrl, "td": offset, "hold": hold, "period": PERIOD, "fb_period": fb_period}
    write_setup(folder, header, netlist, params=params, extra=[f'.include "{STDCELLS}"'])
    run_deck(ROOT / "benches/pfd_pump.sp", folder)
    return read_wrdata(folder / "pfd_pump.txt")


def mean(wave, name, window):
    return net_charge(wave["time"], wave[name], *window) / (window[1] - window[0])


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


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()

    bias_startup(folder, header, netlist)

    # net charge per reference cycle against offset, at both ends and the middle of the window
    for vctrl in (0.5, vdd / 2, vdd - 0.5):
        name = label(vctrl)
        charges = []
        for offset in OFFSETS:
            wave = transient(folder, header, netlist, vctrl, offset)
            cycles = (WINDOW[1] - WINDOW[0]) / PERIOD
            charges.append(net_charge(wave["time"], wave["i(vctrl)"], *WINDOW) / cycles)
            if offset == 0.0:
                print(f"net_charge_fc_{name} = {charges[-1] * 1e15:.4g}")
                print(f"pump_power_uw_{name} = {-mean(wave, 'i(vpump)', WINDOW) * vdd * 1e6:.4g}")
                if vctrl == 0.5:
                    print(f"bias_power_uw = {-mean(wave, 'i(vbias)', WINDOW) * vdd * 1e6:.4g}")
                rises = crossings(wave["time"], wave["v(dn)"], vdd / 2, "rise")
                falls = crossings(wave["time"], wave["v(dn)"], vdd / 2, "fall")
                rises = rises[rises > WINDOW[0]]
                falls = falls[falls > rises[0]] if rises.size else falls
                if not rises.size or not falls.size:
                    raise MeasurementError("no down pulse at zero offset")
                print(f"reset_pulse_ps_{name} = {(falls[0] - rises[0]) * 1e12:.4g}")
        error, slope = zero_offset(OFFSETS, charges)
        print(f"icp_ua_{name} = {slope * 1e6:.4g}")
        print(f"phase_error_ps_{name} = {error * 1e12:.4g}")
        print(f"static_phase_error_ps = {abs(error) * 1e12:.4g}")

    # hold: fb beats against ref and the pump must stay idle
    wave = transient(folder, header, netlist, vdd / 2, 0.0, hold=1, fb_period=HOLD_PERIOD)
    pulses = sum(crossings(wave["time"], wave[name], vdd / 2, "rise").size for name in ("v(up)", "v(dn)"))
    print(f"hold_pulses = {pulses}")
    print(f"hold_charge_fc = {net_charge(wave['time'], wave['i(vctrl)'], *HOLD_WINDOW) * 1e15:.4g}")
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
