import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests.bench_inputs import ROOT, BenchInputs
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
            netlist.write_text(".subckt bias en ipump idtc imon vdd vss\n.ends\n")
            with mock.patch.dict(os.environ, {"PDK_ROOT": str(root / "pdk")}):
                folder = dtc._setup(root / "run", header, netlist)
            text = (folder / "setup.spice").read_text()
            self.assertIn(f'.include "{header}"', text)
            self.assertIn(f'.include "{netlist}"', text)
            self.assertIn(str(cells), text)
            self.assertNotIn(str(dtc.BIAS_NETLIST), text)

    def test_setup_of_the_dtc_alone_includes_the_bias(self):
        with tempfile.TemporaryDirectory() as root:
            root = Path(root)
            cells = root / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            cells.parent.mkdir(parents=True)
            cells.write_text("* kit cells\n")
            netlist = root / "corner_cells.spice"
            netlist.write_text(".subckt dtc div fb vdd vss\n.ends\n")
            bias = root / "bias.spice"
            bias.write_text(".subckt bias en ipump idtc imon vdd vss\n.ends\n")
            with mock.patch.dict(os.environ, {"PDK_ROOT": str(root / "pdk")}), \
                    mock.patch.object(dtc, "BIAS_NETLIST", bias):
                folder = dtc._setup(root / "run", root / "header.spice", netlist)
            self.assertIn(f'.include "{bias}"', (folder / "setup.spice").read_text())

    def test_missing_kit_cells_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with mock.patch.dict(os.environ, {"PDK_ROOT": root}):
                with self.assertRaises(Exception):
                    dtc.standard_cells()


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

    def run_fast_search(self, scale, tvco):
        calls = []

        def fake(folder, header, netlist, gains, vdd):
            calls.append(list(gains))
            return {gain: scale(gain) for gain in gains}

        with mock.patch.object(dtc, "fullscales", side_effect=fake):
            result = dtc.gain_preset(Path("unused"), "header", "netlist", tvco, vdd=1.8, anchors=[])
        return result, calls

    def test_search_without_anchors_finds_the_closest_code_at_slow_and_fast_corners(self):
        nominal = sorted(dtc.NOMINAL_FULLSCALE)
        residue = np.log([dtc.NOMINAL_FULLSCALE[gain] for gain in nominal]) - dtc._dac_shape(nominal)
        for factor in (0.9, 1.0, 1.1):
            def scale(gain):
                return factor * np.exp(dtc._dac_shape(gain) + np.interp(gain, nominal, residue))

            result, calls = self.run_fast_search(scale, dtc.TVCO_799)
            target = 255 / 256 * dtc.TVCO_799
            expected = int(np.argmin([abs(scale(gain) - target) for gain in range(512)]))
            self.assertEqual(result["gain"], expected)
            self.assertLessEqual(sum(len(call) for call in calls), 6)
            self.assertTrue(all(len(call) <= 2 for call in calls))

    def test_search_reaches_a_target_far_from_the_nominal_curve(self):
        # a range compressed to 478 to 2254 ps puts the 799 MHz code near 322, far from the nominal 102
        slope = np.log(2254 / 478) / (dtc._dac_shape(511) - dtc._dac_shape(0))

        def scale(gain):
            return 478e-12 * np.exp(slope * (dtc._dac_shape(gain) - dtc._dac_shape(0)))

        result, calls = self.run_fast_search(scale, dtc.TVCO_799)
        target = 255 / 256 * dtc.TVCO_799
        expected = int(np.argmin([abs(scale(gain) - target) for gain in range(512)]))
        self.assertEqual(result["gain"], expected)
        self.assertLessEqual(len(calls), 4)

    def test_target_beyond_the_top_code_fails(self):
        slope = np.log(2254 / 478) / (dtc._dac_shape(511) - dtc._dac_shape(0))
        with self.assertRaises(measure.MeasurementError):
            self.run_fast_search(lambda gain: 478e-12 * np.exp(slope * (dtc._dac_shape(gain) - dtc._dac_shape(0))),
                                 2.5e-9)

    def test_backward_step_at_a_carry_is_searched_through(self):
        # a carry that steps 1.5 % backwards, as mismatch can make it, right at the target
        def scale(gain):
            return 1.245e-9 * 1.0036 ** (gain - 120) * (0.985 if gain >= 128 else 1.0)

        target = 255 / 256 * 1.25e-9
        result, _ = self.run_fast_search(scale, 1.25e-9)
        measured = result["scales"]
        pair = dtc._bracket(measured, target)
        self.assertIsNotNone(pair)
        self.assertIn(result["gain"], pair)
        self.assertLess(abs(measured[result["gain"]] - target), 0.0036 * target)


