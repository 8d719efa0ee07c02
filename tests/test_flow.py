import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import flow as bench

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class CornerSlack(unittest.TestCase):
    """Setup and hold slack of each corner, and the worse of the two."""

    def test_setup_worse_at_slow_and_hold_at_fast(self):
        slacks = bench.corner_slacks(case("flow_final_checks.rpt"))
        self.assertEqual(slacks["slow"], {"setup": 0.5844, "hold": 0.4640})
        self.assertEqual(slacks["fast"], {"setup": 5.9956, "hold": 0.0987})
        self.assertEqual(bench.worst(slacks, "setup"), 0.5844)
        self.assertEqual(bench.worst(slacks, "hold"), 0.0987)

    def test_setup_worse_at_fast_and_hold_at_slow(self):
        slacks = bench.corner_slacks(case("flow_final_checks_swapped.rpt"))
        self.assertEqual(slacks["fast"], {"setup": 0.3120, "hold": 0.2110})
        self.assertEqual(slacks["slow"], {"setup": 1.2040, "hold": 0.0450})
        self.assertEqual(bench.worst(slacks, "setup"), 0.3120)
        self.assertEqual(bench.worst(slacks, "hold"), 0.0450)

    def test_negative_slack_stays_negative(self):
        text = case("flow_final_checks.rpt")
        text = text.replace("fb                                      6.0641", "fb                                     -0.2170")
        text = text.replace("clk_ref                                 0.5601", "clk_ref                                -0.0312")
        slacks = bench.corner_slacks(text)
        self.assertEqual(bench.worst(slacks, "setup"), -0.2170)
        self.assertEqual(bench.worst(slacks, "hold"), -0.0312)

    def test_missing_hold_section_fails(self):
        text = case("flow_final_checks.rpt")
        fast = text.index("==== corner fast")
        hold = text.index("---- hold slack", fast)
        text = text[:hold] + text[text.index("==== antennas"):]
        with self.assertRaisesRegex(bench.FlowError, "no hold slack for corner fast"):
            bench.corner_slacks(text)

    def test_missing_corner_fails(self):
        text = case("flow_final_checks.rpt")
        text = text[:text.index("==== corner fast")] + text[text.index("==== antennas"):]
        with self.assertRaisesRegex(bench.FlowError, "corner fast"):
            bench.corner_slacks(text)

    def test_empty_table_fails(self):
        text = case("flow_final_checks.rpt")
        start = text.index("asynchronous                            0.1312")
        end = text.index("\n\n", start)
        text = text[:start] + text[end + 1:]
        with self.assertRaisesRegex(bench.FlowError, "empty slack table"):
            bench.corner_slacks(text)

    def test_garbled_slack_fails(self):
        for garbled in ("0.58.44", "0.5844x", "nan", "INF"):
            text = case("flow_final_checks.rpt").replace("0.5844\n", garbled + "\n", 1)
            with self.subTest(garbled=garbled), self.assertRaisesRegex(bench.FlowError, "unreadable number"):
                bench.corner_slacks(text)


class Violations(unittest.TestCase):
    """Routing DRC entries and antenna nets."""

    def test_route_report_entries(self):
        self.assertEqual(bench.route_violations(case("flow_route_drc.rpt")), 3)

    def test_empty_route_report_is_clean(self):
        self.assertEqual(bench.route_violations(""), 0)

    def test_garbled_route_report_fails(self):
        text = case("flow_route_drc.rpt").replace("violation type: Metal Spacing", "violaton Metal Spacing")
        with self.assertRaisesRegex(bench.FlowError, "unparsed line"):
            bench.route_violations(text)

    def test_antenna_count(self):
        self.assertEqual(bench.antenna_violations(case("flow_final_checks.rpt")), 0)
        self.assertEqual(bench.antenna_violations(case("flow_final_checks_swapped.rpt")), 2)

    def test_missing_or_garbled_antenna_count_fails(self):
        text = case("flow_final_checks_swapped.rpt")
        with self.assertRaisesRegex(bench.FlowError, "no antenna section"):
            bench.antenna_violations(text.replace("==== antennas", ""))
        with self.assertRaisesRegex(bench.FlowError, "no antenna count"):
            bench.antenna_violations(text.replace("net violations 2", "net violations"))
        with self.assertRaises(bench.FlowError):
            bench.antenna_violations(text.replace("net violations 2", "net violations 2.5"))


class Power(unittest.TestCase):
    """Total power of each corner in mW."""

    def test_power_of_each_corner(self):
        power = bench.corner_power(case("flow_finish.rpt"))
        self.assertAlmostEqual(power["slow"], 3.33, places=9)
        self.assertAlmostEqual(power["fast"], 4.84, places=9)

    def test_missing_corner_fails(self):
        text = case("flow_finish.rpt")
        text = text[:text.index("Corner: fast")]
        with self.assertRaisesRegex(bench.FlowError, "no power for corner fast"):
            bench.corner_power(text)

    def test_missing_section_fails(self):
        text = case("flow_finish.rpt").replace("finish report_power", "finish report_area")
        with self.assertRaisesRegex(bench.FlowError, "no report_power section"):
            bench.corner_power(text)

    def test_garbled_total_fails(self):
        text = case("flow_finish.rpt").replace("4.84e-03 100.0%", "4.84e-0x 100.0%")
        with self.assertRaisesRegex(bench.FlowError, "unreadable number"):
            bench.corner_power(text)


class Run(unittest.TestCase):
    """A flow that can't start or that stops fails the bench."""

    def test_missing_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder) / "work"
            with mock.patch.dict(os.environ, {"FLOW_HOME": str(Path(folder) / "noflow")}):
                with self.assertRaisesRegex(bench.FlowError, "FLOW_HOME"):
                    bench.run_flow(work, 1)

    def test_failing_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "Makefile").write_text("all:\n\t@echo stage failed; exit 2\n")
            work = Path(folder) / "work"
            with mock.patch.dict(os.environ, {"FLOW_HOME": folder}):
                with self.assertRaisesRegex(bench.FlowError, "stopped with code 2"):
                    bench.run_flow(work, 1)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(bench.FlowError, "missing report"):
                bench.read(Path(folder) / "6_final_checks.rpt")


if __name__ == "__main__":
    unittest.main()
