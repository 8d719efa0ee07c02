import tempfile
import unittest

from tests.bench_inputs import BenchInputs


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
