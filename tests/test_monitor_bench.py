import importlib.util
import tempfile
import unittest
from pathlib import Path

from tests.bench_inputs import BenchInputs

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    spec = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches/monitor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class StartEdge(unittest.TestCase):
    def test_edge_lies_ahead_of_a_clk_rise(self):
        bench = bench_module()
        period = bench.CLOCK_PERIOD
        for phase, after, expected in ((0.3e-9, 1e-9, 2.14e-9), (1.1e-9, 1e-9, 1.69e-9), (0.3e-9, 21e-9, 22.14e-9)):
            edge = bench.start_edge(after, phase)
            self.assertAlmostEqual(edge, expected, delta=1e-13)
            self.assertGreaterEqual(edge, after)
            rise = edge + bench.EDGE_BEFORE_RISE
            self.assertAlmostEqual((rise - phase) / period, round((rise - phase) / period), places=6)

    def test_window_is_whole_clk_periods(self):
        bench = bench_module()
        self.assertEqual(bench.WINDOW_PERIODS, 16)
        self.assertAlmostEqual(bench.EDGE_BEFORE_RISE, 0.66e-9)


class MonitorBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/monitor.py"

    def inputs(self, folder, header_text=".param vdd=1.71\n"):
        environment = super().inputs(folder, header_text)
        environment["SIGNOFF_DUTY"] = "45"
        return environment

    def test_needs_the_duty_to_read(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            del environment["SIGNOFF_DUTY"]
            result = self.run_bench(**environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DUTY", result.stderr)

    def test_refuses_a_duty_out_of_reach(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            environment["SIGNOFF_DUTY"] = "70"
            result = self.run_bench(**environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("duty", result.stderr)


if __name__ == "__main__":
    unittest.main()