def ideal_delays(lsb=4.9e-12, base=2.26e-9, weights=None):
    weights = [lsb * 2**bit for bit in range(8)] if weights is None else weights
    return {code: base + sum(weights[bit] for bit in range(8) if code >> bit & 1) for code in dtc.INL_CODES}


class BitWeights(unittest.TestCase):
    def test_known_weights(self):
        weights = [1e-12, 2.2e-12, 3.9e-12, 8e-12, 16e-12, 32e-12, 64e-12, 128e-12]
        base, found = dtc.bit_weights(ideal_delays(weights=weights))
        self.assertAlmostEqual(base, 2.26e-9, delta=1e-18)
        np.testing.assert_allclose(found, weights, atol=1e-18)

    def test_table_is_the_sum_of_the_bits(self):
        weights = np.array([1.0, 2.0, 4.5, 8.0, 16.0, 32.0, 64.0, 127.0])
        table = dtc.weighted_table(weights)
        self.assertEqual(table.size, 256)
        self.assertAlmostEqual(table[0], 0.0)
        self.assertAlmostEqual(table[5], 5.5)
        self.assertAlmostEqual(table[128], 127.0)
        self.assertAlmostEqual(table[255], weights.sum())

    def test_missing_or_garbled_weight_code_fails(self):
        delays = ideal_delays()
        del delays[16]
        with self.assertRaises(measure.MeasurementError):
            dtc.bit_weights(delays)
        delays = ideal_delays()
        delays[0] = np.nan
        with self.assertRaises(measure.MeasurementError):
            dtc.bit_weights(delays)
        with self.assertRaises(measure.MeasurementError):
            dtc.weighted_table([1.0, 2.0, 4.0])


