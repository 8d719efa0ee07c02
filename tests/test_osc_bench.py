import tempfile
import unittest
from pathlib import Path

from tests.bench_inputs import BenchInputs


class OscBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/osc.py"

    def test_window_follows_the_header_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            self.run_bench(**self.inputs(folder))
            setup = (Path(folder) / "sweep" / "setup.spice").read_text()
        self.assertIn(".param vctrl1=0.855000", setup)


if __name__ == "__main__":
    unittest.main()
