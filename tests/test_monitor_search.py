import importlib.util
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from venfracsynth.measure import MeasurementError, monitor_flag

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "monitor_search_tb.sv"


def bench_module():
    spec = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches" / "monitor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def python_reading(duty, offset):
    """The bench's search against the testbench's latch: the comparisons and the reading."""
    search = bench_module().Search()
    comparisons = []
    while not search.done:
        comparisons.append((search.dac, search.swap))
        seen = (100.0 - duty if search.swap else duty) + offset
        search.decide(int(seen > 34.0 + 0.5 * search.dac))
    return comparisons, search


class SearchFollowsTheLogic(unittest.TestCase):
    """The bench's search against rtl/monitor_search.sv in Icarus, comparison by comparison."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise AssertionError("iverilog and vvp are needed to hold the bench's search against the logic")
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = Path(cls.folder.name) / "monitor_search.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "monitor_search_tb", "-o", str(cls.image),
                        str(ROOT / "rtl" / "monitor_search.sv"), str(TESTBENCH)], check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def logic_reading(self, duty, offset):
        result = subprocess.run(["vvp", "-n", str(self.image), f"+duty={duty}", f"+offset={offset}"],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        comparisons, reading = [], None
        for line in result.stdout.splitlines():
            parts = line.split()
            if parts[:1] == ["comparison"]:
                comparisons.append((int(parts[1]), int(parts[2])))
            elif parts[:1] == ["reading"]:
                reading = (int(parts[1]), int(parts[2]))
        self.assertIsNotNone(reading, result.stdout)
        return comparisons, reading

    def test_comparisons_and_readings_match(self):
        for duty, offset in [(45.0, 0.0), (47.0, 0.0), (50.1, 0.0), (53.0, 0.0), (55.0, 0.0), (47.3, 2.1),
                             (52.6, -1.7), (40.2, 0.4), (61.9, -0.3)]:
            with self.subTest(duty=duty, offset=offset):
                comparisons, (code, flag) = self.logic_reading(duty, offset)
                expected, search = python_reading(duty, offset)
                self.assertEqual(len(comparisons), 12)
                self.assertEqual(comparisons, expected)
                self.assertEqual(code, search.code())
                self.assertEqual(flag, int(monitor_flag(search.code(), 48, 80)))

    def test_47_percent_reads_as_the_review_found(self):
        # with the latch 0.2 % high, the first search ends at 26 and the swapped one at 38, and mon_code 52 is 47.0 %
        _, search = python_reading(47.0, 0.2)
        self.assertEqual((search.first, search.second), (26, 38))
        self.assertEqual(search.code(), 52)

    def test_an_offset_cancels(self):
        _, plain = python_reading(53.1, 0.0)
        _, shifted = python_reading(53.1, 3.0)
        self.assertEqual(plain.code(), shifted.code())
        self.assertNotEqual(plain.first, shifted.first)


class SearchRefusesBadInput(unittest.TestCase):
    def test_decision_must_be_a_bit(self):
        search = bench_module().Search()
        with self.assertRaises(MeasurementError):
            search.decide(2)

    def test_no_code_before_the_end(self):
        search = bench_module().Search()
        search.decide(1)
        with self.assertRaises(MeasurementError):
            search.code()

    def test_no_decision_after_the_end(self):
        search = bench_module().Search()
        for _ in range(12):
            search.decide(0)
        self.assertEqual(search.code(), 64)
        with self.assertRaises(MeasurementError):
            search.decide(0)


if __name__ == "__main__":
    unittest.main()
