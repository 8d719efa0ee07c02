import sys
import tempfile
import unittest

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pfd_pump  # noqa: E402


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def source_lines(folder):
    return {line.split()[0]: line for line in (Path(folder) / "stimulus.spice").read_text().splitlines()}


def corner_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time), float(value)) for time, value in zip(words[::2], words[1::2])]


class Plan(unittest.TestCase):
    points = (0.5, 1.3, 0.9)

    def test_every_point_and_offset_has_its_own_cycles(self):
        offsets, levels, measured = pfd_pump.plan(self.points)
        self.assertEqual(len(measured), 9)
        taken = set()
        for (vctrl, offset), (first, last) in measured.items():
            self.assertEqual(last - first, pfd_pump.CYCLES)
            cycles = set(range(first, last))
            self.assertFalse(cycles & taken)
            taken |= cycles
            self.assertEqual({offsets[cycle] for cycle in cycles}, {offset})
            self.assertEqual({levels[cycle] for cycle in cycles}, {vctrl})

    def test_each_point_settles_before_it_is_measured(self):
        offsets, levels, measured = pfd_pump.plan(self.points)
        for index, vctrl in enumerate(self.points):
            first = min(window[0] for key, window in measured.items() if key[0] == vctrl)
            settle = pfd_pump.FIRST_SETTLE if index == 0 else pfd_pump.SETTLE
            self.assertEqual(levels[first - settle:first], [vctrl] * settle)
            if index:
                self.assertNotEqual(levels[first - settle - 1], vctrl)
        self.assertEqual(levels[-1], 0.9)

    def test_sources_follow_the_plan(self):
        offsets, levels, measured = pfd_pump.plan(self.points)
        with tempfile.TemporaryDirectory() as folder:
            hold_start = pfd_pump.stimulus(folder, 1.8, offsets, levels)
            lines = source_lines(folder)
        fb = corner_points(lines["vfb"])
        vctrl = corner_points(lines["vctrl"])
        hold = corner_points(lines["vhold"])

        # the source of fb rises 40 ps early in a cycle at -40 ps
        first, last = measured[0.5, -40e-12]
        start = pfd_pump.edge(first)
        self.assertAlmostEqual(level_at(fb, start - 40e-12 + 50e-12) / 1.8, 0.5, places=3)
        first, last = measured[1.3, 40e-12]
        start = pfd_pump.edge(first)
        self.assertAlmostEqual(level_at(fb, start + 40e-12 + 50e-12) / 1.8, 0.5, places=3)

        for (point, offset), (first, last) in measured.items():
            for when in np.linspace(pfd_pump.edge(first), pfd_pump.edge(last), 50):
                self.assertAlmostEqual(level_at(vctrl, when), point)
        self.assertEqual(hold_start, pfd_pump.edge(len(offsets)))
        self.assertAlmostEqual(level_at(hold, hold_start), 1.8)
        self.assertAlmostEqual(level_at(hold, hold_start + 3e-9), 0.0)
        beats = [time for time, value in fb if time > hold_start and value == 0.0]
        self.assertGreater(len(beats), 10)


if __name__ == "__main__":
    unittest.main()
