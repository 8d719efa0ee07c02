import math
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from venfracsynth import jitter
from venfracsynth.jitter import JitterError
from venfracsynth.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
CARRIER = 799e6
FREF = 50e6


def flat(freq):
    ones = np.ones_like(np.asarray(freq, dtype=float))
    return {"reference": ones, "vco": ones, "pump": ones}


def white_sources(levels, kind="vco"):
    spectra = {name: {"kind": kind, "freq_hz": [1e3, 1e5, 1e7, 1e9], "psd": [level] * 4}
               for name, level in levels.items()}
    return {"carrier_hz": CARRIER, "fref_hz": FREF, "spectra": spectra}


class Integration(unittest.TestCase):
    def test_white_phase_noise(self):
        level = 1e-12
        result = jitter.integrate(white_sources({"ring": level}), flat)
        expected = math.sqrt(level * (25e6 - 1e4)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(result["total_s"] / expected, 1.0, delta=0.01)
        self.assertAlmostEqual(result["parts_s"]["ring"], result["total_s"], delta=1e-18)

    def test_twice_the_psd_gives_root_two(self):
        single = jitter.integrate(white_sources({"ring": 1e-12}), flat)["total_s"]
        double = jitter.integrate(white_sources({"ring": 2e-12}), flat)["total_s"]
        self.assertAlmostEqual(double / single, math.sqrt(2), delta=0.005)

    def test_falling_spectrum_between_coarse_points(self):
        freq = np.logspace(3, 9, 31)
        sources = {"carrier_hz": CARRIER, "fref_hz": FREF,
                   "spectra": {"ring": {"kind": "vco", "freq_hz": freq.tolist(), "psd": (1e-2 / freq**2).tolist()}}}
        expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(jitter.integrate(sources, flat)["total_s"] / expected, 1.0, delta=0.01)

    def test_reference_time_noise_passes_as_time(self):
        ratio = CARRIER / FREF
        sources = white_sources({"refbuf": 1e-30}, kind="reference")

        def transfer(freq):
            return {"reference": np.full(np.shape(freq), ratio), "vco": np.zeros(np.shape(freq)),
                    "pump": np.zeros(np.shape(freq))}

        expected = math.sqrt(1e-30 * (25e6 - 1e4))
        self.assertAlmostEqual(jitter.integrate(sources, transfer)["total_s"] / expected, 1.0, delta=0.01)

    def test_pump_current_through_its_entry(self):
        sources = white_sources({"pump": 1e-24}, kind="pump")

        def transfer(freq):
            return {"reference": np.zeros(np.shape(freq)), "vco": np.zeros(np.shape(freq)),
                    "pump": np.full(np.shape(freq), 3e6 + 0j)}

        expected = 3e6 * math.sqrt(1e-24 * (25e6 - 1e4)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(jitter.integrate(sources, transfer)["total_s"] / expected, 1.0, delta=0.01)

    def test_parts_add_in_power_in_either_order(self):
        for first, second in ((1e-12, 4e-12), (4e-12, 1e-12)):
            result = jitter.integrate(white_sources({"a": first, "b": second}), flat)
            unit = math.sqrt(25e6 - 1e4) / (2 * math.pi * CARRIER)
            self.assertAlmostEqual(result["parts_s"]["a"] / (math.sqrt(first) * unit), 1.0, delta=0.01)
            self.assertAlmostEqual(result["parts_s"]["b"] / (math.sqrt(second) * unit), 1.0, delta=0.01)
            self.assertAlmostEqual(result["total_s"] / (math.sqrt(first + second) * unit), 1.0, delta=0.01)

    def test_empty_or_garbled_sources_fail(self):
        with self.assertRaises(JitterError):
            jitter.integrate({"carrier_hz": CARRIER, "fref_hz": FREF, "spectra": {}}, flat)
        with self.assertRaises(JitterError):
            jitter.integrate({}, flat)
        bad = white_sources({"ring": 1e-12})
        del bad["carrier_hz"]
        with self.assertRaises(JitterError):
            jitter.integrate(bad, flat)
        for change in ({"psd": [1e-12, float("nan"), 1e-12, 1e-12]}, {"psd": [1e-12, -1e-12, 1e-12, 1e-12]},
                       {"psd": [1e-12] * 3}, {"freq_hz": [1e5, 1e6, 1e7, 1e9]}, {"freq_hz": [1e3, 1e7, 1e5, 1e9]},
                       {"kind": "voltage"}, {"freq_hz": [1e3, 1e5, 1e6, 2e7]}):
            sources = white_sources({"ring": 1e-12})
            sources["spectra"]["ring"].update(change)
            with self.assertRaises(JitterError, msg=str(change)):
                jitter.integrate(sources, flat)

    def test_garbled_transfer_or_band_fails(self):
        sources = white_sources({"ring": 1e-12})
        with self.assertRaises(JitterError):
            jitter.integrate(sources, lambda freq: {"reference": np.ones_like(freq), "pump": np.ones_like(freq)})
        with self.assertRaises(JitterError):
            jitter.integrate(sources, lambda freq: dict(flat(freq), vco=np.full(np.shape(freq), np.nan)))
        with self.assertRaises(JitterError):
            jitter.integrate(sources, lambda freq: dict(flat(freq), vco=np.ones(3)))
        with self.assertRaises(JitterError):
            jitter.integrate(sources, flat, f_low=25e6, f_high=1e4)


class ClosedFormLoop(unittest.TestCase):
    def setUp(self):
        self.transfer = jitter.loop_transfer(**jitter.TT_LOOP)

    def test_limits(self):
        shapes = self.transfer(np.array([1e3, 1e9]))
        ratio = jitter.TT_LOOP["ratio"]
        self.assertAlmostEqual(abs(shapes["reference"][0]) / ratio, 1.0, delta=0.01)
        self.assertLess(abs(shapes["reference"][1]) / ratio, 0.01)
        self.assertLess(abs(shapes["vco"][0]), 0.01)
        self.assertAlmostEqual(abs(shapes["vco"][1]), 1.0, delta=0.01)
        pump = 2 * math.pi * ratio / jitter.TT_LOOP["icp_a"]
        self.assertAlmostEqual(abs(shapes["pump"][0]) / pump, 1.0, delta=0.01)

    def test_bandwidth_near_two_megahertz(self):
        freq = np.logspace(5, 8, 3001)
        gain = np.abs(self.transfer(freq)["reference"]) / jitter.TT_LOOP["ratio"]
        corner = freq[np.nonzero(gain < 1 / math.sqrt(2))[0][0]]
        self.assertGreater(corner, 1.5e6)
        self.assertLess(corner, 2.6e6)

    def test_bad_parameters_fail(self):
        with self.assertRaises(JitterError):
            jitter.loop_transfer(**dict(jitter.TT_LOOP, icp_a=0))


def synthetic_run(sensitivity, period=1.25e-9, node_offset=0.3, double_gain=1.0):
    """Edge times of clk_out and of the kicked node for the kick schedule, with a known sensitivity."""
    kicks = jitter.kick_schedule(period)
    times = np.array([kick[0] for kick in kicks])
    last = times[-1] + 8 * period
    first = jitter.WARMUP_S
    cycles = np.arange(int((last - first) / period))
    edges = first + cycles * period + 0.17e-12 * (-1.0) ** cycles
    rises = {node: first + (cycles + offset) * period for node, offset in (("internal", node_offset),
                                                                              ("output", node_offset + 0.5))}
    phases = []
    for time, node, charge in kicks:
        before = rises[node][rises[node] < time][-1]
        theta = 2 * math.pi * ((time - before) / period % 1.0)
        shift = -sensitivity(theta) * charge * period / (2 * math.pi)
        if charge > jitter.KICK_CHARGE_C:
            shift *= double_gain
        phases.append(theta)
        edges = np.where(edges > time, edges + shift, edges)
        for node_name in rises:
            rises[node_name] = np.where(rises[node_name] > time, rises[node_name] + shift, rises[node_name])

        # ring amplitude recovering over the next cycles, which the fit must leave out
        since = (edges - time) / period
        edges = edges + np.where((since > 0) & (since < 3), 0.4e-12 * np.exp(-since), 0.0)
    return kicks, times, edges, rises, np.array(phases)


def known_sensitivity(theta):
    return 1.1e13 * np.sin(theta) + 3e12 * np.cos(2 * theta) - 5e11


def sine_through(time, rises):
    """A 1.8 V sine that rises through mid-rail at each of the given times."""
    cycles = np.interp(time, rises, np.arange(rises.size))
    return 0.9 + 0.9 * np.sin(2 * math.pi * cycles)


def synthetic_wave(double_gain=1.0):
    kicks, _, edges, rises, _ = synthetic_run(known_sensitivity, double_gain=double_gain)
    time = np.arange(edges[0] - 0.1e-9, edges[-1] + 0.1e-9, 2e-12)
    wave = {"time": time, "v(clk_out)": sine_through(time, edges)}
    wave["v(xring.n1)"] = sine_through(time, rises["internal"])
    wave["v(ph)"] = sine_through(time, rises["output"])
    return wave, kicks


class ImpulseSensitivity(unittest.TestCase):
    def test_curves_from_waveforms(self):
        wave, kicks = synthetic_wave()
        curves = jitter.isf_curves(wave, kicks, 1.8)
        self.assertAlmostEqual(curves["period_s"] / 1.25e-9, 1.0, delta=1e-5)
        for node in ("internal", "output"):
            found = curves[node]
            self.assertEqual(found["theta"].size, jitter.KICKS_PER_NODE)
            error = np.max(np.abs(found["sensitivity"] - known_sensitivity(found["theta"])))
            self.assertLess(error, 0.02 * 1.4e13)
            self.assertAlmostEqual(found["linearity"], 1.0, delta=0.02)

    def test_nonlinear_kicks_fail(self):
        wave, kicks = synthetic_wave(double_gain=0.75)
        with self.assertRaises(JitterError):
            jitter.isf_curves(wave, kicks, 1.8)

    def test_recovers_a_known_sensitivity(self):
        period = 1.25e-9
        kicks, times, edges, rises, _ = synthetic_run(known_sensitivity, period)
        shifts, fitted, residual = jitter.phase_steps(edges, times, period * 1.0003)
        self.assertAlmostEqual(fitted / period, 1.0, delta=1e-6)
        self.assertLess(residual, 1e-15)
        for node in ("internal", "output"):
            chosen = [index for index, kick in enumerate(kicks) if kick[1] == node]
            charge = np.array([kicks[index][2] for index in chosen])
            theta = jitter.kick_phases(times[chosen], rises[node], fitted)
            found = -2 * math.pi * shifts[chosen] / fitted / charge
            error = np.max(np.abs(found - known_sensitivity(theta)))
            self.assertLess(error, 0.01 * 1.4e13)

    def test_charge_that_advances_the_ring_is_positive(self):
        period = 1.25e-9
        _, times, edges, _, _ = synthetic_run(lambda theta: np.full_like(theta, 1e13), period)
        shifts, _, _ = jitter.phase_steps(edges, times, period)
        self.assertTrue(np.all(shifts < 0))

    def test_spline_follows_a_smooth_curve(self):
        theta = (np.arange(20) * jitter.GOLDEN % 1.0) * 2 * math.pi
        spline = jitter.isf_spline(theta, known_sensitivity(theta))
        grid = np.linspace(0, 2 * math.pi, 200)
        self.assertLess(np.max(np.abs(spline(grid) - known_sensitivity(grid))), 0.02 * 1.4e13)
        self.assertAlmostEqual(float(spline(grid[5] + 2 * math.pi)), float(spline(grid[5])), delta=1e6)

    def test_schedule_pairs_double_kicks_with_single_ones(self):
        period = 1.25e-9
        kicks = jitter.kick_schedule(period)
        self.assertGreaterEqual(len(kicks), 20)
        self.assertLessEqual(len(kicks), 50)
        times = np.array([kick[0] for kick in kicks])
        self.assertTrue(np.all(np.diff(times) > (jitter.KICK_SPACING_CYCLES - 1) * period))
        for index, (time, node, charge) in enumerate(kicks):
            if charge > jitter.KICK_CHARGE_C:
                partner = kicks[index - 2]
                self.assertEqual(partner[1], node)
                self.assertAlmostEqual(partner[2] * 2, charge)
                slots = (time - partner[0]) / period
                self.assertAlmostEqual(slots, round(slots), delta=1e-6)

    def test_deck_period_cancels_the_alternating_load(self):
        period = 1.25e-9
        count = np.arange(40)
        edges = jitter.WARMUP_S + 0.3e-9 + count * period + 7e-12 * (-1.0) ** count
        before = np.array([1e-9, 5e-9])
        self.assertAlmostEqual(jitter.deck_period(np.concatenate([before, edges])) / period, 1.0, delta=1e-9)
        self.assertAlmostEqual(jitter.deck_period(edges * 1.003) / period, 1.003, delta=1e-6)

    def test_deck_period_needs_edges_after_the_warmup(self):
        edges = jitter.WARMUP_S + np.arange(40) * 1.25e-9
        with self.assertRaises(JitterError):
            jitter.deck_period(edges[:8])
        with self.assertRaises(JitterError):
            jitter.deck_period(np.arange(9) * 1.25e-9)
        with self.assertRaises(JitterError):
            jitter.deck_period(np.where(np.arange(40) == 20, np.nan, edges))
        with self.assertRaises(JitterError):
            jitter.deck_period(edges[::-1])

    def test_golden_phases_stay_apart_at_the_deck_period(self):
        period = 1.2515e-9
        kicks = jitter.kick_schedule(period)
        times = np.array([kick[0] for kick in kicks if kick[1] == "output" and kick[2] == jitter.KICK_CHARGE_C])
        phases = np.sort(np.mod((times - times[0]) / period, 1.0))
        self.assertGreater(np.min(np.diff(np.append(phases, phases[0] + 1))), 0.02)

    def test_pulse_area_is_the_charge(self):
        line = jitter.kick_sources([(1e-9, "internal", 1e-15)])[0]
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        time, current = np.array(values[0::2]), np.array(values[1::2])
        self.assertAlmostEqual(np.trapezoid(current, time) / 1e-15, 1.0, delta=1e-6)

    def test_missing_or_garbled_edges_fail(self):
        period = 1.25e-9
        _, times, edges, _, _ = synthetic_run(known_sensitivity, period)
        with self.assertRaises(JitterError):
            jitter.phase_steps(np.delete(edges, 100), times, period)
        with self.assertRaises(JitterError):
            jitter.phase_steps(np.where(np.arange(edges.size) == 50, np.nan, edges), times, period)
        with self.assertRaises(JitterError):
            jitter.phase_steps(edges, np.append(times, edges[-1] + period), period)
        with self.assertRaises(JitterError):
            jitter.phase_steps(edges[:5], times, period)
        with self.assertRaises(JitterError):
            jitter.isf_spline([0.1, 0.1, 0.5, 2.0], [1, 2, 3, 4])


class Cyclostationary(unittest.TestCase):
    def test_constant_sensitivity_and_white_noise(self):
        points = 32
        white, flicker = jitter.cyclostationary(np.full(points, 2e12), {"m": np.full(points, 3e-23)},
                                                {"m": np.zeros((points, 4))})
        self.assertAlmostEqual(white / (4e24 * 3e-23), 1.0, delta=1e-9)
        self.assertTrue(np.all(flicker == 0))

    def test_flicker_of_each_device_counts_on_its_own(self):
        points = 64
        theta = 2 * math.pi * np.arange(points) / points
        sensitivity = np.sin(theta)
        pull_up = np.where(np.sin(theta) > 0, 1.0, 0.0)
        pull_down = np.where(np.sin(theta) < 0, 1.0, 0.0)
        flicker = {"up": np.outer(pull_up, [4.0, 1.0]), "down": np.outer(pull_down, [4.0, 1.0])}
        white = {"up": np.zeros(points), "down": np.zeros(points)}
        _, result = jitter.cyclostationary(sensitivity, white, flicker)
        lobe = np.mean(np.abs(sensitivity) * pull_up)
        self.assertAlmostEqual(result[0] / (2 * 4.0 * lobe**2), 1.0, delta=1e-9)
        self.assertAlmostEqual(result[1] / (2 * 1.0 * lobe**2), 1.0, delta=1e-9)

    def test_white_noise_weights_by_the_square(self):
        points = 32
        sensitivity = np.where(np.arange(points) < 8, 1e13, 0.0)
        white, _ = jitter.cyclostationary(sensitivity, {"m": np.full(points, 1e-22)}, {"m": np.zeros((points, 2))})
        self.assertAlmostEqual(white / (0.25 * 1e26 * 1e-22), 1.0, delta=1e-9)

    def test_mismatched_inputs_fail(self):
        with self.assertRaises(JitterError):
            jitter.cyclostationary(np.ones(8), {"m": np.ones(7)}, {"m": np.ones((8, 2))})
        with self.assertRaises(JitterError):
            jitter.cyclostationary(np.ones(8), {"m": np.ones(8)}, {"n": np.ones((8, 2))})
        with self.assertRaises(JitterError):
            jitter.cyclostationary(np.ones(8), {"m": -np.ones(8)}, {"m": np.ones((8, 2))})


class EdgeNoise(unittest.TestCase):
    def test_white_and_flicker_parts(self):
        white = jitter.edge_time_noise(2e-23, np.zeros(3), 1e-4, 100e-12, 50e6)
        self.assertTrue(np.allclose(white, 2e-23 * 100e-12 / (1e-8 * 50e6)))
        double = jitter.edge_time_noise(4e-23, np.zeros(3), 1e-4, 100e-12, 50e6)
        self.assertTrue(np.allclose(double / white, 2.0))
        slow = jitter.edge_time_noise(0.0, np.array([1e-18, 1e-20]), 1e-4, 100e-12, 50e6)
        self.assertTrue(np.allclose(slow, np.array([1e-18, 1e-20]) * 1e-12))

    def test_bad_inputs_fail(self):
        with self.assertRaises(JitterError):
            jitter.edge_time_noise(1e-23, np.zeros(2), 0.0, 1e-10)
        with self.assertRaises(JitterError):
            jitter.edge_time_noise(-1e-23, np.zeros(2), 1e-4, 1e-10)
        with self.assertRaises(JitterError):
            jitter.edge_time_noise(1e-23, np.array([-1.0]), 1e-4, 1e-10)


def noise_raw(points, devices, output=None, flags="real"):
    """ASCII rawfile text of a noise analysis: devices maps a vector name to its densities."""
    freq = np.logspace(3, 3 + points - 1, points)
    names = ["frequency", "inoise_spectrum"] + list(devices) + ["onoise_spectrum"]
    if output is None:
        totals = [values for name, values in devices.items()
                  if not any(name != other and name.startswith(other) for other in devices)]
        output = np.sqrt(sum(np.asarray(values) ** 2 for values in totals))
    columns = [freq, np.ones(points)] + [np.asarray(values) for values in devices.values()] + [output]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


class NoiseRawfile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise.raw"
        self.devices = {
            "onoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8": [3e-12, 2e-12, 1e-12],
            "onoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8.1overf": [2.9e-12, 1.5e-12, 0.1e-12],
            "onoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8.id": [0.5e-12, 0.5e-12, 0.5e-12],
            "onoise_r.xbias.xr1.rbody": [1e-12, 1e-12, 1e-12],
            "onoise_r.xbias.xr1.rbody_1overf": [0.0, 0.0, 0.0],
            "onoise_r.xbias.xr1.rbody_thermal": [1e-12, 1e-12, 1e-12],
        }

    def tearDown(self):
        self.folder.cleanup()

    def test_devices_and_groups(self):
        self.path.write_text(noise_raw(3, self.devices))
        data = jitter.read_noise_raw(self.path)
        self.assertTrue(np.allclose(data["frequency"], [1e3, 1e4, 1e5]))
        spectra = jitter.device_spectra(data)
        self.assertEqual(set(spectra), {"xpump.xm1.msky130_fd_pr__nfet_01v8", "xbias.xr1.rbody"})
        total, flicker = jitter.grouped(spectra, "xpump.")
        self.assertTrue(np.allclose(total, np.array([3e-12, 2e-12, 1e-12]) ** 2))
        self.assertTrue(np.allclose(flicker, np.array([2.9e-12, 1.5e-12, 0.1e-12]) ** 2))
        total, flicker = jitter.grouped(spectra, "xbias.")
        self.assertTrue(np.allclose(total, 1e-24))
        with self.assertRaises(SimulationError):
            jitter.grouped(spectra, "xdtc.")

    def test_devices_must_add_up(self):
        self.path.write_text(noise_raw(3, self.devices, output=np.full(3, 1e-11)))
        with self.assertRaises(SimulationError):
            jitter.device_spectra(jitter.read_noise_raw(self.path))

    def test_garbled_files_fail(self):
        text = noise_raw(3, self.devices)
        cases = [text.replace("No. Points: 3", "No. Points: 4"), text.replace("Flags: real", "Flags: complex"),
                 text.replace("1.000000000000000e+04", "1.0000e+0x"), text.replace("onoise_spectrum", "total"),
                 text.split("Values:")[0]]
        for case in cases:
            self.path.write_text(case)
            with self.assertRaises(SimulationError):
                jitter.read_noise_raw(self.path)
        with self.assertRaises(SimulationError):
            jitter.read_noise_raw(Path(self.folder.name) / "missing.raw")


class ResistorNoiseInTheKit(unittest.TestCase):
    """A kit resistor read through .noise, the rawfile and device_spectra gives 4kT/R."""

    def test_thermal_noise_of_a_kit_resistor(self):
        if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
            self.fail("ngspice and PDK_ROOT are needed")
        deck = "\n".join([
            "* kit resistor noise",
            f'.include "{CASES / "header_tt.spice"}"',
            "vhold hold 0 dc 1 ac 1",
            "rsense top hold 1 noisy=0",
            "xr 0 top 0 sky130_fd_pr__res_high_po W=1.41 L=59.6",
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            "op",
            "let current = i(vhold)",
            "echo resistor_current = $&current",
            "noise v(top,hold) vhold dec 2 1e5 1e8 1",
            "setplot previous",
            "write noise.raw",
            ".endc",
            ".end",
        ])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "resistor.sp").write_text(deck + "\n")
            log = subprocess.run(["ngspice", "-b", "resistor.sp"], cwd=folder, capture_output=True, text=True).stdout
            current = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("resistor_current")]
            self.assertEqual(len(current), 1, log[-2000:])
            spectra = jitter.device_spectra(jitter.read_noise_raw(Path(folder) / "noise.raw"))
        total, flicker = jitter.grouped(spectra, "xr.")
        resistance = 1.0 / abs(current[0])
        expected = 4 * BOLTZMANN * 300.15 / resistance
        self.assertAlmostEqual(float(np.median(total - flicker)) / expected, 1.0, delta=0.02)


if __name__ == "__main__":
    unittest.main()


class CellDevices(unittest.TestCase):
    def test_devices_found_by_drain_or_source_through_include(self):
        from venfracsynth.jitter import cell_devices
        top = Path(__file__).resolve().parent / "cases" / "dtc_cell_devices_top.spice"
        found = cell_devices(top, "dtc", ["a_c7a", "x_c7a", "y1_c7a"])
        self.assertEqual(found, {"x0", "x1", "x3"})

    def test_no_device_or_missing_file_fails(self):
        from venfracsynth.jitter import cell_devices
        from venfracsynth.ngspice import SimulationError
        case = Path(__file__).resolve().parent / "cases" / "dtc_cell_devices.spice"
        with self.assertRaises(SimulationError):
            cell_devices(case, "dtc", ["x_c5"])
        with self.assertRaises(SimulationError):
            cell_devices(case.with_name("absent.spice"), "dtc", ["x_c7a"])
