import re
import sys
import tempfile
import unittest

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pfd_pump  # noqa: E402
from venfracsynth.measure import MeasurementError  # noqa: E402


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def source_lines(folder):
    return {line.split()[0]: line for line in (Path(folder) / "stimulus.spice").read_text().splitlines()}


def corner_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time), float(value)) for time, value in zip(words[::2], words[1::2])]


def pump_wave(offsets, charge_of, extra=None):
    """i(vctrl) with one 250 ps pulse a cycle at the active edge, carrying charge_of(offset) (plus
    extra[cycle]), over every cycle of the plan."""
    time = np.arange(0.0, pfd_pump.edge(len(offsets)) + 1e-9, 5e-12)
    current = np.zeros_like(time)
    for cycle, offset in enumerate(offsets):
        begin = pfd_pump.edge(cycle) + pfd_pump.PERIOD / 2
        inside = (time >= begin) & (time < begin + 250e-12)
        charge = charge_of(offset) + (extra[cycle] if extra else 0.0)
        current[inside] = charge / (inside.sum() * 5e-12)
    return {"time": time, "i(vctrl)": current}


class Plan(unittest.TestCase):
    def test_every_offset_has_its_own_cycles(self):
        offsets, measured = pfd_pump.plan()
        self.assertEqual(set(measured), set(pfd_pump.OFFSETS))
        taken = set()
        for offset, (first, last) in measured.items():
            self.assertEqual(last - first, pfd_pump.CYCLES)
            cycles = set(range(first, last))
            self.assertFalse(cycles & taken)
            taken |= cycles
            self.assertEqual({offsets[cycle] for cycle in cycles}, {offset})
        self.assertEqual(max(taken) + 1, len(offsets))

    def test_offsets_lie_on_both_sides_of_zero(self):
        self.assertLess(min(pfd_pump.OFFSETS), 0.0)
        self.assertGreater(max(pfd_pump.OFFSETS), 0.0)
        self.assertIn(0.0, pfd_pump.OFFSETS)

    def test_the_run_settles_before_it_is_measured(self):
        offsets, measured = pfd_pump.plan()
        first = min(window[0] for window in measured.values())
        self.assertEqual(first, pfd_pump.SETTLE)
        self.assertGreaterEqual(pfd_pump.SETTLE, 1)
        self.assertEqual(offsets[:first], [pfd_pump.OFFSETS[0]] * first)


class Sources(unittest.TestCase):
    def setUp(self):
        self.offsets, self.measured = pfd_pump.plan()
        with tempfile.TemporaryDirectory() as folder:
            self.hold_start = pfd_pump.stimulus(folder, 1.8, self.offsets)
            lines = source_lines(folder)
        self.assertEqual(set(lines), {"vfb", "vhold"})
        self.fb = corner_points(lines["vfb"])
        self.hold = corner_points(lines["vhold"])

    def test_fb_follows_the_plan(self):
        # the source of fb rises 40 ps early in a cycle at -40 ps and 40 ps late at +40 ps
        start = pfd_pump.edge(self.measured[-40e-12][0])
        self.assertAlmostEqual(level_at(self.fb, start - 40e-12 + 50e-12) / 1.8, 0.5, places=3)
        start = pfd_pump.edge(self.measured[40e-12][0])
        self.assertAlmostEqual(level_at(self.fb, start + 40e-12 + 50e-12) / 1.8, 0.5, places=3)
        start = pfd_pump.edge(self.measured[0.0][0])
        self.assertAlmostEqual(level_at(self.fb, start + 50e-12) / 1.8, 0.5, places=3)

    def test_hold_starts_high_and_falls_before_the_first_active_edge(self):
        # hold is the inverse of its source
        self.assertEqual(self.hold[0], (0.0, 0.0))
        released = [time for time, value in self.hold if value == 1.8][0]
        self.assertGreater(released, pfd_pump.START)
        self.assertLess(released + 1e-9, pfd_pump.START + pfd_pump.PERIOD / 2)
        last = pfd_pump.edge(max(window[1] for window in self.measured.values()))
        for when in np.linspace(released, last, 50):
            self.assertAlmostEqual(level_at(self.hold, when), 1.8)

    def test_hold_rises_again_after_the_charge_cycles_while_fb_beats(self):
        self.assertEqual(self.hold_start, pfd_pump.edge(len(self.offsets)))
        self.assertAlmostEqual(level_at(self.hold, self.hold_start), 1.8)
        self.assertAlmostEqual(level_at(self.hold, self.hold_start + 3e-9), 0.0)
        window_end = pfd_pump.edge(len(self.offsets) + 1) + pfd_pump.HOLD_TIME
        rises = [time for (time, value), (_, after) in zip(self.fb, self.fb[1:]) if value == 0.0 and after == 1.8]
        beats = [time for time in rises if self.hold_start <= time < window_end]
        self.assertGreaterEqual(len(beats), 3)
        self.assertTrue(np.allclose(np.diff(beats), pfd_pump.HOLD_PERIOD))


