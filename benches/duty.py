#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth import osc  # noqa: E402
from venfracsynth.measure import MeasurementError  # noqa: E402
from venfracsynth.ngspice import SimulationError, signoff_paths  # noqa: E402

TARGET_HZ = 800e6
CYCLES = 8

# 100 steps a cycle read the duty cycle 0.01 to 0.02 points below a run at 200, at half the cost of the run
STEPS_PER_CYCLE = 100

# the duty run shares the preset's deck, so both draw the same mismatch sample; a larger
# frequency error than this means they did not
FREQUENCY_TOLERANCE = 5e-3


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def main():
    header, netlist, folder = signoff_paths()
    folder.mkdir(parents=True, exist_ok=True)

    # tune to the channel at this corner and sample
    tuned = osc.preset(folder / "preset", header, netlist, TARGET_HZ)
    print(f"band = {tuned['band']}")
    print(f"vctrl_v = {tuned['vctrl']:.4f}")
    print(f"preset_freq_mhz = {tuned['freq_hz'] / 1e6:.3f}")

    # duty cycle over whole periods at a timing step
    step = 1 / (STEPS_PER_CYCLE * tuned["freq_hz"])
    segment = osc.SETTLE_S + (CYCLES + 1.5) / tuned["freq_hz"]
    result = osc.simulate(folder / "duty", header, netlist, tuned["band"], [tuned["vctrl"]],
                          plan=(step, segment))[0]
    if abs(result["freq_hz"] / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"duty run at {result['freq_hz'] / 1e6:.2f} MHz, away from the preset")
    print(f"freq_mhz = {result['freq_hz'] / 1e6:.3f}")
    print(f"high_time_ps = {result['duty_pct'] / 100 / result['freq_hz'] * 1e12:.2f}")
    print(f"ring_duty_pct = {result['ring_duty_pct']:.3f}")
    print(f"duty_pct = {result['duty_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"duty failed: {error}", file=sys.stderr)
        sys.exit(1)
