import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from venfracsynth import dtc, measure


class EdgeDelays(unittest.TestCase):
    def test_known_delays(self):
        starts = [1e-9, 21e-9, 41e-9]
        ends = [2.5e-9, 22.7e-9, 43.0e-9]
        delays = dtc.edge_delays(starts, ends, 20e-9)
        np.testing.assert_allclose(delays, [1.5e-9, 1.7e-9, 2.0e-9], atol=1e-15)

    def test_end_edges_in_any_order(self):
        delays = dtc.edge_delays([1e-9, 21e-9], [22e-9, 3e-9], 20e-9)
        np.testing.assert_allclose(delays, [2e-9, 1e-9], atol=1e-15)

    def test_swapped_edges_give_other_delays(self):
        starts = [1e-9, 21e-9, 41e-9]
        ends = [2.5e-9, 22.7e-9, 43.0e-9]
        swapped = dtc.edge_delays(ends[:2], starts[1:], 20e-9)
        self.assertTrue(np.all(swapped > 15e-9))

    def test_missing_end_edge_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([1e-9, 21e-9, 41e-9], [2.5e-9, 22.7e-9], 20e-9)

    def test_late_end_edge_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([1e-9, 21e-9], [2e-9, 45e-9], 20e-9)

    def test_second_end_edge_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([1e-9, 21e-9], [2e-9, 5e-9, 22e-9], 20e-9)
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([1e-9, 21e-9], [2e-9, 22e-9, 24e-9], 20e-9)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([1e-9, np.nan], [2e-9, 22e-9], 20e-9)
        with self.assertRaises(measure.MeasurementError):
            dtc.edge_delays([], [2e-9], 20e-9)


class TransitionTimes(unittest.TestCase):
    def setUp(self):
        # 100 ps linear rise at 1 ns, 300 ps linear fall at 5 ns, 0 to 1.8 V
        self.time = np.array([0, 1.0, 1.1, 5.0, 5.3, 8.0]) * 1e-9
        self.value = np.array([0, 0, 1.8, 1.8, 0, 0])

    def test_known_rise_and_fall(self):
        rise = dtc.transition_times(self.time, self.value, 0.18, 1.62, "rise")
        fall = dtc.transition_times(self.time, self.value, 0.18, 1.62, "fall")
        np.testing.assert_allclose(rise, [80e-12], rtol=1e-9)
        np.testing.assert_allclose(fall, [240e-12], rtol=1e-9)

    def test_swapped_levels_fail(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.transition_times(self.time, self.value, 1.62, 0.18, "rise")

    def test_edge_short_of_the_far_level_fails(self):
        time = np.array([0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1, 4.0]) * 1e-9
        value = np.array([0, 0, 1.0, 1.0, 0, 0, 1.8, 1.8])
        with self.assertRaises(measure.MeasurementError):
            dtc.transition_times(time, value, 0.18, 1.62, "rise")

    def test_garbled_waveform_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.transition_times(self.time[:-1], self.value, 0.18, 1.62, "rise")
        with self.assertRaises(measure.MeasurementError):
            dtc.transition_times(self.time, np.zeros(6), 0.18, 1.62, "rise")


class Dnl(unittest.TestCase):
    def test_known_steps(self):
        dnl = dtc.dnl_lsb([0.0, 1.0, 3.0, 4.0])
        np.testing.assert_allclose(dnl, [-0.25, 0.5, -0.25])

    def test_sign_of_wide_and_narrow_steps(self):
        self.assertAlmostEqual(measure.worst(dtc.dnl_lsb([0.0, 1.0, 3.0, 4.0])), 0.5)
        self.assertAlmostEqual(measure.worst(dtc.dnl_lsb([0.0, 1.8, 2.0, 4.0, 6.0])), 0.2 / 1.5 - 1)

    def test_backward_step_is_below_minus_one(self):
        dnl = dtc.dnl_lsb([0.0, 2.0, 1.5, 3.0, 4.0])
        self.assertLess(dnl.min(), -1.0)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.dnl_lsb([0.0, np.inf, 2.0])
        with self.assertRaises(measure.MeasurementError):
            dtc.dnl_lsb([0.0, 1.0])
        with self.assertRaises(measure.MeasurementError):
            dtc.dnl_lsb([3.0, 2.0, 1.0])


class Stimulus(unittest.TestCase):
    def test_code_levels_are_inverted_for_the_kit_inverters(self):
        lines = dtc.code_sources([0, 5])
        bit0 = lines[0].split("pwl(")[1].rstrip(")").split()
        bit1 = lines[1].split("pwl(")[1].rstrip(")").split()
        self.assertEqual(bit0[1], "{1*vdd}")
        self.assertEqual(bit0[-1], "{0*vdd}")
        self.assertEqual(bit1[-1], "{1*vdd}")
        change = float(bit0[2])
        self.assertAlmostEqual(change, dtc.FIRST_EDGE + dtc.CODE_CHANGE, delta=1e-15)

    def test_gain_levels(self):
        lines = dtc.gain_sources(5)
        self.assertEqual(len(lines), dtc.GAIN_BITS)
        self.assertIn("{0*vdd}", lines[0])
        self.assertIn("{1*vdd}", lines[1])
        self.assertIn("{0*vdd}", lines[2])
        self.assertIn("{1*vdd}", lines[8])

    def test_gain_outside_range_fails(self):
        for bad in (-1, 512, 3.5):
            with self.assertRaises(ValueError):
                dtc.check_gain(bad)


class Setup(unittest.TestCase):
    def test_setup_reads_the_given_header_and_netlist(self):
        with tempfile.TemporaryDirectory() as root:
            root = Path(root)
            cells = root / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            cells.parent.mkdir(parents=True)
            cells.write_text("* kit cells\n")
            header = root / "corner_header.spice"
            netlist = root / "corner_cells.spice"
            with mock.patch.dict(os.environ, {"PDK_ROOT": str(root / "pdk")}):
                folder = dtc._setup(root / "run", header, netlist)
            text = (folder / "setup.spice").read_text()
            self.assertIn(f'.include "{header}"', text)
            self.assertIn(f'.include "{netlist}"', text)
            self.assertIn(str(cells), text)

    def test_missing_kit_cells_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with mock.patch.dict(os.environ, {"PDK_ROOT": root}):
                with self.assertRaises(Exception):
                    dtc.standard_cells()


if __name__ == "__main__":
    unittest.main()


class GainPreset(unittest.TestCase):
    def run_search(self, scale, tvco):
        calls = []

        def fake(folder, header, netlist, gains, vdd):
            calls.append(list(gains))
            return {gain: scale(gain) for gain in gains}

        with mock.patch.object(dtc, "fullscales", side_effect=fake):
            result = dtc.gain_preset(Path("unused"), "header", "netlist", tvco, vdd=1.8)
        return result, calls

    def test_finds_the_closest_code(self):
        def scale(gain):
            return 0.85e-9 * np.exp(gain * 0.0037) * (1 + 0.01 * np.sin(gain / 40))

        result, calls = self.run_search(scale, 1.25e-9)
        target = 255 / 256 * 1.25e-9
        expected = int(np.argmin([abs(scale(gain) - target) for gain in range(512)]))
        self.assertEqual(result["gain"], expected)
        self.assertAlmostEqual(result["lsb_s"] * 255, result["fullscale_s"])
        self.assertLessEqual(sum(len(call) for call in calls), 12)

    def test_target_out_of_range_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.run_search(lambda gain: 1e-9 + gain * 1e-12, 2.5e-9)

    def test_falling_full_scale_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.run_search(lambda gain: 3e-9 - gain * 4e-12, 1.25e-9)
