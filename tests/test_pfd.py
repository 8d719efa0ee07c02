import unittest

import numpy as np

from venfracsynth.measure import MeasurementError
from venfracsynth.pfd import decision_bracket, pulse, pulse_balance, transition_time

PS = 1e-12


def trapezoid(time, start, stop, edge=20e-12, high=1.8):
    rising = np.clip((time - start) / edge, 0, 1)
    falling = np.clip((time - stop) / edge, 0, 1)
    return high * (rising - falling)


class Pulse(unittest.TestCase):
    time = np.arange(0, 3e-9, 1e-12)

    def test_width_of_a_high_pulse(self):
        wave = trapezoid(self.time, 1.0e-9, 1.3e-9)
        begin, end = pulse(self.time, wave, 0.9, 0.5e-9, 2e-9)
        self.assertAlmostEqual((end - begin) / PS, 300.0, delta=0.5)
        self.assertAlmostEqual(begin / PS, 1010.0, delta=0.5)

    def test_low_pulse_reads_the_complement(self):
        wave = 1.8 - trapezoid(self.time, 1.0e-9, 1.15e-9)
        begin, end = pulse(self.time, wave, 0.9, 0.5e-9, 2e-9, active="low")
        self.assertAlmostEqual((end - begin) / PS, 150.0, delta=0.5)
        # read with the wrong polarity, the trailing edge starts a pulse that never ends
        with self.assertRaises(MeasurementError):
            pulse(self.time, wave, 0.9, 0.5e-9, 2e-9, active="high")

    def test_no_pulse_in_the_window(self):
        wave = trapezoid(self.time, 2.2e-9, 2.5e-9)
        self.assertIsNone(pulse(self.time, wave, 0.9, 0.5e-9, 2e-9))

    def test_unfinished_pulse_fails(self):
        wave = trapezoid(self.time, 1.0e-9, 2.5e-9)
        with self.assertRaises(MeasurementError):
            pulse(self.time, wave, 0.9, 0.5e-9, 2e-9)

    def test_garbled_wave_fails(self):
        wave = trapezoid(self.time, 1.0e-9, 1.3e-9)
        wave[100] = np.nan
        with self.assertRaises(MeasurementError):
            pulse(self.time, wave, 0.9, 0.5e-9, 2e-9)
        with self.assertRaises(MeasurementError):
            pulse(self.time, wave[:-1], 0.9, 0.5e-9, 2e-9)


class TransitionTime(unittest.TestCase):
    time = np.arange(0, 3e-9, 1e-12)

    def test_ten_to_ninety_of_linear_edges(self):
        wave = trapezoid(self.time, 1.0e-9, 2.0e-9, edge=100e-12)
        self.assertAlmostEqual(transition_time(self.time, wave, 0.18, 1.62, "rise") / PS, 80.0, delta=0.5)
        slow = trapezoid(self.time, 1.0e-9, 2.0e-9, edge=200e-12)
        self.assertAlmostEqual(transition_time(self.time, slow, 0.18, 1.62, "fall") / PS, 160.0, delta=0.5)

    def test_missing_edge_fails(self):
        wave = trapezoid(self.time, 1.0e-9, 5e-9, edge=100e-12)
        with self.assertRaises(MeasurementError):
            transition_time(self.time, wave, 0.18, 1.62, "fall")
        with self.assertRaises(MeasurementError):
            transition_time(self.time, wave, 1.62, 0.18, "rise")


class PulseBalance(unittest.TestCase):
    offsets = np.array([-200, -50, 0, 50, 200]) * PS

    def test_gain_and_balance(self):
        # dn stays at the minimum pulse, up grows with the offset minus 5 ps
        up = 200 * PS + (self.offsets - 5 * PS)
        dn = np.full(self.offsets.size, 200 * PS)
        gain, balance, residual = pulse_balance(self.offsets, up, dn)
        self.assertAlmostEqual(gain, 1.0, places=6)
        self.assertAlmostEqual(balance / PS, 5.0, places=3)
        self.assertAlmostEqual(residual / PS, 0.0, places=3)

    def test_swapped_outputs_flip_the_gain(self):
        up = 200 * PS + (self.offsets - 5 * PS)
        dn = np.full(self.offsets.size, 200 * PS)
        gain, balance, _ = pulse_balance(self.offsets, dn, up)
        self.assertAlmostEqual(gain, -1.0, places=6)
        self.assertAlmostEqual(balance / PS, 5.0, places=3)

    def test_worst_residual_in_both_orders(self):
        up = 200 * PS + self.offsets
        dn = np.full(self.offsets.size, 200 * PS)
        for bumps in ((0.5, -0.8), (-0.8, 0.5)):
            bent = up.copy()
            bent[1] += bumps[0] * PS
            bent[3] += bumps[1] * PS
            residual = pulse_balance(self.offsets, bent, dn)[2]
            self.assertLess(residual / PS, -0.5)
            self.assertLess(abs(residual / PS + 0.8), 0.2)

    def test_missing_width_fails(self):
        up = 200 * PS + self.offsets
        up[2] = np.nan
        with self.assertRaises(MeasurementError):
            pulse_balance(self.offsets, up, np.full(self.offsets.size, 200 * PS))
        with self.assertRaises(MeasurementError):
            pulse_balance(self.offsets[:2], up[:2], up[:2])


class DecisionBracket(unittest.TestCase):
    def test_bracket_in_any_order(self):
        offsets = [3, -1, 1, -3]
        decisions = [0, 1, 0, 1]
        self.assertEqual(decision_bracket(offsets, decisions), (-1.0, 1.0))

    def test_one_sided(self):
        self.assertEqual(decision_bracket([1, 2], [0, 0]), (None, 1.0))
        self.assertEqual(decision_bracket([1, 2], [1, 1]), (2.0, None))

    def test_bad_input_fails(self):
        with self.assertRaises(MeasurementError):
            decision_bracket([-1, 1], [0, 1])
        with self.assertRaises(MeasurementError):
            decision_bracket([-1, 1], [1, None])
        with self.assertRaises(MeasurementError):
            decision_bracket([-1, 1, 2], [1, 0])
        with self.assertRaises(MeasurementError):
            decision_bracket([], [])


if __name__ == "__main__":
    unittest.main()


def pfd_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "pfd.py"
    spec = importlib.util.spec_from_file_location("pfd_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class BenchStimulus(unittest.TestCase):
    """The bench's sources drive kit inverters, so a source at 0 V holds a pin high."""

    vdd = 1.8

    def source(self, text, name):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
        return np.array(values[0::2]), np.array(values[1::2])

    def test_hold_is_high_at_the_start_and_falls_before_the_first_edge(self):
        bench = pfd_bench()
        text = bench.stimulus([bench.Cycle(0.0), bench.Cycle(0.0)], self.vdd)
        times, levels = self.source(text, "vhold_source")
        self.assertEqual(levels[0], 0.0)
        release = times[np.argmax(levels > self.vdd / 2)]
        ref_times, ref_levels = self.source(text, "vref_source")
        first_edge = ref_times[np.argmax(ref_levels < self.vdd / 2)]
        self.assertLess(release, first_edge - 1e-9)
        self.assertTrue(np.all(levels[times > release] == self.vdd))

    def test_a_held_first_cycle_keeps_hold_high(self):
        bench = pfd_bench()
        text = bench.stimulus([bench.Cycle(0.0, hold=True), bench.Cycle(0.0)], self.vdd)
        times, levels = self.source(text, "vhold_source")
        self.assertTrue(np.all(levels[times < bench.START + bench.PERIOD / 2] == 0.0))
        self.assertEqual(levels[-1], self.vdd)
