import random
import subprocess
import tempfile
import unittest
from pathlib import Path

from benches import logic as bench
from tests.logic.monitor_model import MonitorModel, code_to_duty
from venfracsynth import model

REPLICA_BENCH = """`timescale 1ns / 1ps
module replica_tb;
    logic        fb = 1'b0;
    logic        clk_ref = 1'b1;
    logic        reset_n = 1'b1;
    logic        sign = 1'b0;
    logic        arrived = 1'b0;
    logic [3:0]  nint = 4'd15;
    logic [16:0] frac = '0;
    logic [3:0]  p;
    logic        s;
    logic [7:0]  code, trim;
    logic [8:0]  gain;
    logic        cal_fail;
    integer      stimulus, response, next_nint, next_frac, next_sign, next_arrived;

    fb_domain dut (
        .fb(fb), .clk_ref(clk_ref), .reset_n(reset_n), .nint(nint), .frac(frac), .sign(sign),
        .lms_en(1'b1), .offset_en(1'b1), .gain_preset(9'd200), .trim_preset(8'd128), .load(1'b0),
        .arrived(arrived), .p(p), .s(s), .code(code), .gain(gain), .trim(trim), .cal_fail(cal_fail)
    );

    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        response = $fopen("response.txt", "w");
        #1 reset_n = 1'b0;
        #4 reset_n = 1'b1;
        while ($fscanf(stimulus, "%d %d %d %d", next_nint, next_frac, next_sign, next_arrived) == 4) begin
            nint = next_nint;
            frac = next_frac;
            sign = next_sign;
            arrived = next_arrived;
            #2 clk_ref = 1'b0;
            #2 clk_ref = 1'b1;
            #2 fb = 1'b1;
            #2 fb = 1'b0;
            $fwrite(response, "%0d %0d %0d %0d %0d %0d\\n", p, s, code, gain, trim, cal_fail);
        end
        $fclose(response);
        $finish;
    end
endmodule
"""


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