class WeightedInl(unittest.TestCase):
    def test_binary_weights_give_no_inl(self):
        result = dtc.weighted_inl(ideal_delays())
        self.assertEqual(result["inl_lsb"].size, 256)
        self.assertLess(np.max(np.abs(result["inl_lsb"])), 1e-9)
        self.assertAlmostEqual(result["lsb_s"], 4.9e-12, delta=1e-18)
        self.assertAlmostEqual(result["base_s"], 2.26e-9, delta=1e-18)
        for error in result["checks_lsb"].values():
            self.assertAlmostEqual(error, 0.0, places=9)

    def test_heavy_top_bit_bows_code_128(self):
        lsb = 4.9e-12
        weights = [lsb * 2**bit for bit in range(7)] + [lsb * 128.4]
        result = dtc.weighted_inl(ideal_delays(weights=weights))
        endpoint = (255 * lsb + 0.4 * lsb) / 255
        expected = (128.4 * lsb - 128 * endpoint) / endpoint
        self.assertAlmostEqual(result["inl_lsb"][128], expected, places=9)
        self.assertAlmostEqual(result["inl_lsb"][127], -expected, places=9)
        self.assertAlmostEqual(np.max(np.abs(result["inl_lsb"])), expected, places=9)

    def test_light_top_bit_bows_the_other_way(self):
        lsb = 4.9e-12
        weights = [lsb * 2**bit for bit in range(7)] + [lsb * 127.6]
        result = dtc.weighted_inl(ideal_delays(weights=weights))
        self.assertLess(result["inl_lsb"][128], -0.19)
        self.assertGreater(result["inl_lsb"][127], 0.19)

    def test_doubled_weight_shows(self):
        lsb = 4.9e-12
        weights = [lsb * 2**bit for bit in range(8)]
        weights[3] *= 2
        result = dtc.weighted_inl(ideal_delays(weights=weights))
        # a weighted table is odd about its middle, so codes 8 and 247 share the worst magnitude
        self.assertAlmostEqual(result["inl_lsb"][8], 16 * 255 / 263 - 8, places=6)
        self.assertAlmostEqual(result["inl_lsb"][247], -(16 * 255 / 263 - 8), places=6)
        self.assertAlmostEqual(np.max(np.abs(result["inl_lsb"])), 16 * 255 / 263 - 8, places=6)

    def test_non_additive_code_fails(self):
        delays = ideal_delays()
        delays[127] += 0.7 * 4.9e-12
        with self.assertRaises(dtc.AdditivityError) as caught:
            dtc.weighted_inl(delays)
        self.assertIn("127", str(caught.exception))
        found = caught.exception.result
        self.assertAlmostEqual(found["checks_lsb"][127], 0.7, places=6)
        self.assertEqual(found["inl_lsb"].size, 256)

    def test_measured_code_enters_the_table(self):
        delays = ideal_delays()
        delays[128] += 0.2 * 4.9e-12
        result = dtc.weighted_inl(delays)
        self.assertAlmostEqual(result["inl_lsb"][128], 0.2, places=6)
        self.assertAlmostEqual(result["checks_lsb"][128], 0.2, places=6)

    def test_code_that_nothing_checks_fails(self):
        with mock.patch.object(dtc, "INL_CODES", [0] + [1 << bit for bit in range(8)]):
            delays = {code: 2.26e-9 + code * 4.9e-12 for code in dtc.INL_CODES}
            with self.assertRaises(measure.MeasurementError):
                dtc.check_errors(delays)

    def test_check_error_sign_follows_the_delay(self):
        for sign in (1, -1):
            delays = ideal_delays()
            delays[85] += sign * 0.1 * 4.9e-12
            result = dtc.weighted_inl(delays)
            self.assertAlmostEqual(result["checks_lsb"][85], sign * 0.1, places=6)

    def test_small_check_error_passes_and_tolerance_binds(self):
        delays = ideal_delays()
        delays[170] -= 0.4 * 4.9e-12
        dtc.weighted_inl(delays)
        with self.assertRaises(dtc.AdditivityError):
            dtc.weighted_inl(delays, tolerance_lsb=0.3)

    def test_missing_or_garbled_check_code_fails(self):
        delays = ideal_delays()
        del delays[dtc.FULL_CODE]
        with self.assertRaises(measure.MeasurementError):
            dtc.weighted_inl(delays)
        delays = ideal_delays()
        delays[191] = np.inf
        with self.assertRaises(measure.MeasurementError):
            dtc.weighted_inl(delays)

    def test_delay_falling_with_code_fails(self):
        weights = [-4.9e-12 * 2**bit for bit in range(8)]
        with self.assertRaises(measure.MeasurementError):
            dtc.weighted_inl(ideal_delays(weights=weights))

    def test_sequence_rises_through_every_code_once(self):
        measured = dtc.INL_SEQUENCE[1:]
        self.assertEqual(measured, sorted(set(measured)))
        self.assertEqual(dtc.INL_SEQUENCE[0], 0)
        for bit in range(8):
            self.assertIn(1 << bit, measured)
        for bit in range(5, 8):
            self.assertIn((1 << bit) - 1, measured)
        self.assertIn(255, measured)


