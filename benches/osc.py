#!/usr/bin/env python3
import csv
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from venfracsynth import osc
from venfracsynth.measure import MeasurementError
from venfracsynth.ngspice import SimulationError, signoff_paths

POWER_TARGET_HZ = 800e6


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sweep_plan(band, table, measured=None):
    """Time step of the band's own plan, and a segment of CYCLES and the margin at the lowest frequency
    expected, from a band measured before (the one below unless measured is given).

    The band's own plan sizes its segment for the slowest corner and its step for the fastest. Only the
    segment is shortened, so that every band keeps the step its frequencies were checked at.
    """
    step, segment = osc.run_plan(band)
    known = band - 1 if measured is None else measured
    if known not in table:
        return step, segment
    expected = table[known][0] * osc.BAND_STEP ** (band - known)
    _, planned = osc.plan_between(expected, expected)
    return step, min(segment, planned)


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = osc.header_vdd(header)
    points = osc.window(vdd)
    wall = time.monotonic()

    # tuning curves, each band's run as long as the band below it says it needs
    table = {}
    for band in range(osc.BANDS):
        table[band] = [result["freq_hz"] for result in
                       osc.simulate(folder / "sweep", header, netlist, band, points, plan=sweep_plan(band, table))]
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_mhz"])
        for band, freqs in table.items():
            for vctrl, freq in zip(points, freqs):
                writer.writerow([band, f"{vctrl:.4f}", f"{freq / 1e6:.4f}"])

    # figures per band
    span = points[2] - points[0]
    for band, (low, middle, high) in table.items():
        kvco = (high - low) / span
        print(f"f_low_mhz_band{band} = {low / 1e6:.2f}")
        print(f"f_mid_mhz_band{band} = {middle / 1e6:.2f}")
        print(f"f_high_mhz_band{band} = {high / 1e6:.2f}")
        print(f"kvco_mhz_per_v_band{band} = {kvco / 1e6:.2f}")
        print(f"kvco_over_f_per_v_band{band} = {kvco / middle:.4f}")
    for band in range(osc.BANDS - 1):
        print(f"overlap_pct = {osc.overlap_pct(table[band][2], table[band + 1][0]):.2f}")
    print(f"fmin_mhz = {table[0][0] / 1e6:.2f}")
    print(f"fmax_mhz = {table[osc.BANDS - 1][2] / 1e6:.2f}")

    # power and duty cycle at 800 MHz, vctrl interpolated inside the band that holds it nearest its centre
    inside = [band for band in table if table[band][0] <= POWER_TARGET_HZ <= table[band][2]]
    if inside:
        band = min(inside, key=lambda band: abs(np.log(table[band][1] / POWER_TARGET_HZ)))
        vctrl = float(np.interp(POWER_TARGET_HZ, table[band], points))
    else:
        band, index = min(((band, index) for band in table for index in range(3)),
                          key=lambda pair: abs(table[pair[0]][pair[1]] - POWER_TARGET_HZ))
        vctrl = points[index]
    result = osc.simulate(folder / "power", header, netlist, band, [vctrl], plan=sweep_plan(band, table, band))[0]
    print(f"power_band = {band}")
    print(f"power_vctrl_v = {vctrl:.4f}")
    print(f"power_freq_mhz = {result['freq_hz'] / 1e6:.2f}")
    print(f"power_mw = {result['power_w'] * 1e3:.3f}")
    print(f"duty_pct = {result['duty_pct']:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"osc failed: {error}", file=sys.stderr)
        sys.exit(1)
