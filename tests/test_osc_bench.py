import importlib.util
import tempfile
import unittest
from pathlib import Path

from tests.bench_inputs import BenchInputs
from venfracsynth import osc

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class OscBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/osc.py"

    def test_window_follows_the_header_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            self.run_bench(**self.inputs(folder))
            setup = (Path(folder) / "sweep" / "setup.spice").read_text()
        self.assertIn(".param vctrl1=0.855000", setup)


class SweepPlan(unittest.TestCase):
    def test_first_band_takes_its_own_plan(self):
        self.assertEqual(bench_module().sweep_plan(0, {}), osc.run_plan(0))

    def test_segment_follows_the_band_below(self):
        step, segment = bench_module().sweep_plan(5, {4: [400e6, 440e6, 480e6]})
        self.assertEqual(step, osc.run_plan(5)[0])
        expected = osc.SETTLE_S + (osc.CYCLES + 1) * osc.PLAN_MARGIN / (400e6 * osc.BAND_STEP)
        self.assertAlmostEqual(segment, expected, delta=1e-15)
        self.assertLess(segment, osc.run_plan(5)[1])

    def test_segment_never_outgrows_the_bands_own(self):
        self.assertEqual(bench_module().sweep_plan(5, {4: [100e6, 110e6, 120e6]}), osc.run_plan(5))

    def test_a_band_measured_before_plans_its_own_rerun(self):
        table = {12: [700e6, 760e6, 820e6], 13: [760e6, 820e6, 890e6]}
        step, segment = bench_module().sweep_plan(13, table, 13)
        self.assertEqual(step, osc.run_plan(13)[0])
        self.assertAlmostEqual(segment, osc.SETTLE_S + (osc.CYCLES + 1) * osc.PLAN_MARGIN / 760e6, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
