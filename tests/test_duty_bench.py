import unittest

from tests.bench_inputs import BenchInputs


class DutyBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/duty.py"


if __name__ == "__main__":
    unittest.main()