class Characterise(unittest.TestCase):
    def measured(self, delays):
        preset = {"gain": 97, "scales": {96: 1.24e-9, 97: 1.25e-9}}
        return {"preset": preset, "delays": delays, "power_w": 1e-3}

    def run_with(self, delays):
        def fake(*args, **kwargs):
            found = self.measured(delays)
            try:
                found.update(dtc.weighted_inl(delays))
            except dtc.AdditivityError as error:
                found.update(error.result)
                raise dtc.AdditivityError(str(error), found) from None
            return found
        with mock.patch.object(dtc, "inl_measurement", fake):
            return dtc.characterise("unused", "header", "netlist", 1.8)

    def test_off_check_code_is_carried_not_raised(self):
        delays = ideal_delays()
        delays[85] += 0.8 * 4.9e-12
        found = self.run_with(delays)
        self.assertAlmostEqual(found["check_lsb"], 0.8, places=6)
        self.assertEqual(len(found["inl_lsb"]), 256)
        self.assertEqual(found["preset_gain"], 97)

    def test_additive_delays_give_a_small_check(self):
        delays = ideal_delays()
        delays[170] -= 0.2 * 4.9e-12
        found = self.run_with(delays)
        self.assertAlmostEqual(found["check_lsb"], 0.2, places=6)


class GainSteps(unittest.TestCase):
    def test_known_steps(self):
        steps = dtc.one_code_steps({63: 1.0e-9, 64: 1.004e-9, 65: 1.008016e-9, 100: 2e-9})
        self.assertEqual(sorted(steps), [64, 65])
        self.assertAlmostEqual(steps[64], 0.004, places=9)
        self.assertAlmostEqual(steps[65], 0.004, places=9)

    def test_backward_step_is_negative(self):
        steps = dtc.one_code_steps({127: 1.0e-9, 128: 0.99e-9})
        self.assertAlmostEqual(steps[128], -0.01, places=9)

    def test_worst_step_in_both_orders(self):
        forward = dtc.one_code_steps({63: 1.0, 64: 1.012, 127: 2.0, 128: 1.97})
        backward = dtc.one_code_steps({63: 1.0, 64: 0.985, 127: 2.0, 128: 2.024})
        self.assertAlmostEqual(measure.worst(list(forward.values())), -0.015, places=9)
        self.assertAlmostEqual(measure.worst(list(backward.values())), -0.015, places=9)
        self.assertAlmostEqual(max(forward.values()), 0.012, places=9)
        self.assertAlmostEqual(max(backward.values()), 0.012, places=9)

    def test_no_pair_or_garbled_value_fails(self):
        with self.assertRaises(measure.MeasurementError):
            dtc.one_code_steps({63: 1.0, 65: 1.0})
        with self.assertRaises(measure.MeasurementError):
            dtc.one_code_steps({63: 1.0, 64: np.nan})
        with self.assertRaises(measure.MeasurementError):
            dtc.one_code_steps({63: 0.0, 64: 1.0})

    def test_carry_codes(self):
        gains = dtc.carry_gains()
        for carry in (64, 128, 192, 256, 320, 384, 448):
            for gain in (carry - 1, carry, carry + 1):
                self.assertIn(gain, gains)
        self.assertEqual(len(gains), 21)


class BiasInclude(unittest.TestCase):
    def test_netlist_with_bias_needs_no_include(self):
        with tempfile.TemporaryDirectory() as root:
            netlist = Path(root) / "cells.spice"
            netlist.write_text(".subckt dtc div fb vdd vss\n.ends\n.SUBCKT bias en ipump idtc imon vdd vss\n.ends\n")
            self.assertEqual(dtc.bias_includes(netlist), [])

    def test_dtc_alone_takes_the_bias_netlist(self):
        with tempfile.TemporaryDirectory() as root:
            netlist = Path(root) / "cells.spice"
            netlist.write_text(".subckt dtc div fb vdd vss\n.ends\n* bias_helper is not the bias\n")
            bias = Path(root) / "bias.spice"
            bias.write_text(".subckt bias en ipump idtc imon vdd vss\n.ends\n")
            with mock.patch.object(dtc, "BIAS_NETLIST", bias):
                self.assertEqual(dtc.bias_includes(netlist), [f'.include "{bias}"'])

    def test_missing_bias_netlist_fails(self):
        with tempfile.TemporaryDirectory() as root:
            netlist = Path(root) / "cells.spice"
            netlist.write_text(".subckt dtc div fb vdd vss\n.ends\n")
            with mock.patch.object(dtc, "BIAS_NETLIST", Path(root) / "absent.spice"):
                with self.assertRaises(Exception):
                    dtc.bias_includes(netlist)


