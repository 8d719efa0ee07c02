import copy
import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from venfracsynth import params

CASES = Path(__file__).resolve().parent / "cases"


class FilterFit(unittest.TestCase):
    frequency = np.logspace(4, np.log10(5e8), 50)

    def test_recovers_the_elements(self):
        values = params.admittance(self.frequency, 14.1e3, 35e-12, 1.75e-12)
        resistance, c1, c2 = params.fit_filter(self.frequency, values)
        self.assertAlmostEqual(resistance / 14.1e3, 1, places=4)
        self.assertAlmostEqual(c1 / 35e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 1.75e-12, 1, places=4)

    def test_a_factor_of_two_in_r_shows(self):
        values = params.admittance(self.frequency, 28.2e3, 35e-12, 1.75e-12)
        resistance, _, _ = params.fit_filter(self.frequency, values)
        self.assertAlmostEqual(resistance / 28.2e3, 1, places=4)

    def test_c1_and_c2_are_not_swapped(self):
        values = params.admittance(self.frequency, 14.1e3, 20e-12, 5e-12)
        _, c1, c2 = params.fit_filter(self.frequency, values)
        self.assertAlmostEqual(c1 / 20e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 5e-12, 1, places=4)

    def test_a_network_of_another_order_fails(self):
        second = params.admittance(self.frequency, 300, 20e-12, 0.0)
        with self.assertRaises(params.MeasurementError):
            params.fit_filter(self.frequency, params.admittance(self.frequency, 14.1e3, 35e-12, 1.75e-12) + second)

    def test_garbled_or_missing_input_fails(self):
        values = params.admittance(self.frequency, 14.1e3, 35e-12, 1.75e-12)
        broken = values.copy()
        broken[3] = np.nan
        with self.assertRaises(params.MeasurementError):
            params.fit_filter(self.frequency, broken)
        with self.assertRaises(params.MeasurementError):
            params.fit_filter(self.frequency[:3], values[:3])
        with self.assertRaises(params.MeasurementError):
            params.fit_filter(self.frequency, values[:-1])


class SenseWaveforms(unittest.TestCase):
    vdd = 1.8

    def waves(self, levels, delay):
        """ref pin rising at each active edge, sign moving to each level `delay` later."""
        time = np.linspace(0, params.edge(len(levels)), 200000)
        ref = np.zeros_like(time)
        sign = np.zeros_like(time)
        state = 0
        for cycle, level in enumerate(levels):
            rise = params.active_edge(cycle)
            ref[(time >= rise) & (time < rise + params.PERIOD / 2)] = self.vdd
            if level != state:
                sign[time >= rise + delay] = self.vdd * level
                state = level
        return time, ref, sign

    def test_decisions_and_delay(self):
        levels = [1, 0, 1, 0, 0, 1]
        time, ref, sign = self.waves(levels, 0.86e-9)
        self.assertEqual(params.decisions(time, sign, self.vdd, range(6)), levels)
        delays = params.sign_delays(time, ref, sign, self.vdd, range(6))
        self.assertEqual(delays.size, 5)
        np.testing.assert_allclose(delays, 0.86e-9, atol=5e-12)

    def test_sign_between_rails_fails(self):
        time, _, sign = self.waves([1, 0], 0.86e-9)
        with self.assertRaises(params.MeasurementError):
            params.decisions(time, 0.5 * sign + 0.4, self.vdd, range(2))

    def test_missing_reference_edge_fails(self):
        time, ref, sign = self.waves([1, 0, 1], 0.86e-9)
        ref[:] = 0
        with self.assertRaises(params.MeasurementError):
            params.sign_delays(time, ref, sign, self.vdd, range(3))

    def test_plan_measures_every_sense_offset_once(self):
        offsets, charged, sensed = params.pump_plan()
        self.assertEqual(sorted(offsets[cycle] for cycle in sensed), sorted(params.SENSE_OFFSETS))
        self.assertEqual(len(set(params.SENSE_OFFSETS)), len(params.SENSE_OFFSETS))
        self.assertEqual(charged[0], params.SETTLE_CYCLES)
        self.assertEqual({offsets[cycle] for cycle in charged}, set(params.CHARGE_OFFSETS) | set(params.SENSE_OFFSETS))


