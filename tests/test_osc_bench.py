import unittest

from tests.bench_inputs import BenchInputs


class OscBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/osc.py"
    setup = "sweep/setup.spice"


if __name__ == "__main__":
    unittest.main()