def bench_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("dtc_bench", Path(__file__).resolve().parent.parent / "benches" / "dtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class GainMismatchMode(unittest.TestCase):
    def run_mode(self, scale, folder):
        bench = bench_module()

        def fake(run_folder, header, netlist, gains, vdd):
            return {gain: scale(gain) for gain in gains}

        environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_SEED": "3"}
        with mock.patch.object(dtc, "fullscales", side_effect=fake), mock.patch.dict(os.environ, environment):
            with mock.patch("sys.stdout"):
                failures = bench.gain_mismatch("header", "netlist", Path(folder), 1.71)
        return failures, json.loads((Path(folder) / bench.STEPS_FILE).read_text())

    def test_record_of_a_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            failures, record = self.run_mode(lambda gain: 1e-9 * 1.004**gain, folder)
        self.assertEqual(failures, [])
        self.assertEqual(record["corner"], "ss")
        self.assertEqual(record["seed"], "3")
        self.assertEqual(len(record["fullscale_s"]), 21)
        self.assertAlmostEqual(record["step"]["256"], 0.004, places=9)

    def test_large_step_in_either_direction_fails(self):
        for jump in (1.012, 0.985):
            with tempfile.TemporaryDirectory() as folder:
                failures, record = self.run_mode(lambda gain: 1e-9 * 1.004**gain * (jump if gain >= 256 else 1), folder)
            self.assertEqual(len(failures), 1)
            self.assertAlmostEqual(record["step"]["256"], 1.004 * jump - 1, places=9)

    def test_step_just_inside_the_limit_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            failures, _ = self.run_mode(lambda gain: 1e-9 * 1.004**gain * (1.005 if gain >= 128 else 1), folder)
        self.assertEqual(failures, [])


class CollectGainSteps(unittest.TestCase):
    def write(self, folder, name, record):
        path = Path(folder) / name / "gain_steps.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record))

    def test_samples_are_grouped_by_corner_and_seed(self):
        bench = bench_module()
        with tempfile.TemporaryDirectory() as folder:
            for corner, seed in (("tt", "2"), ("ss", "1"), ("tt", "10")):
                self.write(folder, f"{corner}_{seed}", {"corner": corner, "seed": seed,
                                                        "fullscale_s": {"63": 1e-9, "64": 1.004e-9},
                                                        "step": {"64": 0.004}})
            output = Path(folder) / "data" / "steps.json"
            data = bench.collect_gain_steps(folder, output, "python3 benches/dtc.py --collect-gain-steps x")
            written = json.loads(output.read_text())
        self.assertEqual(written, json.loads(json.dumps(data)))
        self.assertEqual(written["generator"], "python3 benches/dtc.py --collect-gain-steps x")
        self.assertEqual([sample["seed"] for sample in written["corners"]["tt"]], ["2", "10"])
        self.assertEqual(len(written["corners"]["ss"]), 1)

    def test_missing_or_garbled_records_fail(self):
        bench = bench_module()
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasurementError):
                bench.collect_gain_steps(folder, Path(folder) / "out.json", "command")
            self.write(folder, "tt_1", {"corner": "tt", "seed": "1", "step": {}})
            with self.assertRaises(measure.MeasurementError):
                bench.collect_gain_steps(folder, Path(folder) / "out.json", "command")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tt_1" / "gain_steps.json"
            path.parent.mkdir()
            path.write_text("{not json")
            with self.assertRaises(ValueError):
                bench.collect_gain_steps(folder, Path(folder) / "out.json", "command")


class FastModeInputs(BenchInputs, unittest.TestCase):
    script = "benches/dtc.py"
    mode = "--inl"

    def run_bench(self, **overrides):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(overrides)
        return subprocess.run([sys.executable, str(ROOT / self.script), self.mode], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)


class GainMismatchModeInputs(FastModeInputs):
    mode = "--gain-mismatch"


if __name__ == "__main__":
    unittest.main()
