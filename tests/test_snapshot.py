import importlib.util
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from venfracsynth import accumulator
from venfracsynth.ngspice import SimulationError, read_ascii_raw

ROOT = Path(__file__).resolve().parent.parent

# an ASCII rawfile as ngspice writes it: two points, two node voltages and a branch current
TWO_POINTS = """Title: two-point case for read_ascii_raw
Date: Sun Dec 20 14:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvctrl\tvoltage
\t2\txbias.nb\tvoltage
\t3\tvsupply#branch\tcurrent
Values:
 0\t0.000000000000000e+00
\t8.500000000000000e-01
\t7.500000000000000e-01
\t-1.000000000000000e-03

 1\t1.000000000000000e-10
\t8.600000000000000e-01
\t7.400000000000000e-01
\t-2.000000000000000e-03

"""


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class AsciiRaw(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.case = Path(self.folder.name) / "two_points.raw"
        self.case.write_text(TWO_POINTS)

    def test_first_point_holds_the_voltages_only(self):
        self.assertEqual(read_ascii_raw(self.case), {"vctrl": 0.85, "xbias.nb": 0.75})

    def test_last_point_differs_from_the_first(self):
        self.assertEqual(read_ascii_raw(self.case, -1), {"vctrl": 0.86, "xbias.nb": 0.74})
        self.assertEqual(read_ascii_raw(self.case, 1), read_ascii_raw(self.case, -1))

    def test_point_beyond_the_file_raises(self):
        with self.assertRaises(SimulationError):
            read_ascii_raw(self.case, 2)

    def test_missing_and_garbled_files_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                read_ascii_raw(Path(folder) / "absent.raw")
            text = TWO_POINTS
            for broken in (text.replace("No. Points: 2", "No. Points: 3"),
                           text.replace("\t7.400000000000000e-01\n", ""),
                           text.replace("8.500000000000000e-01", "garbled"),
                           text.replace("No. Variables: 4\n", "")):
                path = Path(folder) / "broken.raw"
                path.write_text(broken)
                with self.assertRaises(SimulationError):
                    read_ascii_raw(path)


class SnapshotNames(unittest.TestCase):
    """The settling deck's node names as the whole deck knows them."""

    @classmethod
    def setUpClass(cls):
        cls.loop = loop_bench()

    def test_shared_blocks_move_under_the_top_level(self):
        self.assertEqual(self.loop.whole_node("xpump.vcn"), "xdut.xpump.vcn")
        self.assertEqual(self.loop.whole_node("vctrl"), "xdut.vctrl")
        self.assertEqual(self.loop.whole_node("xvtoi.sc"), "xdut.xring.xbias.sc")
        self.assertEqual(self.loop.whole_node("vn"), "xdut.xring.vn")

    def test_bench_nets_keep_their_names(self):
        for name in ("hold", "en", "band3", "tie_en_low", "fb"):
            self.assertEqual(self.loop.whole_node(name), name)

    def test_driven_and_behavioural_nodes_are_left_out(self):
        for name in ("vdd", "reference_source", "div", "phase", "count3", "code2_x", "frac_a16", "xpump.xm1#dbody"):
            self.assertIsNone(self.loop.whole_node(name), name)
        self.assertTrue(self.loop.settle_node("phase"))
        self.assertFalse(self.loop.settle_node("count12"))
        self.assertTrue(self.loop.settle_node("code2"))

    def test_tie_cells_that_the_logic_replaces_are_left_out(self):
        for name in ("tie_gain3_low", "tie_trim0_high"):
            self.assertIsNone(self.loop.whole_node(name), name)
        self.assertEqual(self.loop.whole_node("tie_band2_low"), "tie_band2_low")
        self.assertEqual(self.loop.whole_node("gain3"), "gain3")


class ChainGuess(unittest.TestCase):
    """The settling deck's guess puts every DTC cell's output high, as the clear leaves it."""

    @classmethod
    def setUpClass(cls):
        cls.loop = loop_bench()

    def test_every_cell_output_is_a_net_of_the_dtc_at_vdd(self):
        guess = self.loop.chain_guess("", 1.71)
        labels = set(re.findall(r"lab=(o_\w+)", (ROOT / "cells" / "dtc.sch").read_text()))
        self.assertEqual(len(guess), 10)
        self.assertEqual({node.split(".", 1)[1] for node in guess}, labels)
        self.assertTrue(all(node.startswith("xdtc.") and value == 1.71 for node, value in guess.items()))

    def test_prefix_moves_the_guess_under_the_top_level(self):
        self.assertEqual(self.loop.chain_guess("xdut.", 1.8)["xdut.xdtc.o_lead"], 1.8)


class NoBypass(unittest.TestCase):
    """Both loop decks, and the operating points taken from them, run with device bypass off."""

    @classmethod
    def setUpClass(cls):
        cls.loop = loop_bench()

    def test_both_loop_decks_turn_bypass_off(self):
        for deck in (self.loop.WHOLE_DECK, self.loop.SETTLE_DECK):
            self.loop.require_no_bypass(deck.read_text(), deck.name)

    def test_bypass_on_or_unset_raises(self):
        for text in (".option method=trap bypass=1 klu\n", ".option method=trap klu\n", "* bypass=0\n",
                     ".option bypass=0\n.options bypass=1\n", ".option BYPASS=2\n", ".option bypass=0 bypass\n"):
            with self.assertRaises(self.loop.measure.MeasurementError, msg=text):
                self.loop.require_no_bypass(text, "case")

    def test_bypass_off_in_either_spelling_passes(self):
        self.loop.require_no_bypass(".OPTION method=trap BYPASS=0 klu\n", "case")
        self.loop.require_no_bypass(".options klu\n.option bypass=0\n", "case")


class ExpectedModuli(unittest.TestCase):
    """The accumulator's division ratios when frac changes between two fb updates."""

    @classmethod
    def setUpClass(cls):
        cls.loop = loop_bench()

    def test_constant_frac_matches_the_accumulator_model(self):
        updates = list(range(0, 120, 7))
        expected = accumulator.moduli(15, 64225, updates)
        self.assertEqual(self.loop.expected_moduli(15, [64225] * 120, updates), expected)

    def test_step_between_updates(self):
        # 0.75 then 0.25: residues 0.75, 0.5 (carry), 0.25 (carry), then 0.5, 0.75, 0 (carry)
        fracs = [49152] * 3 + [16384] * 3
        self.assertEqual(self.loop.expected_moduli(9, fracs, [0, 1, 2, 3, 4, 5, 6]), [9, 9, 10, 10, 9, 9, 10])

    def test_missing_or_garbled_schedule_raises(self):
        with self.assertRaises(ValueError):
            self.loop.expected_moduli(15, [64225] * 3, [4])
        with self.assertRaises(ValueError):
            self.loop.expected_moduli(15, [70000], [1])
        with self.assertRaises(ValueError):
            self.loop.expected_moduli(16, [0], [1])

    def test_word_from_bits(self):
        levels = np.array([[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]], dtype=bool)
        np.testing.assert_array_equal(self.loop.word(levels), [129, 6])


# drives the cosim wrapper as d_cosim does, first pin on the top bit, and checks what it hands on
WRAPPER_BENCH = """
`timescale 1ns / 1ps
module wrapper_tb;
    logic [27:0] control;
    logic [16:0] presets;
    logic [30:0] pins_out;
    logic [27:0] control_pins;
    logic [16:0] preset_pins;
    logic [30:0] outputs;
    int failures = 0;

    always_comb begin
        for (int i = 0; i < 28; i++) control_pins[27 - i] = control[i];
        for (int i = 0; i < 17; i++) preset_pins[16 - i] = presets[i];
        for (int i = 0; i < 31; i++) outputs[i] = pins_out[30 - i];
    end

    fb_domain_cosim dut (.control_pins(control_pins), .preset_pins(preset_pins), .pins_out(pins_out));

    task automatic check(string name, int value, int wanted);
        if (value !== wanted) begin
            $display("FAIL %s = %0d, expected %0d at %t", name, value, wanted, $realtime);
            failures++;
        end
    endtask

    initial begin
        // fb, clk_ref, reset_n, sign, load, lms_en, offset_en, nint 15, frac 49152
        control = {17'd49152, 4'd15, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
        presets = {8'd131, 9'd300};
        #0.001 control[2] = 1'b1;
        #0.02;
        check("gain", outputs[21:13], 300);
        check("trim", outputs[29:22], 131);
        check("p", outputs[3:0], 7);
        check("s", outputs[4], 1);
        check("code", outputs[12:5], 0);
        #10 control[0] = 1'b1;
        #0.001 check("code", outputs[12:5], 192);
        check("p after a carry", outputs[3:0], 8);
        check("s after a carry", outputs[4], 0);
        #10 control[0] = 1'b0;
        #10 control[0] = 1'b1;
        #0.001 check("code", outputs[12:5], 128);
        check("gain with load high", outputs[21:13], 300);
        $display("wrapper_tb: %s, %0d failures", failures == 0 ? "PASS" : "FAIL", failures);
        $finish;
    end
endmodule
"""


class CosimWrapper(unittest.TestCase):
    """The fb-domain logic's d_cosim wrapper: pin order and the start with presets loaded."""

    def test_wrapper_hands_on_the_logic(self):
        iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
        if iverilog is None or vvp is None:
            raise AssertionError("Icarus Verilog not found, so the wrapper test can't run")
        sources = [ROOT / "rtl" / name for name in ("accumulator.sv", "synchronizer.sv", "reset_synchronizer.sv",
                                                    "fb_domain.sv", "fb_domain_cosim.sv")]
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "wrapper_tb.sv"
            bench.write_text(WRAPPER_BENCH)
            image = Path(folder) / "wrapper_tb.vvp"
            build = subprocess.run([iverilog, "-g2012", "-s", "wrapper_tb", "-o", str(image), str(bench),
                                    *map(str, sources)], capture_output=True, text=True, timeout=120)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("wrapper_tb: PASS, 0 failures", run.stdout, run.stdout)


if __name__ == "__main__":
    unittest.main()