class PumpRun(unittest.TestCase):
    """A made-up pump run: each cycle's charge a known function of its offset, a 200 ps dn pulse, sign at 3 ps."""

    vdd = 1.8

    def wave(self, slope, zero, bend=1.0, decision=3e-12, delay=0.84e-9):
        offsets, _, _ = params.pump_plan()
        time = np.arange(0, params.edge(len(offsets)) + 0.5e-9, 5e-12)
        current = np.zeros_like(time)
        ref = np.zeros_like(time)
        dn = np.zeros_like(time)
        sign = np.zeros_like(time)
        for cycle, offset in enumerate(offsets):
            rise = params.active_edge(cycle)
            error = offset - zero
            charge = slope * error * (1 if abs(offset) <= 40e-12 else bend)
            pulse = (time >= rise) & (time < rise + 1e-9)
            current[pulse] = charge / (np.count_nonzero(pulse) * 5e-12)
            ref[(time >= rise) & (time < rise + params.PERIOD / 2)] = self.vdd
            dn[(time >= rise) & (time < rise + 200e-12)] = self.vdd
            sign[time >= rise + delay] = self.vdd if offset < decision else 0.0
        return {"time": time, "i(vctrl)": current, "v(ref)": ref, "v(dn)": dn, "v(sign)": sign}

    def test_known_pump(self):
        found = params.pump_figures(self.wave(50e-6, 10e-12, bend=0.9), self.vdd)
        self.assertAlmostEqual(found["icp_a"] / 50e-6, 1, places=3)
        self.assertAlmostEqual(found["pump_offset_s"], 10e-12, delta=0.05e-12)
        self.assertAlmostEqual(found["pfd_reset_s"], 200e-12, delta=10e-12)
        self.assertAlmostEqual(found["decision_s"], 3e-12, delta=1.01e-12)
        self.assertAlmostEqual(found["clk_to_sign_s"], 0.84e-9, delta=10e-12)
        curve = dict(zip(found["charge_curve"]["offset_s"], found["charge_curve"]["charge_c"]))
        self.assertAlmostEqual(curve[800e-12] / (0.9 * 50e-6 * 790e-12), 1, places=2)
        self.assertAlmostEqual(curve[0.0] / (50e-6 * -10e-12), 1, places=2)

    def test_a_factor_of_two_and_a_sign(self):
        found = params.pump_figures(self.wave(100e-6, -10e-12), self.vdd)
        self.assertAlmostEqual(found["icp_a"] / 100e-6, 1, places=3)
        self.assertAlmostEqual(found["pump_offset_s"], -10e-12, delta=0.05e-12)

    def test_slope_alone_needs_no_sense_waveforms(self):
        wave = self.wave(50e-6, 10e-12, decision=30e-12)
        for name in ("v(ref)", "v(dn)", "v(sign)"):
            del wave[name]
        _, _, zero, slope = params.pump_slope(wave)
        self.assertAlmostEqual(slope / 50e-6, 1, places=3)
        self.assertAlmostEqual(zero, 10e-12, delta=0.05e-12)
        _, _, zero, slope = params.pump_slope(self.wave(100e-6, -10e-12))
        self.assertAlmostEqual(slope / 100e-6, 1, places=3)
        self.assertAlmostEqual(zero, -10e-12, delta=0.05e-12)
        del wave["i(vctrl)"]
        with self.assertRaises(params.SimulationError):
            params.pump_slope(wave)

    def test_missing_or_broken_runs_fail(self):
        wave = self.wave(50e-6, 10e-12)
        del wave["v(sign)"]
        with self.assertRaises(params.SimulationError):
            params.pump_figures(wave, self.vdd)
        wave = self.wave(50e-6, 10e-12)
        wave["i(vctrl)"] = -wave["i(vctrl)"]
        with self.assertRaises(params.MeasurementError):
            params.pump_figures(wave, self.vdd)
        wave = self.wave(50e-6, 10e-12, decision=30e-12)
        with self.assertRaises(params.MeasurementError):
            params.pump_figures(wave, self.vdd)


