import tempfile
import unittest
from pathlib import Path

from tests.bench_inputs import BenchInputs


class LoopBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/loop.py"

    def test_writes_the_corner_header_and_netlist_into_its_setup(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            result = self.run_bench(**environment)
            setups = [path.read_text() for path in Path(folder).rglob("setup.spice")]
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(setups)
        for setup in setups:
            self.assertIn(environment["SIGNOFF_HEADER"], setup)
            self.assertIn(environment["SIGNOFF_NETLIST"], setup)


class DtcBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/dtc.py"

    test_writes_the_corner_header_and_netlist_into_its_setup = (
        LoopBenchInputs.test_writes_the_corner_header_and_netlist_into_its_setup)


if __name__ == "__main__":
    unittest.main()
