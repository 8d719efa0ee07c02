import importlib.util
import unittest
from pathlib import Path

import numpy as np

from tests.bench_inputs import BenchInputs
from venfracsynth.measure import MeasurementError
from venfracsynth.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def power_bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


power = power_bench()

SMALL_TOP = """* two blocks
.subckt venfracsynth a b vdd vss
xrefbuf a mid vdd vss refbuf
xpfd mid b
+ vdd vss pfd
cw_mid mid vss 4f
.ends venfracsynth
"""


class MeteredTop(unittest.TestCase):
    def setUp(self):
        self.blocks = power.BLOCKS
        power.BLOCKS = ["refbuf", "pfd"]

    def tearDown(self):
        power.BLOCKS = self.blocks

    def test_each_block_gets_its_own_supply_pin(self):
        lines = power.metered_top(SMALL_TOP)
        self.assertEqual(lines[0], ".subckt venfracsynth_metered a b vdd_refbuf vdd_pfd vss")
        self.assertIn("xrefbuf a mid vdd_refbuf vss refbuf", lines)
        self.assertIn("xpfd mid b vdd_pfd vss pfd", lines)
        self.assertIn("cw_mid mid vss 4f", lines)
        self.assertEqual(lines[-1], ".ends venfracsynth_metered")

    def test_a_load_on_vdd_outside_the_blocks_fails(self):
        with self.assertRaises(SimulationError):
            power.metered_top(SMALL_TOP.replace("cw_mid mid vss 4f", "cw_mid mid vdd 4f"))

    def test_a_block_missing_or_added_fails(self):
        with self.assertRaises(SimulationError):
            power.metered_top(SMALL_TOP.replace("xrefbuf a mid vdd vss refbuf\n", ""))
        with self.assertRaises(SimulationError):
            power.metered_top(SMALL_TOP.replace("cw_mid mid vss 4f", "xextra mid vdd vss extra"))

    def test_an_instance_without_one_vdd_pin_fails(self):
        with self.assertRaises(SimulationError):
            power.metered_top(SMALL_TOP.replace("xrefbuf a mid vdd vss", "xrefbuf a mid vss vss"))

    def test_a_top_without_the_subckt_fails(self):
        with self.assertRaises(SimulationError):
            power.metered_top("* nothing here\n")


class DeckMatchesTheTop(unittest.TestCase):
    def test_deck_instance_has_the_metered_pins(self):
        ports = power.metered_top(power.TOP.read_text())[0].split()[2:]
        lines = []
        for line in power.DECK.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        instance = next(line.split() for line in lines if line.startswith("xdut "))
        self.assertEqual(instance[-1], "venfracsynth_metered")
        self.assertEqual(instance[1:-1], ports)

    def test_deck_has_a_meter_for_every_block(self):
        text = power.DECK.read_text()
        for block in power.BLOCKS:
            self.assertIn(f"vmeter_{block} vdd vdd_{block} 0", text)


class WholeCycles(unittest.TestCase):
    edges = 3e-9 + 20e-9 * np.arange(10)

    def test_known_window(self):
        start, stop = power.whole_cycles(self.edges, 2, 5, 20e-9)
        self.assertAlmostEqual(start, 43e-9, delta=1e-15)
        self.assertAlmostEqual(stop, 143e-9, delta=1e-15)

    def test_too_few_edges_fail(self):
        with self.assertRaises(MeasurementError):
            power.whole_cycles(self.edges, 5, 5, 20e-9)
        with self.assertRaises(MeasurementError):
            power.whole_cycles(self.edges, 0, 0, 20e-9)

    def test_a_missing_or_doubled_edge_fails(self):
        with self.assertRaises(MeasurementError):
            power.whole_cycles(np.delete(self.edges, 4), 2, 5, 20e-9)
        with self.assertRaises(MeasurementError):
            power.whole_cycles(np.sort(np.append(self.edges, 73e-9)), 2, 5, 20e-9)

    def test_a_period_twice_as_long_fails(self):
        with self.assertRaises(MeasurementError):
            power.whole_cycles(self.edges, 2, 5, 10e-9)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            power.whole_cycles(np.where(self.edges > 50e-9, np.nan, self.edges), 0, 5, 20e-9)


