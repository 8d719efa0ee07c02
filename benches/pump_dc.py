#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from venfracsynth.measure import MeasurementError  # noqa: E402
from venfracsynth.ngspice import SimulationError, run_deck, signoff_paths, write_setup  # noqa: E402

DECK = Path(__file__).resolve().parent / "pump_dc.sp"
CODES = range(8)
POINTS = ("bottom", "middle", "upper")
LINE = re.compile(r"^(idle|source|sink) ([0-7]) (bottom|middle|upper) (\S+)\s*$")


def readings(text):
    """{(state, code, point): value} from the lines the deck writes; every one of the 72 must be there."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(4))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"garbled reading '{line.strip()}'")
            found[match.group(1), int(match.group(2)), match.group(3)] = value
    missing = [(state, code, point) for state in ("idle", "source", "sink") for code in CODES for point in POINTS
               if (state, code, point) not in found]
    if missing:
        raise MeasurementError(f"{len(missing)} readings missing, the first {missing[0]}")
    return found


def pump_figures(found):
    """Currents, headroom over the window, up/down mismatch and dump offset from the readings.

    The source's current is positive into vctrl and the sink's negative. Headroom is the change of
    each code's current from mid-window to the window's end on its own side, and the worst code counts.
    """
    for code in CODES:
        for point in POINTS:
            if not found["source", code, point] > 0 or not found["sink", code, point] < 0:
                raise MeasurementError(f"code {code} at {point}: the source must push and the sink pull")
    result = {f"icp_ua_code{code}": 0.5e6 * (found["source", code, "middle"] - found["sink", code, "middle"])
              for code in CODES}
    result["source_headroom_pct"] = min(100 * (found["source", code, "upper"] / found["source", code, "middle"] - 1)
                                        for code in CODES)
    result["sink_headroom_pct"] = min(100 * (found["sink", code, "bottom"] / found["sink", code, "middle"] - 1)
                                      for code in CODES)
    for point in POINTS:
        result[f"mismatch_pct_{point}"] = 100 * (found["source", 0, point] / -found["sink", 0, point] - 1)
        result[f"dump_mv_{point}"] = 1e3 * found["idle", 0, point]
    return result


def main():
    try:
        header, netlist, folder = signoff_paths()
        folder.mkdir(parents=True, exist_ok=True)
        write_setup(folder, header, netlist)
        results = folder / "pump_dc.txt"
        results.unlink(missing_ok=True)
        run_deck(DECK, folder)
        if not results.is_file():
            raise SimulationError(f"the deck wrote no {results}")
        found = pump_figures(readings(results.read_text()))
    except (SimulationError, MeasurementError) as error:
        print(f"pump_dc failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
