import unittest

from tests.bench_inputs import BenchInputs


class LoopBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/loop.py"


class DtcBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/dtc.py"


class DividerBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/divider.py"


class PfdPumpBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/pfd_pump.py"


if __name__ == "__main__":
    unittest.main()
