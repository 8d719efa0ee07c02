import unittest

from tests.bench_inputs import BenchInputs


class DutyBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/duty.py"
    setup = "preset/setup.spice"


if __name__ == "__main__":
    unittest.main()