class FbDomainReplica(unittest.TestCase):
    """rtl/fb_domain.sv against venfracsynth.model.FbLogic, edge by edge, on the same captured signs."""

    def stimulus(self):
        """(nint, frac, sign, arrived) of every fb edge and the replica's outputs after it, from the edge
        that loads the presets."""
        chooser = random.Random(7)

        # (nint, frac, share of signs high, edges, a channel arriving on the first edge). The first
        # arrival after reset keeps the preset, and every later one moves the gain, also into both rails.
        segments = [(15, 512, 0.5, 3000, False), (8, 3277, 0.5, 1000, True), (15, 1536, 0.5, 2000, True),
                    (15, 64225, 0.6, 3000, True), (15, 0, 0.7, 500, False), (15, 65536, 0.7, 500, False),
                    (12, 40000, 0.5, 300, True), (9, 65536, 0.5, 300, True), (11, 0, 0.5, 300, True),
                    (13, 21000, 0.5, 300, True), (14, 50000, 0.5, 300, True), (10, 1, 0.5, 300, True),
                    (15, 65024, 0.35, 3000, True), (15, 32768, "up", 40000, False), (8, 655, 0.5, 300, True),
                    (15, 65536, 0.5, 300, True), (8, 32768, "down", 12000, True), (15, 65536, 0.5, 300, True),
                    (8, 0, 0.5, 300, True), (15, 19661, 0.5, 1000, True)]
        logic = model.FbLogic(15, segments[0][1], 200, 128, lms=False, offset=False)
        edges, expected = [], []
        self.retunes = []

        # two edges of the reset synchroniser, then the preset edge and one of enable synchronisation
        for index in range(4):
            edges.append((15, segments[0][1], 0, 0))
            if index >= 2:
                logic.edge(None)
                expected.append(self.outputs(logic))
            else:
                expected.append(None)
        logic.lms, logic.offset = True, True
        first = True
        for nint, frac, share, count, arrival in segments:
            for index in range(count):
                # "up" and "down" drive the gain that way on every update, into a rail
                if share in ("up", "down"):
                    sign = int((logic.highpass > 0) == (share == "up"))
                else:
                    sign = int(chooser.random() < share)
                arrived = arrival and index == 0
                if arrived:
                    logic.change(nint, frac, retune=not first)
                    first = False
                else:
                    logic.nint, logic.frac = nint, frac
                moving = index == 1 and arrival
                before = logic.weight
                logic.edge(sign)
                if moving:
                    self.retunes.append((before, logic.weight))
                edges.append((nint, frac, sign, int(arrived)))
                expected.append(self.outputs(logic))
        return edges, expected, logic

    @staticmethod
    def outputs(logic):
        return (logic.modulus >> 1, logic.modulus & 1, logic.code, logic.gain, logic.trim, int(logic.cal_fail))

    def mismatches(self, sources):
        """fb edges at which the RTL's outputs differ from the replica's."""
        edges, expected, logic = self.stimulus()
        self.assertTrue(logic.cal_fail)
        self.assertGreater(logic.updates, 10000)
        names = ("accumulator.sv", "synchronizer.sv", "reset_synchronizer.sv", "fb_domain.sv")
        sources = [path for path in sources if path.name in names]
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "replica_tb.sv").write_text(REPLICA_BENCH)
            (folder / "stimulus.txt").write_text("".join(" ".join(map(str, edge)) + "\n" for edge in edges))
            build = subprocess.run([bench.tool("iverilog"), "-g2012", "-s", "replica_tb", "-o", "replica.vvp",
                                    "replica_tb.sv", *map(str, sources)], cwd=folder, capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            run = subprocess.run([bench.tool("vvp"), "-n", "replica.vvp"], cwd=folder, capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            lines = (folder / "response.txt").read_text().splitlines()
        self.assertEqual(len(lines), len(edges))
        found = [tuple(int(value) if value.isdigit() else -1 for value in line.split()) for line in lines]
        return [index for index, (seen, wanted) in enumerate(zip(found, expected)) if wanted not in (None, seen)]

    def test_rtl_follows_the_replica_bit_for_bit(self):
        self.assertEqual(self.mismatches(bench.RTL)[:5], [])

    def test_stimulus_moves_the_gain_into_both_rails(self):
        self.stimulus()
        after = [weight for _, weight in self.retunes]
        self.assertEqual(self.retunes[0][0], self.retunes[0][1])
        self.assertNotEqual(self.retunes[1][0], self.retunes[1][1])
        self.assertIn(0, after)
        self.assertIn((1 << 23) - 1, after)
        self.assertGreater(sum(before != weight for before, weight in self.retunes), 10)

    def test_gain_moved_the_wrong_way_differs(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "fb_domain.sv",
                                   "$signed({1'b0, log_previous}) - $signed({1'b0, log_channel})",
                                   "$signed({1'b0, log_channel}) - $signed({1'b0, log_previous})",
                                   "gain moved against the period at a channel change")
            self.assertGreater(len(self.mismatches(sources)), 100)

    def test_gain_moved_on_the_first_channel_differs(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "fb_domain.sv", "retune <= arrived && channel_held;",
                                   "retune <= arrived;", "first channel after reset moves the gain")
            self.assertGreater(len(self.mismatches(sources)), 100)

    def test_lms_on_every_nonzero_highpass_differs(self):
        with tempfile.TemporaryDirectory() as folder:
            sources = planted_copy(folder, "fb_domain.sv",
                                   "(highpass > LMS_THRESHOLD || highpass < -LMS_THRESHOLD)", "highpass != 12'sd0",
                                   "LMS on every edge with a nonzero high-pass")
            self.assertGreater(len(self.mismatches(sources)), 100)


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


class FrequencyErrorTest(unittest.TestCase):
    """The logic bench's output frequency from the slope of the phase error."""

    PERIOD = 20e-9

    def pairs(self, error, ripple, count=1024, start=100):
        # fb drifts by `error` of a reference period later each cycle when the output is slow,
        # plus a sawtooth of `ripple` seconds that repeats every 7 cycles
        return [(index, -error * self.PERIOD * (index - start) + ripple * ((index % 7) / 7 - 0.5))
                for index in range(start, start + count)]

    def test_slow_output_reads_negative(self):
        from tests.logic.harness import frequency_error
        self.assertAlmostEqual(frequency_error(self.pairs(2e-5, 0.0), self.PERIOD) / 2e-5, 1.0, places=6)
        self.assertAlmostEqual(frequency_error(self.pairs(-3e-5, 0.0), self.PERIOD) / -3e-5, 1.0, places=6)

    def test_sawtooth_of_an_oscillator_period_stays_under_the_limit(self):
        from tests.logic.harness import frequency_error
        # a 2.4 ns sawtooth moves the end-to-end count by up to 2.4 ns / 20.5 us = 1.2e-4
        measured = frequency_error(self.pairs(0.0, 2.4e-9), self.PERIOD)
        self.assertLess(abs(measured), 1e-6)
        measured = frequency_error(self.pairs(4e-6, 2.4e-9), self.PERIOD)
        self.assertLess(abs(measured / 4e-6 - 1), 0.25)

    def test_too_few_or_one_edge_fails(self):
        from tests.logic.harness import frequency_error
        with self.assertRaises(ValueError):
            frequency_error([(1, 0.0), (2, 0.0)], self.PERIOD)
        with self.assertRaises(ValueError):
            frequency_error([(5, 0.0), (5, 1e-12), (5, 2e-12)], self.PERIOD)