class ChargeFit(unittest.TestCase):
    # 25 uA a second of offset, zero charge with fb 5 ps late
    @staticmethod
    def charge(offset):
        return 25e-6 * (offset - 5e-12)

    def test_known_line(self):
        offsets, measured = pfd_pump.plan()
        charges, drift, error, slope = pfd_pump.charge_fit(pump_wave(offsets, self.charge), measured)
        self.assertAlmostEqual(error * 1e12, 5.0, places=2)
        self.assertAlmostEqual(slope * 1e6, 25.0, places=2)
        self.assertAlmostEqual(charges[0] * 1e15, -1.125, places=3)
        self.assertAlmostEqual(drift * 1e15, 0.0, places=6)

    def test_reversed_charge_moves_the_zero_to_the_other_side(self):
        offsets, measured = pfd_pump.plan()
        wave = pump_wave(offsets, lambda offset: -25e-6 * (offset + 5e-12))
        charges, drift, error, slope = pfd_pump.charge_fit(wave, measured)
        self.assertAlmostEqual(error * 1e12, -5.0, places=2)
        self.assertAlmostEqual(slope * 1e6, -25.0, places=2)

    def test_drift_is_the_change_over_an_offset(self):
        offsets, measured = pfd_pump.plan()
        first, last = measured[0.0]
        extra = [0.0] * len(offsets)
        extra[last - 1] = 0.2e-15
        charges, drift, error, slope = pfd_pump.charge_fit(pump_wave(offsets, self.charge, extra), measured)
        self.assertAlmostEqual(drift * 1e15, 0.2, places=4)
        self.assertAlmostEqual(charges[1] * 1e15, -0.125 + 0.2 / pfd_pump.CYCLES, places=3)

    def test_a_settling_cycle_is_not_measured(self):
        offsets, measured = pfd_pump.plan()
        extra = [0.0] * len(offsets)
        extra[0] = 5e-15
        charges, drift, error, slope = pfd_pump.charge_fit(pump_wave(offsets, self.charge, extra), measured)
        self.assertAlmostEqual(error * 1e12, 5.0, places=2)

    def test_a_short_wave_fails(self):
        offsets, measured = pfd_pump.plan()
        wave = pump_wave(offsets[:-1], self.charge)
        with self.assertRaises(MeasurementError):
            pfd_pump.charge_fit(wave, measured)

    def test_a_flat_charge_fails(self):
        offsets, measured = pfd_pump.plan()
        with self.assertRaises(MeasurementError):
            pfd_pump.charge_fit(pump_wave(offsets, lambda offset: 1e-15), measured)


class Deck(unittest.TestCase):
    def test_each_point_runs_from_its_own_operating_point_into_its_own_file(self):
        text = (ROOT / "benches/pfd_pump.sp").read_text()
        control = text[text.index(".control"):text.index(".endc")]
        commands = [line.split() for line in control.splitlines() if re.match(r"(alter|tran|wrdata)\b", line)]
        self.assertEqual(len(commands), 9)
        for run in (1, 2, 3):
            alter, tran, wrdata = commands[3 * run - 3:3 * run]
            self.assertEqual(alter, ["alter", "vctrl", "dc", "=", f"$&point_{run}"])
            self.assertEqual(tran[0], "tran")
            self.assertEqual(tran[2], f"$&stop_{run}")
            self.assertNotIn("uic", tran)
            self.assertEqual(wrdata[:2], ["wrdata", f"pfd_pump_{run}.txt"])
            self.assertIn("i(vctrl)", wrdata)


if __name__ == "__main__":
    unittest.main()
