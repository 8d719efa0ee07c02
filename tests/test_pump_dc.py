import importlib.util
import unittest
from pathlib import Path

from venfracsynth.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("pump_dc_bench", ROOT / "benches" / "pump_dc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lines(source, sink, dump, weak=None):
    """Deck output where code c gives source(c, point) and sink(c, point); weak=(state, code, factor) scales one end."""
    text = []
    for code in range(8):
        for point in ("bottom", "middle", "upper"):
            text.append(f"idle {code} {point} {dump[point]:g}")
            up, down = source(code, point), sink(code, point)
            if weak and weak[1] == code and point == ("upper" if weak[0] == "source" else "bottom"):
                up, down = (up * weak[2], down) if weak[0] == "source" else (up, down * weak[2])
            text.append(f"source {code} {point} {up:g}")
            text.append(f"sink {code} {point} {down:g}")
    return "\n".join(text) + "\n"


DUMP = {"bottom": -0.2e-3, "middle": -0.4e-3, "upper": -0.9e-3}


def nominal(code, point):
    return 25e-6 + 12.5e-6 * code


class PumpDc(unittest.TestCase):
    def test_known_pump(self):
        module = bench()
        found = module.pump_figures(module.readings(lines(nominal, lambda c, p: -0.99 * nominal(c, p), DUMP)))
        self.assertAlmostEqual(found["icp_ua_code0"], 25 * 0.995, places=6)
        self.assertAlmostEqual(found["icp_ua_code7"], 112.5 * 0.995, places=6)
        self.assertAlmostEqual(found["mismatch_pct_middle"], 100 * (1 / 0.99 - 1), places=6)
        self.assertAlmostEqual(found["dump_mv_upper"], -0.9, places=9)
        self.assertAlmostEqual(found["source_headroom_pct"], 0.0, places=9)

    def test_worst_code_and_side(self):
        module = bench()
        sink = lambda c, p: -nominal(c, p)  # noqa: E731
        found = module.pump_figures(module.readings(lines(nominal, sink, DUMP, weak=("source", 7, 0.96))))
        self.assertAlmostEqual(found["source_headroom_pct"], -4.0, places=6)
        self.assertAlmostEqual(found["sink_headroom_pct"], 0.0, places=9)
        found = module.pump_figures(module.readings(lines(nominal, sink, DUMP, weak=("sink", 0, 0.5))))
        self.assertAlmostEqual(found["sink_headroom_pct"], -50.0, places=6)
        self.assertAlmostEqual(found["source_headroom_pct"], 0.0, places=9)

    def test_missing_garbled_or_reversed_readings_fail(self):
        module = bench()
        text = lines(nominal, lambda c, p: -nominal(c, p), DUMP)
        with self.assertRaises(MeasurementError):
            module.readings(text.replace("sink 7 upper", "sank 7 upper"))
        with self.assertRaises(MeasurementError):
            module.readings(text.replace("idle 3 middle -0.0004", "idle 3 middle nan(x"))
        with self.assertRaises(MeasurementError):
            module.readings(text.replace("idle 3 middle -0.0004", "idle 3 middle nan"))
        with self.assertRaises(MeasurementError):
            module.pump_figures(module.readings(lines(nominal, nominal, DUMP)))


if __name__ == "__main__":
    unittest.main()