class BlockPowers(unittest.TestCase):
    def waves(self):
        time = np.linspace(0.0, 100e-9, 4001)
        waves = {"time": time}
        for index, block in enumerate(power.BLOCKS):
            waves[f"i(vmeter_{block})"] = np.full(time.size, 1e-4 * (index + 1))
        # the ring draws 1 mA while its square wave is high, half of each 1.25 ns period
        waves["i(vmeter_ring)"] = np.where((time % 1.25e-9) < 0.625e-9, 1e-3, 0.0)
        waves["i(vsupply)"] = -sum(waves[f"i(vmeter_{block})"] for block in power.BLOCKS)
        return waves

    def test_known_powers(self):
        powers = power.block_powers(self.waves(), 1.8, 10e-9, 60e-9)
        self.assertAlmostEqual(powers["ring"], 0.9e-3, delta=2e-6)
        self.assertAlmostEqual(powers["refbuf"], 1.8e-4, delta=1e-9)
        self.assertAlmostEqual(powers["dtc"], 1.8e-3, delta=1e-9)
        expected = 1.8 * 1e-4 * sum(index + 1 for index, block in enumerate(power.BLOCKS) if block != "ring") + 0.9e-3
        self.assertAlmostEqual(powers["total"], expected, delta=3e-6)

    def test_total_is_positive_for_a_supply_that_delivers(self):
        self.assertGreater(power.block_powers(self.waves(), 1.8, 10e-9, 60e-9)["total"], 0)

    def test_meters_that_do_not_add_up_fail(self):
        waves = self.waves()
        waves["i(vsupply)"] = 2 * waves["i(vsupply)"]
        with self.assertRaises(MeasurementError):
            power.block_powers(waves, 1.8, 10e-9, 60e-9)

    def test_a_missing_meter_fails(self):
        waves = self.waves()
        del waves["i(vmeter_dtc)"]
        with self.assertRaises(MeasurementError):
            power.block_powers(waves, 1.8, 10e-9, 60e-9)


class LockWindow(unittest.TestCase):
    def waves(self, late):
        time = np.linspace(0.0, 120e-9, 96001)
        fb_shift = np.zeros_like(time) + late
        return {
            "time": time,
            "v(xdut.ref)": np.where(((time - 5e-9) % 20e-9) < 10e-9, 1.8, 0.0),
            "v(fb)": np.where(((time - 5e-9 - fb_shift) % 20e-9) < 10e-9, 1.8, 0.0),
            "v(clk_out)": np.where(((time - 5e-9 - fb_shift + 0.3e-9) % 1.25e-9) < 0.625e-9, 1.8, 0.0),
        }

    def test_late_fb_reads_positive(self):
        errors, counts = power.lock_figures(self.waves(40e-12), 1.8, 25e-9, 85e-9)
        np.testing.assert_allclose(errors, 40e-12, atol=3e-12)
        self.assertTrue(np.all(counts == 16))

    def test_early_fb_reads_negative(self):
        errors, _ = power.lock_figures(self.waves(-40e-12), 1.8, 25e-9, 85e-9)
        np.testing.assert_allclose(errors, -40e-12, atol=3e-12)

    def test_worst_error_in_both_orders(self):
        self.assertAlmostEqual(power.worst_error([10e-12, -80e-12, 30e-12]), 80e-12)
        self.assertAlmostEqual(power.worst_error([-10e-12, 80e-12, -30e-12]), 80e-12)

    def test_a_stopped_fb_fails(self):
        waves = self.waves(0.0)
        waves["v(fb)"] = np.where(waves["time"] < 30e-9, waves["v(fb)"], 0.0)
        with self.assertRaises(MeasurementError):
            power.lock_figures(waves, 1.8, 45e-9, 105e-9)


class WindowFrequency(unittest.TestCase):
    def waves(self, period):
        time = np.linspace(0.0, 60e-9, 48001)
        return {"time": time, "v(clk_out)": np.where(((time - 0.2e-9) % period) < period / 2, 1.8, 0.0)}

    def test_known_frequency(self):
        self.assertAlmostEqual(power.window_frequency(self.waves(1.25e-9), 1.8, 10e-9, 50e-9), 800e6, delta=2e5)

    def test_half_the_frequency_reads_half(self):
        self.assertAlmostEqual(power.window_frequency(self.waves(2.5e-9), 1.8, 10e-9, 50e-9), 400e6, delta=2e5)

    def test_a_window_without_two_edges_fails(self):
        with self.assertRaises(MeasurementError):
            power.window_frequency(self.waves(1.25e-9), 1.8, 10e-9, 10.5e-9)


class PowerBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/power.py"


if __name__ == "__main__":
    unittest.main()