class Files(unittest.TestCase):
    def test_committed_corners_load_and_name_their_generator(self):
        for corner, vdd in (("tt", 1.8), ("ss", 1.71), ("ff", 1.89)):
            path = CASES / f"params_{corner}.json"
            loaded = params.load(path)
            self.assertEqual(loaded["corner"], corner)
            self.assertEqual(loaded["vdd"], vdd)
            self.assertIn("generator", loaded)
            self.assertIn(corner, loaded["generator"])

    def test_corners_move_the_way_the_kit_does(self):
        loaded = {corner: params.load(CASES / f"params_{corner}.json") for corner in ("tt", "ss", "ff")}
        self.assertGreater(loaded["ss"]["r_ohm"], loaded["tt"]["r_ohm"])
        self.assertLess(loaded["ff"]["r_ohm"], loaded["tt"]["r_ohm"])
        self.assertLess(loaded["ss"]["bands"][15]["freq_hz"][2], loaded["ff"]["bands"][15]["freq_hz"][2])

    def test_save_and_load_round_trip(self):
        original = params.load(CASES / "params_tt.json")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "round.json"
            params.save(path, original)
            self.assertEqual(params.load(path), original)

    def test_missing_or_broken_sets_fail(self):
        original = params.load(CASES / "params_tt.json")
        for key in ("icp_a", "bands", "dtc", "sense"):
            broken = copy.deepcopy(original)
            del broken[key]
            with self.assertRaises(params.ParameterError):
                params.check(broken)
        broken = copy.deepcopy(original)
        broken["bands"][3]["freq_hz"] = broken["bands"][3]["freq_hz"][::-1]
        with self.assertRaises(params.ParameterError):
            params.check(broken)
        broken = copy.deepcopy(original)
        broken["pump_charge"] = {"offset_s": [-1e-10, 0.0, 1e-10], "charge_c": [1e-15, 0.0, -1e-15]}
        with self.assertRaises(params.ParameterError):
            params.check(broken)
        broken = copy.deepcopy(original)
        broken["dtc"]["inl_lsb"] = broken["dtc"]["inl_lsb"][:100]
        with self.assertRaises(params.ParameterError):
            params.check(broken)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.json"
            path.write_text(json.dumps(original)[:-20])
            with self.assertRaises(params.ParameterError):
                params.load(path)
            with self.assertRaises(params.ParameterError):
                params.load(Path(folder) / "absent.json")


class RingOutside(unittest.TestCase):
    bands = [{"vctrl": [0.5, 0.9, 1.3], "freq_hz": [270e6, 300e6, 330e6]}]

    def record(self, failures):
        """Plans of every osc run, with the first `failures` runs not steady."""
        plans = []

        def simulate(folder, header, netlist, band, levels, settle, plan):
            plans.append((settle, plan[0]))
            if len(plans) <= failures:
                raise params.MeasurementError("clk_out not steady")
            return [{"vctrl": level, "freq_hz": 250e6 + 10e6 * index} for index, level in enumerate(levels)]

        original = params.osc.simulate
        params.osc.simulate = simulate
        try:
            table = params.ring_outside("unused", "header", "netlist", 1.8, self.bands)
        finally:
            params.osc.simulate = original
        return plans, table

    def test_third_run_takes_the_bench_step(self):
        plans, table = self.record(2)
        self.assertEqual(len(plans), 4)
        self.assertEqual([settle for settle, _ in plans[:3]],
                         [params.osc.SETTLE_S, params.RING_OUTSIDE_SETTLE_S, params.RING_OUTSIDE_SETTLE_S])
        self.assertGreater(plans[1][1], params.osc.MAX_STEP_S)
        self.assertLessEqual(plans[2][1], params.osc.MAX_STEP_S)
        self.assertEqual(len(table[0]["vctrl"]), 4)

    def test_steady_run_keeps_its_plan(self):
        plans, _ = self.record(0)
        self.assertEqual(len(plans), 2)
        self.assertGreater(plans[0][1], params.osc.MAX_STEP_S)

    def test_three_unsteady_runs_fail(self):
        with self.assertRaises(params.MeasurementError):
            self.record(3)


if __name__ == "__main__":
    unittest.main()
