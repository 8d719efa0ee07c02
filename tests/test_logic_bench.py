import tempfile
import unittest
from pathlib import Path

from benches import logic as bench
from tests.logic.monitor_model import MonitorModel, code_to_duty


def planted_copy(folder, file_name, old, new, label):
    """The RTL copied into folder with one file patched as a deliberate test bug."""
    sources = []
    for path in bench.RTL:
        text = path.read_text()
        if path.name == file_name:
            if old not in text:
                raise AssertionError(f"{old!r} not in {file_name}")
            text = f"// deliberate test bug: {label}\n" + text.replace(old, new)
        copy = Path(folder) / path.name
        copy.write_text(text)
        sources.append(copy)
    return sources


class ResetTest(unittest.TestCase):
    def test_every_output_known_after_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            unknowns, checked = bench.reset_test(Path(folder))
        self.assertEqual(unknowns, 0)
        self.assertGreater(checked, 600)

    def test_flop_without_reset_is_caught(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "monitor_search.sv", "            mon_dac   <= '0;\n", "",
                                   "mon_dac left out of the reset")
            unknowns, _ = bench.reset_test(Path(folder), sources)
        self.assertGreaterEqual(unknowns, 6)

    def test_source_that_does_not_build_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "registers.sv", "endmodule", "", "module left open")
            with self.assertRaises(bench.BenchError):
                bench.reset_test(Path(folder), sources)


class Results(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "results.xml"
        path.write_text(text)
        return path

    def test_declared_cases(self):
        names = bench.case_names()
        self.assertGreaterEqual(len(names), 8)
        for name in ("cold_start_tt", "dtc_short_of_period", "acquisition_fails", "channel_written_twice"):
            self.assertIn(name, names)

    def test_case_missing_from_results_has_failed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, '<testsuites><testsuite><testcase name="tests.logic.cases.first" time="1.5">'
                                      '<properties><property name="sim_time_duration" value="2000.0"/></properties>'
                                      '</testcase></testsuite></testsuites>')
            outcomes = bench.read_results(path, ["first", "second"])
        self.assertTrue(outcomes["first"]["passed"])
        self.assertEqual(outcomes["first"]["sim_ns"], 2000.0)
        self.assertFalse(outcomes["second"]["passed"])
        self.assertEqual(outcomes["second"]["message"], "not run")

    def test_failure_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, '<testsuites><testsuite><testcase name="tests.logic.cases.first">'
                                      '<failure message="no lock"/></testcase></testsuite></testsuites>')
            outcomes = bench.read_results(path, ["first"])
        self.assertFalse(outcomes["first"]["passed"])
        self.assertEqual(outcomes["first"]["message"], "no lock")

    def test_garbled_or_missing_results_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "<testsuites><testcase")
            with self.assertRaises(bench.BenchError):
                bench.read_results(path, ["first"])
            with self.assertRaises(bench.BenchError):
                bench.read_results(Path(folder) / "absent.xml", ["first"])


class Monitor(unittest.TestCase):
    def test_swapped_reading_at_47(self):
        monitor = MonitorModel(0.47, 0.004)
        self.assertEqual(monitor.search(False), 26)
        self.assertEqual(monitor.search(True), 38)
        self.assertEqual(monitor.expected_code(), 52)
        self.assertAlmostEqual(code_to_duty(52), 0.47)

    def test_offset_cancels(self):
        codes = {MonitorModel(0.53, offset).expected_code() for offset in (-0.012, -0.004, 0.0, 0.004, 0.012)}
        self.assertEqual(codes, {76})

    def test_low_and_high_differ(self):
        self.assertLess(MonitorModel(0.45, 0.002).expected_code(), MonitorModel(0.55, 0.002).expected_code())

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            MonitorModel(1.2)
        with self.assertRaises(ValueError):
            MonitorModel(0.5).decide(64, False)


class PlantedMonitorSlip(unittest.TestCase):
    def test_averaged_readings_fail_the_monitor_case(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "monitor_search.sv",
                                   "assign code_next = {1'b0, first} + 7'd64 - {1'b0, decided};",
                                   "assign code_next = {1'b0, first} + {1'b0, decided};",
                                   "the two readings added, as an average would")
            outcomes, _ = bench.run_cases(Path(folder), sources, ["monitor_47"])
        self.assertFalse(outcomes["monitor_47"]["passed"])
        self.assertIn("mon_code", outcomes["monitor_47"]["message"])


if __name__ == "__main__":
    unittest.main()
