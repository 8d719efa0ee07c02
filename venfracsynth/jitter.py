"""Random-jitter estimate from the ring's impulse sensitivity and the blocks' device noise."""

import math
import re
from pathlib import Path

import numpy as np

from venfracsynth import measure, osc
from venfracsynth.ngspice import ROOT, SimulationError, figures, raw_header, read_wrdata, run_deck, write_setup

CARRIER_HZ = 799e6
FREF_HZ = 50e6

# kicks
ISF_DECK = ROOT / "benches" / "isf.sp"
KICK_NODES = {"internal": "xring.n1", "output": "ph"}
KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 10e-12
KICKS_PER_NODE = 20
CHECK_KICKS_PER_NODE = 4
KICK_SPACING_CYCLES = 6
SETTLE_CYCLES = 3.5
WARMUP_S = 12e-9
LEAD_CYCLES = 10
ISF_STEPS_PER_CYCLE = 100
LINEARITY_TOLERANCE = 0.1
KVCO_AGREEMENT = (0.75, 1.33)
GOLDEN = (math.sqrt(5) - 1) / 2

# held stages
RING_DECK = ROOT / "benches" / "noise_ring.sp"
RING_BIAS_DECK = ROOT / "benches" / "noise_ring_bias.sp"
PUMP_DECK = ROOT / "benches" / "noise_pump.sp"
EDGES_DECK = ROOT / "benches" / "noise_edges.sp"
FROZEN_DECK = ROOT / "benches" / "noise_edges_frozen.sp"
STAGES = {
    "internal": {"in": "v(ph)", "in_b": "v(ph_b)", "out": "v(xring.n1)", "out_b": "v(xring.n1_b)", "nodes": 4},
    "output": {"in": "v(xring.n2)", "in_b": "v(xring.n2_b)", "out": "v(ph)", "out_b": "v(ph_b)", "nodes": 2},
}
BIAS_POINTS = 32
GATE_STEP_V = 1e-3
REFBUF_STAGES = [("v(ref_in)", "v(xrefbuf.sy)", "fall"), ("v(xrefbuf.sy)", "v(xrefbuf.rb1)", "rise"),
                 ("v(xrefbuf.rb1)", "v(xrefbuf.rb2)", "fall"), ("v(xrefbuf.rb2)", "v(ref)", "rise")]
DTC_CELLS = ["c7a", "c6a", "c7b", "fine", "c5", "c7c", "c6b", "c7d", "dum"]
DTC_CODE = 128
PUMP_CODE = 2
CARRIER_TOLERANCE = 0.005
EDGE_START_S = 2e-9
EDGE_SPAN_S = 6e-9

UNITS = {"vco": "rad^2/Hz", "reference": "s^2/Hz", "pump": "A^2/Hz"}
POINTS_PER_DECADE = 400

# closed-form loop for the module's own runs: Icp at code 2, R, C1 and C2 of the filter and the
# oscillator gain at the 799 MHz preset, all at tt (charge pump and closed-loop bench notes)
TT_LOOP = {"icp_a": 50e-6, "r_ohm": 14.1e3, "c1_f": 35e-12, "c2_f": 1.75e-12, "kvco_hz_per_v": 188e6,
           "ratio": 15.98}


class JitterError(ValueError):
    pass


def kick_schedule(period, start=WARMUP_S + LEAD_CYCLES / CARRIER_HZ):
    """Kicks in time order as (centre time, node type, charge).

    The single-charge kicks of a node type step through the cycle by the golden ratio. A few are
    repeated at twice the charge at the same phase two slots later, which checks linearity.
    """
    if not period > 0:
        raise JitterError("period must be positive")
    partners = set(range(2, KICKS_PER_NODE, KICKS_PER_NODE // CHECK_KICKS_PER_NODE))
    per_node = []
    for index in range(KICKS_PER_NODE):
        place = (index * GOLDEN) % 1.0
        per_node.append((place, KICK_CHARGE_C))
        if index in partners:
            per_node.append((place, 2 * KICK_CHARGE_C))
    kicks = []
    slot = 0
    for place, charge in per_node:
        for node in KICK_NODES:
            kicks.append((start + (slot * KICK_SPACING_CYCLES + place) * period, node, charge))
            slot += 1
    return kicks


def kick_sources(kicks):
    """One PWL current source a node, each kick a triangle of KICK_WIDTH_S whose area is its charge."""
    lines = []
    for node, target in KICK_NODES.items():
        points = [(0.0, 0.0)]
        for centre, kind, charge in sorted(kicks):
            if kind != node:
                continue
            peak = 2 * charge / KICK_WIDTH_S
            points += [(centre - KICK_WIDTH_S / 2, 0.0), (centre, peak), (centre + KICK_WIDTH_S / 2, 0.0)]
        text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        lines.append(f"ikick_{node} 0 {target} pwl({text})")
    return lines


def phase_steps(edges, kick_times, period, settle_cycles=SETTLE_CYCLES):
    """Shift of the edge train at each kick (s, positive = later), by one least-squares fit over every edge.

    The fit holds a start time, the period, an alternating term for the prescaler's load on every other
    edge, and one step a kick. Edges closer than settle_cycles after a kick are left out while the
    ring's amplitude recovers.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)):
        raise JitterError("need eight finite edge times or more")
    if kick_times.ndim != 1 or kick_times.size == 0 or not np.all(np.isfinite(kick_times)):
        raise JitterError("no kicks")
    if np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times are not increasing")
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edge times are not increasing")
    periods = np.diff(edges)
    if np.any(np.abs(periods / period - 1) > 0.1):
        raise JitterError("an edge is missing or the ring is not at its period")
    if kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1]:
        raise JitterError("kicks must fall between the first and last edge")

    count = np.rint((edges - edges[0]) / period)
    after = edges[:, None] > kick_times[None, :]
    since = edges[:, None] - kick_times[None, :]
    unsettled = np.any((since > 0) & (since < settle_cycles * period), axis=1)
    kept = ~unsettled
    for index in range(kick_times.size):
        window = kept & (edges > kick_times[index])
        if index + 1 < kick_times.size:
            window &= edges < kick_times[index + 1]
        if np.count_nonzero(window) < 2:
            raise JitterError("kicks too close together to measure each step")
    columns = [np.ones_like(edges), count, (-1.0) ** count, *after.T.astype(float)]
    matrix = np.column_stack(columns)[kept]
    solution, *_ = np.linalg.lstsq(matrix, edges[kept], rcond=None)
    residual = edges[kept] - matrix @ solution
    return solution[3:], float(solution[1]), float(np.std(residual))


def kick_phases(kick_times, node_rises, period):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising crossing of the kicked node before it."""
    node_rises = np.sort(np.asarray(node_rises, dtype=float))
    kick_times = np.asarray(kick_times, dtype=float)
    place = np.searchsorted(node_rises, kick_times) - 1
    if np.any(place < 0):
        raise JitterError("a kick comes before the first rising crossing of its node")
    delay = kick_times - node_rises[place]
    if np.any(delay > 1.1 * period):
        raise JitterError("a rising crossing is missing before a kick")
    return 2 * math.pi * np.mod(delay / period, 1.0)


def deck_period(edges, after=WARMUP_S):
    """Mean period of an edge train after a time, over an even number of periods so that the
    prescaler's load on every other edge cancels."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise JitterError("edge times must be a finite vector")
    edges = edges[edges > after]
    count = (edges.size - 1) // 2 * 2
    if count < 8:
        raise JitterError("need nine edges or more after the warm-up to measure the period")
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edge times are not increasing")
    return float((edges[count] - edges[0]) / count)


def isf_run(folder, header, netlist, band, vctrl, period, steps_per_cycle=ISF_STEPS_PER_CYCLE):
    """One transient of ring, combiner and loads with every kick; returns the waveforms and the kicks.

    The kicks are placed by the period that this deck itself gives, from a first run without kicks
    at the same time step. With the preset's period, which may lie up to 0.1 % away, the golden-ratio
    steps between kick phases can come out near 3/8, and the kicks then bunch at eight phases.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = period / steps_per_cycle

    def run(kicks, stop):
        extra = [f'.include "{osc.cell_library()}"', f".csparam run_step={step:.4g}", f".csparam run_stop={stop:.6g}"]
        extra += osc.band_code(band)
        write_setup(folder, header, netlist, levels=osc.LEVELS, params={"vctrl": f"{vctrl:.6f}"}, extra=extra)
        (folder / "stimulus.spice").write_text("\n".join(kick_sources(kicks)) + "\n")
        (folder / "isf.dat").unlink(missing_ok=True)
        run_deck(ISF_DECK, folder)
        return read_wrdata(folder / "isf.dat")

    free = run([], WARMUP_S + (LEAD_CYCLES + 12) * period)
    own = deck_period(measure.crossings(free["time"], free["v(clk_out)"], osc.header_vdd(header) / 2, "rise"))
    if abs(own / period - 1) > CARRIER_TOLERANCE:
        raise JitterError(f"the kick deck rings at {1e-6 / own:.2f} MHz, away from the preset")
    kicks = kick_schedule(own)
    return run(kicks, kicks[-1][0] + (KICK_SPACING_CYCLES + 1) * own), kicks


def read_noise_raw(path):
    """Every vector of an ASCII rawfile written after a noise analysis, as {name: array}."""
    path = Path(path)
    lines, header, index, count, points = raw_header(path)
    if header.get("Flags") != "real" or index == len(lines) or points < 2:
        raise SimulationError(f"rawfile {path} is not a real ASCII noise rawfile")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise SimulationError(f"garbled variable line '{line}' in {path}")
        names.append(parts[1])
    body = lines[index + 1 + count:]
    if len(names) != count or not body or body[0].strip() != "Values:":
        raise SimulationError(f"rawfile {path} has no values section")
    words = " ".join(body[1:]).split()
    if len(words) != points * (count + 1):
        raise SimulationError(f"rawfile {path} holds {len(words)} numbers, not {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationError(f"rawfile {path} holds a value that is not a number") from None
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise SimulationError(f"rawfile {path} has garbled points")
    data = dict(zip(names, table[:, 1:].T))
    if names[0] != "frequency" or "onoise_spectrum" not in data:
        raise SimulationError(f"rawfile {path} is not from a noise analysis")
    if np.any(np.diff(data["frequency"]) <= 0) or data["frequency"][0] <= 0:
        raise SimulationError(f"frequencies in {path} do not rise")
    return data


def device_spectra(data, tolerance=0.02):
    """Power spectra of each noisy device of a noise rawfile, {instance path: (total, flicker)}.

    ngspice writes each device's density and its parts (.1overf, .id, _thermal ...) as separate
    vectors; a part is a vector whose name extends another's. The devices must add up, in power,
    to the output spectrum within tolerance.
    """
    names = [name for name in data if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    known = set(names)

    def parent(name):
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] in "._" and name[:cut] in known:
                return name[:cut]
        return None

    devices = {}
    for name in names:
        if parent(name) is None:
            match = re.match(r"onoise[._][a-z]+\.(.+)$", name)
            path = match.group(1) if match else ""
            if not path:
                raise SimulationError(f"noise vector {name} names no device")
            devices[name] = [path, None]
    for name in names:
        owner = parent(name)
        if owner is not None and name[len(owner) + 1:] == "1overf":
            devices[owner][1] = name
    if not devices:
        raise SimulationError("the rawfile holds no device noise")

    spectra = {}
    for name, (path, flicker) in devices.items():
        total = np.asarray(data[name]) ** 2
        part = np.asarray(data[flicker]) ** 2 if flicker else np.zeros_like(total)
        if path in spectra:
            raise SimulationError(f"two noise vectors name device {path}")
        spectra[path] = (total, np.minimum(part, total))
    summed = sum(total for total, _ in spectra.values())
    output = np.asarray(data["onoise_spectrum"]) ** 2
    if np.any(np.abs(summed - output) > tolerance * output):
        raise SimulationError("device noise does not add up to the output noise")
    return spectra


def grouped(spectra, prefix):
    """Total and flicker power of every device whose instance path starts with prefix."""
    chosen = [value for path, value in spectra.items() if path.startswith(prefix)]
    if not chosen:
        raise SimulationError(f"no noisy device under {prefix}")
    return sum(value[0] for value in chosen), sum(value[1] for value in chosen)


def isf_curves(wave, kicks, vdd):
    """Sensitivity (rad/C) against phase for each node type, from the kick run, with its linearity check."""
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    edges = edges[edges > WARMUP_S]
    if edges.size < 8:
        raise JitterError("clk_out has too few edges in the kick run")
    kick_times = np.array([kick[0] for kick in kicks])
    shifts, period, residual = phase_steps(edges, kick_times, float(np.median(np.diff(edges))))
    curves = {"period_s": period, "residual_s": residual}
    for node, name in (("internal", "v(xring.n1)"), ("output", "v(ph)")):
        chosen = np.array([index for index, kick in enumerate(kicks) if kick[1] == node])
        charge = np.array([kicks[index][2] for index in chosen])
        theta = kick_phases(kick_times[chosen], measure.crossings(time, wave[name], vdd / 2, "rise"), period)
        sensitivity = -2 * math.pi * shifts[chosen] / period / charge
        single = np.isclose(charge, KICK_CHARGE_C, rtol=1e-6, atol=0.0)

        # each double kick follows its single partner at the same phase, two slots later
        doubled = np.nonzero(~single)[0]
        if doubled.size < 2 or np.any(doubled < 1) or np.any(~single[doubled - 1]):
            raise JitterError("double-charge kicks lack their single partners")
        first, second = sensitivity[doubled - 1], sensitivity[doubled]
        linearity = float(np.dot(first, second) / np.dot(first, first))
        if abs(linearity - 1) > LINEARITY_TOLERANCE:
            raise JitterError(f"{node} kicks are not linear: twice the charge gives {linearity:.3f} of the sensitivity")
        curves[node] = {
            "theta": theta[single],
            "sensitivity": sensitivity[single],
            "linearity": linearity,
            "linearity_spread": float(np.max(np.abs(second - first)) / np.max(np.abs(sensitivity[single]))),
        }
    return curves


def isf_spline(theta, sensitivity):
    """Periodic cubic spline through the kicks' sensitivities."""
    from scipy.interpolate import CubicSpline

    theta = np.mod(np.asarray(theta, dtype=float), 2 * math.pi)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if theta.size < 4 or sensitivity.shape != theta.shape:
        raise JitterError("need four kicks or more of one node type")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(sensitivity))):
        raise JitterError("kick results hold nan or inf")
    order = np.argsort(theta)
    x, y = theta[order], sensitivity[order]
    if np.any(np.diff(x) < 1e-6):
        raise JitterError("two kicks share a phase")
    spline = CubicSpline(np.append(x, x[0] + 2 * math.pi), np.append(y, y[0]), bc_type="periodic")
    return lambda value: spline(np.mod(value - x[0], 2 * math.pi) + x[0])


def white_level(total, flicker, freq, low=1e6):
    """White part of a device's noise power: the median of its non-flicker part from low upwards."""
    freq = np.asarray(freq, dtype=float)
    above = freq >= low
    if not np.any(above):
        raise JitterError("no noise points above the white-noise band's start")
    return float(np.median((np.asarray(total) - np.asarray(flicker))[above]))


def cyclostationary(sensitivity, white, flicker):
    """Numerators of the phase noise of one node, (2 pi f)^2 S_phi(f) in rad^2/s^2/Hz, as (white, flicker).

    sensitivity holds h at each of the cycle's bias points, white maps a device to its white power
    (A^2/Hz) at each point, and flicker to its flicker power (points x frequencies). White noise
    folds from every harmonic, so its part is the mean of h^2 W. Flicker reaches the phase through
    the mean of h times its own modulation, device by device.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size < 4 or not np.all(np.isfinite(sensitivity)):
        raise JitterError("need finite sensitivities at four bias points or more")
    if not white or set(white) != set(flicker):
        raise JitterError("white and flicker parts must name the same devices")
    total_white = 0.0
    total_flicker = 0.0
    for device in white:
        level = np.asarray(white[device], dtype=float)
        part = np.asarray(flicker[device], dtype=float)
        if level.shape != sensitivity.shape or part.ndim != 2 or part.shape[0] != sensitivity.size:
            raise JitterError(f"noise of {device} does not match the bias points")
        if np.any(level < 0) or np.any(part < 0) or not (np.all(np.isfinite(level)) and np.all(np.isfinite(part))):
            raise JitterError(f"noise of {device} is negative or not finite")
        total_white += float(np.mean(sensitivity**2 * level))
        total_flicker = total_flicker + np.mean(sensitivity[:, None] * np.sqrt(part), axis=0) ** 2
    return total_white, total_flicker


def edge_time_noise(white, flicker, current, ramp, fref=FREF_HZ):
    """One-sided time noise (s^2/Hz) of an edge that a current sets by charging its node for ramp seconds.

    White current noise integrated over the ramp gives each edge W ramp / (2 I^2) of variance, and
    the edges come at fref. Flicker is slow against the ramp and moves the edge by ramp / I times it.
    """
    flicker = np.asarray(flicker, dtype=float)
    if not (current > 0 and ramp > 0 and fref > 0 and white >= 0) or np.any(flicker < 0):
        raise JitterError("edge noise needs a positive current, ramp and rate and non-negative noise")
    return white * ramp / (current**2 * fref) + (ramp / current) ** 2 * flicker


def _cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _control_vector(name, values):
    return f"compose {name} values " + " ".join(f"{value:.6g}" for value in values)


def stage_points(wave, kicks, period, vdd, count=BIAS_POINTS):
    """Voltages of each stage type's inputs and outputs at count points of one cycle before the kicks.

    Phase 0 is the rising crossing of the stage's output, the same origin as its kicks.
    """
    time = wave["time"]
    before = kicks[0][0] - 1.5 * period
    points = {}
    for node, names in STAGES.items():
        rises = measure.crossings(time, wave[names["out"]], vdd / 2, "rise")
        rises = rises[(rises > WARMUP_S) & (rises < before)]
        if rises.size == 0:
            raise JitterError(f"no rising crossing of {names['out']} before the kicks")
        start = rises[-1]
        at = start + np.arange(count) / count * period
        delta = period / 500
        slope = (np.interp(start + delta, time, wave[names["out"]]) -
                 np.interp(start - delta, time, wave[names["out"]])) / (2 * delta)
        points[node] = {
            "theta": 2 * math.pi * np.arange(count) / count,
            **{port: np.interp(at, time, wave[names[port]]) for port in ("in", "in_b", "out", "out_b")},
            "slope": float(slope),
        }
    window = (time >= before - period) & (time <= before)
    return points, float(np.mean(wave["v(xring.vn)"][window])), float(np.mean(wave["v(xring.vp)"][window]))


def ring_noise(folder, header, netlist, points, vn, vp):
    """Noise of one held ring stage at every bias point of both stage types.

    Returns, per stage type, the current into the output, its slopes against vn and vp, and each
    device's white power and flicker spectrum at every point, with the frequencies.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    order = list(points)
    lines = [f"let count = {sum(points[node]['theta'].size for node in order)}"]
    for name, port in (("pin", "in"), ("pinb", "in_b"), ("pout", "out"), ("poutb", "out_b")):
        lines.append(_control_vector(name, np.concatenate([points[node][port] for node in order])))
    lines += [f"let vn0 = {vn:.6g}", f"let vp0 = {vp:.6g}",
              f"let vnstep = {vn + GATE_STEP_V:.6g}", f"let vpstep = {vp + GATE_STEP_V:.6g}"]
    (folder / "points.ctl").write_text("\n".join(lines) + "\n")
    write_setup(folder, header, netlist, params={"vn": f"{vn:.6g}", "vp": f"{vp:.6g}"})
    for old in folder.glob("noise_*.raw"):
        old.unlink()
    found = figures(run_deck(RING_DECK, folder))

    result = {}
    index = 0
    for node in order:
        size = points[node]["theta"].size
        current, slope_n, slope_p = [], [], []
        white, flicker = {}, {}
        freq = None
        for point in range(size):
            names = [f"current_{index}", f"current_vn_{index}", f"current_vp_{index}"]
            if any(name not in found for name in names):
                raise SimulationError(f"the stage run printed no currents for point {index}")
            current.append(found[names[0]])
            slope_n.append((found[names[1]] - found[names[0]]) / GATE_STEP_V)
            slope_p.append((found[names[2]] - found[names[0]]) / GATE_STEP_V)
            data = read_noise_raw(folder / f"noise_{index}.raw")
            if freq is None:
                freq = data["frequency"]
            elif not np.allclose(freq, data["frequency"]):
                raise SimulationError("noise runs of the stage differ in frequency")
            for path, (total, part) in device_spectra(data).items():
                if not path.startswith("xstage."):
                    continue
                white.setdefault(path, []).append(white_level(total, part, freq))
                flicker.setdefault(path, []).append(part)
            index += 1
        result[node] = {
            "current": np.array(current), "gain_vn": np.array(slope_n), "gain_vp": np.array(slope_p),
            "white": {path: np.array(values) for path, values in white.items()},
            "flicker": {path: np.array(values) for path, values in flicker.items()},
            "freq": freq,
        }
    return result


def ring_bias_noise(folder, header, netlist, band, vctrl, kfn, kfp):
    """Frequency noise (Hz^2/Hz) that the ring bias puts on the ring through vn and vp, and vn, vp against vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.ctl").write_text(f"let vtune0 = {vctrl:.6g}\nlet vstep = {vctrl + GATE_STEP_V:.6g}\n")
    params = {"vctrl": f"{vctrl:.6f}", "kfn": f"{kfn:.6g}", "kfp": f"{kfp:.6g}"}
    write_setup(folder, header, netlist, params=params,
                extra=[f'.include "{osc.cell_library()}"', *osc.band_code(band)])
    (folder / "noise_bias.raw").unlink(missing_ok=True)
    found = figures(run_deck(RING_BIAS_DECK, folder))
    needed = ("bias_vn", "bias_vp", "bias_vn_step", "bias_vp_step")
    if any(name not in found for name in needed):
        raise SimulationError("the ring bias run printed no vn or vp")
    data = read_noise_raw(folder / "noise_bias.raw")
    return {
        "freq": data["frequency"],
        "frequency_noise": data["onoise_spectrum"] ** 2,
        "vctrl_noise": data["inoise_spectrum"] ** 2,
        "vn": found["bias_vn"], "vp": found["bias_vp"],
        "vn_per_v": (found["bias_vn_step"] - found["bias_vn"]) / GATE_STEP_V,
        "vp_per_v": (found["bias_vp_step"] - found["bias_vp"]) / GATE_STEP_V,
    }


def pump_noise(folder, header, netlist, vctrl):
    """Pump, bias and filter noise into a held vctrl for the three steering states."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist, params={"vctrl": f"{vctrl:.6f}"})
    for old in folder.glob("noise_*.raw"):
        old.unlink()
    found = figures(run_deck(PUMP_DECK, folder))
    result = {}
    for state in ("both", "up", "dn"):
        name = f"pump_{state}_current"
        if name not in found:
            raise SimulationError(f"the pump run printed no {name}")
        data = read_noise_raw(folder / f"noise_pump_{state}.raw")
        spectra = device_spectra(data)
        result[state] = {"current": found[name], "freq": data["frequency"],
                         "pump": grouped(spectra, "xpump."), "bias": grouped(spectra, "xbias.")}
    data = read_noise_raw(folder / "noise_filter.raw")
    result["filter"] = {"freq": data["frequency"], "filter": grouped(device_spectra(data), "xfilter.")}
    return result


def _crossing_after(time, value, level, edge, after):
    found = measure.crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise JitterError(f"no {edge} crossing after {after:.3g} s")
    return float(found[0])


def _slope(time, value, at, delta=5e-12):
    return float((np.interp(at + delta, time, value) - np.interp(at - delta, time, value)) / (2 * delta))


def refbuf_points(wave, vdd):
    """Where each refbuf stage's output crosses mid-rail on a rising ref edge: its input, ref_in and slope."""
    time = wave["time"]
    mid = vdd / 2
    start = _crossing_after(time, wave["v(ref_in)"], mid, "rise", 0.0)
    stages = []
    for input_name, output_name, edge in REFBUF_STAGES:
        at = _crossing_after(time, wave[output_name], mid, edge, start - 0.2e-9)
        stages.append({"time": at, "input": float(np.interp(at, time, wave[input_name])),
                       "ref_in": float(np.interp(at, time, wave["v(ref_in)"])),
                       "slope": abs(_slope(time, wave[output_name], at))})
    if np.any(np.diff([stage["time"] for stage in stages]) <= 0):
        raise JitterError("the refbuf stages did not switch in order")
    return stages


def dtc_ramps(wave, vdd, trip):
    """Ramp of every DTC cell from zero to the trip level, by its slope there, on one div edge."""
    time = wave["time"]
    div = _crossing_after(time, wave["v(div)"], vdd / 2, "rise", 0.0)
    cells = []
    for cell in DTC_CELLS:
        at = _crossing_after(time, wave[f"v(xdtc.x_{cell})"], trip, "rise", div)
        slope = _slope(time, wave[f"v(xdtc.x_{cell})"], at)
        if not slope > 0:
            raise JitterError(f"DTC cell {cell} does not ramp up through its trip level")
        cells.append({"cell": cell, "time": at, "slope": slope, "ramp": trip / slope})
    if np.any(np.diff([cell["time"] for cell in cells]) <= 0):
        raise JitterError("the DTC cells did not fire in chain order")
    _crossing_after(time, wave["v(fb)"], vdd / 2, "rise", cells[-1]["time"])
    return cells


def cell_devices(netlist, subckt, nets):
    """Transistors of a subcircuit with a drain or source on one of nets, by instance name.

    An extracted netlist renumbers its devices, so a cell's devices are found by their nets.
    """
    lines, pending, seen = [], [Path(netlist)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.exists():
            raise SimulationError(f"netlist {path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
            match = re.match(r'\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', line, re.I)
            if match:
                pending.append((path.parent / match.group(1)).resolve())
    inside, found = False, set()
    wanted = {net.lower() for net in nets}
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x") and len(words) > 5 and re.search(r"[np]fet", words[5]):
            if words[1] in wanted or words[3] in wanted:
                found.add(words[0])
    if not found:
        raise SimulationError(f"no transistor of {subckt} on {', '.join(nets)} in {netlist}")
    return found


def edge_noise(folder, header, netlist, vdd, gain, code=DTC_CODE):
    """Refbuf and DTC edges: one transient for their switching points, then their held noise runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = [f"vcode{bit} code{bit} 0 dc {vdd if code >> bit & 1 else 0}" for bit in range(8)]
    levels += [f"vgain{bit} gain{bit} 0 dc {vdd if gain >> bit & 1 else 0}" for bit in range(9)]
    (folder / "stimulus.spice").write_text("\n".join(levels) + "\n")
    extra = [f'.include "{osc.cell_library()}"', f".csparam run_stop={EDGE_START_S + EDGE_SPAN_S:.4g}"]
    write_setup(folder, header, netlist, params={"edge": f"{EDGE_START_S:.4g}"}, extra=extra)
    (folder / "noise_edges.dat").unlink(missing_ok=True)
    run_deck(EDGES_DECK, folder)
    wave = read_wrdata(folder / "noise_edges.dat")
    stages = refbuf_points(wave, vdd)

    params = {"mid": f"{vdd / 2:.6g}"}
    for number, stage in enumerate(stages, start=1):
        params[f"refin{number}"] = f"{stage['ref_in']:.6g}"
        params[f"input{number}"] = f"{stage['input']:.6g}"
    write_setup(folder, header, netlist, params=params)
    for old in folder.glob("noise_*.raw"):
        old.unlink()
    found = figures(run_deck(FROZEN_DECK, folder))
    names = [f"current_ref{number}" for number in range(1, 5)] + ["current_dtc", "dtc_trip"]
    if any(name not in found for name in names):
        raise SimulationError("the held edge run printed no stage currents")
    for number, stage in enumerate(stages, start=1):
        data = read_noise_raw(folder / f"noise_ref{number}.raw")
        stage["current"] = abs(found[f"current_ref{number}"])
        stage["noise"] = grouped(device_spectra(data), f"xref{number}.")
        stage["freq"] = data["frequency"]
    data = read_noise_raw(folder / "noise_dtc.raw")
    spectra = device_spectra(data)
    first = cell_devices(netlist, "dtc", [f"{net}_c7a" for net in ("a", "x", "y1", "y2", "o")] + ["m_c7a_7"])
    own = {path: value for path, value in spectra.items() if path.startswith("xdtc.") and path.split(".")[1] in first}
    shared = {path: value for path, value in spectra.items() if path.startswith("xdtc.") and path not in own}
    dtc = {"freq": data["frequency"], "current": abs(found["current_dtc"]), "trip": found["dtc_trip"],
           "cells": dtc_ramps(wave, vdd, found["dtc_trip"]),
           "own": grouped(own, "xdtc."), "shared": grouped(shared, "xdtc."), "bias": grouped(spectra, "xbias.")}
    return stages, dtc


def _spectrum(kind, freq, psd, about):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    return {"kind": kind, "unit": UNITS[kind], "about": about, "freq_hz": freq.tolist(), "psd": psd.tolist()}


def preset_for(folder, header, netlist, params):
    """Band and vctrl of the 799 MHz channel: the parameters' own when they hold them, else osc.preset's."""
    given = params.get("osc_preset")
    if given is not None:
        return {"band": int(given["band"]), "vctrl": float(given["vctrl"]),
                "kvco_hz_per_v": float(given["kvco_hz_per_v"]), "freq_hz": float(given["freq_hz"])}
    found = osc.preset(Path(folder), header, netlist, CARRIER_HZ)
    return {key: (int(value) if key == "band" else float(value)) for key, value in found.items()}


def sources(folder, header, netlist, vdd, params):
    """Every noise source of the loop at the corner of header, as one-sided spectra against offset frequency.

    The ring runs at the 799 MHz band and vctrl, the pump at code 2 with the parameters' reset pulse
    and zero-charge offset, and the DTC at the parameters' preset gain with code 128. Returns a
    JSON-ready dict: carrier_hz, fref_hz, corner, spectra {name: {kind, unit, about, freq_hz, psd}}
    and figures of the runs. Kinds: "vco" is the free-running ring's phase (rad^2/Hz), "reference"
    the time of the reference or fb edge (s^2/Hz), "pump" a current into vctrl (A^2/Hz).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if abs(osc.header_vdd(header) - vdd) > 1e-6:
        raise JitterError(f"vdd {vdd} V is not the header's")
    if int(params.get("icp_code", PUMP_CODE)) != PUMP_CODE:
        raise JitterError(f"the pump noise deck holds code {PUMP_CODE}, not the parameters' {params['icp_code']}")
    fref = float(params["fref_hz"])
    cpu = {}

    # ring kicks and held stages
    start = _cpu()
    preset = preset_for(folder / "preset", header, netlist, params)
    cpu["preset"] = _cpu() - start
    start = _cpu()
    wave, kicks = isf_run(folder / "isf", header, netlist, preset["band"], preset["vctrl"], 1 / preset["freq_hz"])
    curves = isf_curves(wave, kicks, vdd)
    period = curves["period_s"]
    if abs(1 / (period * CARRIER_HZ) - 1) > CARRIER_TOLERANCE:
        raise JitterError(f"the kick run rings at {1e-6 / period:.2f} MHz, not at the preset's 799 MHz")
    points, vn, vp = stage_points(wave, kicks, period, vdd)
    cpu["isf"] = _cpu() - start
    start = _cpu()
    held = ring_noise(folder / "ring", header, netlist, points, vn, vp)
    cpu["ring"] = _cpu() - start

    freq = held["internal"]["freq"]
    thermal = 0.0
    slow = np.zeros_like(freq)
    gain_n = gain_p = 0.0
    figures_out = {"carrier_hz": 1 / period, "kick_fit_residual_s": curves["residual_s"], "vn_v": vn, "vp_v": vp}
    for node, stage in STAGES.items():
        spline = isf_spline(curves[node]["theta"], curves[node]["sensitivity"])
        sensitivity = spline(points[node]["theta"])
        result = held[node]
        white, flicker = cyclostationary(sensitivity, result["white"], result["flicker"])
        thermal += stage["nodes"] * white
        slow = slow + stage["nodes"] * flicker
        gain_n += stage["nodes"] * float(np.mean(sensitivity * result["gain_vn"])) / (2 * math.pi)
        gain_p += stage["nodes"] * float(np.mean(sensitivity * result["gain_vp"])) / (2 * math.pi)
        capacitance = result["current"][0] / points[node]["slope"]
        grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
        normalised = spline(grid) * capacitance * vdd
        figures_out[node] = {
            "node_capacitance_f": capacitance, "qmax_c": capacitance * vdd,
            "kick_charge_c": KICK_CHARGE_C, "kicks": int(curves[node]["theta"].size),
            "gamma_rms": float(np.sqrt(np.mean(normalised**2))), "gamma_dc": float(np.mean(normalised)),
            "gamma_peak": float(np.max(np.abs(normalised))),
            "linearity": curves[node]["linearity"], "linearity_spread": curves[node]["linearity_spread"],
            "theta": curves[node]["theta"].tolist(), "sensitivity": curves[node]["sensitivity"].tolist(),
        }
    spectra = {
        "ring_white": _spectrum("vco", freq, thermal / (2 * math.pi * freq) ** 2,
                                "ring stages, white noise through the impulse sensitivity"),
        "ring_flicker": _spectrum("vco", freq, slow / (2 * math.pi * freq) ** 2,
                                  "ring stages, flicker noise through the impulse sensitivity"),
    }

    # ring bias, oscillator gain check
    start = _cpu()
    bias = ring_bias_noise(folder / "ring_bias", header, netlist, preset["band"], preset["vctrl"], gain_n, gain_p)
    cpu["ring_bias"] = _cpu() - start
    spectra["ring_bias"] = _spectrum("vco", bias["freq"], bias["frequency_noise"] / bias["freq"] ** 2,
                                     "ring bias (V-to-I, vn and vp diodes) through the sensitivities to vn and vp")
    figures_out["kvco_isf_hz_per_v"] = gain_n * bias["vn_per_v"] + gain_p * bias["vp_per_v"]
    figures_out["kvco_hz_per_v"] = preset["kvco_hz_per_v"]
    agreement = figures_out["kvco_isf_hz_per_v"] / preset["kvco_hz_per_v"]
    if not KVCO_AGREEMENT[0] < agreement < KVCO_AGREEMENT[1]:
        raise JitterError(f"the impulse sensitivity predicts {agreement:.2f} times the measured oscillator gain")
    figures_out["ring_bias_vctrl_noise_v2_hz"] = dict(zip(("1e4", "1e6"), np.interp(
        [1e4, 1e6], bias["freq"], bias["vctrl_noise"]).tolist()))

    # pump, bias and filter
    start = _cpu()
    pump = pump_noise(folder / "pump", header, netlist, preset["vctrl"])
    cpu["pump"] = _cpu() - start
    overlap = float(params["pfd_reset_s"]) * fref
    lead = abs(float(params["pump_offset_s"])) * fref
    alone = pump["up"] if params["pump_offset_s"] >= 0 else pump["dn"]
    pump_freq = pump["both"]["freq"]

    def duty(total, flicker, share):
        return share * (total - flicker) + share**2 * flicker

    for name, part in (("pump", "pump"), ("bias_pump", "bias")):
        psd = duty(*pump["both"][part], overlap) + duty(*alone[part], lead)
        spectra[name] = _spectrum("pump", pump_freq, psd, f"{part} noise into vctrl while the pump steers to it")
    spectra["filter"] = _spectrum("pump", pump["filter"]["freq"], pump["filter"]["filter"][0],
                                  "filter resistor and preset switches, into vctrl")
    figures_out.update({"pump_overlap_share": overlap, "pump_lead_share": lead,
                        "pump_currents_a": {state: pump[state]["current"] for state in ("both", "up", "dn")}})

    # refbuf and DTC edges
    start = _cpu()
    stages, dtc = edge_noise(folder / "edges", header, netlist, vdd, int(params["dtc"]["preset_gain"]))
    cpu["edges"] = _cpu() - start
    edge_freq = dtc["freq"]
    psd = np.zeros_like(edge_freq)
    for stage in stages:
        total, flicker = stage["noise"]
        psd = psd + edge_time_noise(white_level(total, flicker, edge_freq), flicker, stage["current"],
                                    0.5 * vdd / stage["slope"], fref)
    spectra["refbuf"] = _spectrum("reference", edge_freq, psd, "refbuf stages, rising ref edge")

    total, flicker = dtc["own"]
    own_white = white_level(total, flicker, edge_freq)
    ramps = np.array([cell["ramp"] for cell in dtc["cells"]])
    psd = sum(edge_time_noise(own_white, flicker, dtc["current"], ramp, fref) for ramp in ramps)
    psd = psd + (ramps.sum() / dtc["current"]) ** 2 * dtc["shared"][0]
    spectra["dtc"] = _spectrum("reference", edge_freq, psd, f"DTC cells and gain DAC, code {DTC_CODE}")
    spectra["bias_dtc"] = _spectrum("reference", edge_freq, (ramps.sum() / dtc["current"]) ** 2 * dtc["bias"][0],
                                    "bias current into the DTC's starving sources")
    figures_out.update({
        "dtc_trip_v": dtc["trip"], "dtc_current_a": dtc["current"], "dtc_ramps_s": ramps.tolist(),
        "refbuf_slopes_v_per_s": [stage["slope"] for stage in stages],
        "refbuf_currents_a": [stage["current"] for stage in stages],
    })
    figures_out["cpu_s"] = cpu
    return {"corner": params.get("corner"), "carrier_hz": CARRIER_HZ, "fref_hz": fref, "spectra": spectra,
            "figures": figures_out, "preset": preset}


def loop_transfer(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, ratio, fref_hz=FREF_HZ):
    """Closed-form continuous loop with a half reference period of delay, as transfer(freq) -> dict.

    "reference": output phase over reference phase, "vco": output phase over the free ring's phase,
    "pump": output phase over a current into vctrl (rad/A).
    """
    if not all(value > 0 for value in (icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, ratio, fref_hz)):
        raise JitterError("every loop parameter must be positive")

    def transfer(freq):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        series = c1_f * c2_f / (c1_f + c2_f)
        impedance = (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * series))
        gain = icp_a / (2 * math.pi) * impedance * 2 * math.pi * kvco_hz_per_v / (s * ratio)
        gain = gain * np.exp(-s / (2 * fref_hz))
        closed = gain / (1 + gain)
        return {"reference": ratio * closed, "vco": 1 / (1 + gain), "pump": 2 * math.pi * ratio / icp_a * closed}

    return transfer


def _checked_spectrum(name, spectrum, f_low, f_high):
    if not isinstance(spectrum, dict) or spectrum.get("kind") not in UNITS:
        raise JitterError(f"source {name} has no known kind")
    freq = np.asarray(spectrum.get("freq_hz", []), dtype=float)
    psd = np.asarray(spectrum.get("psd", []), dtype=float)
    if freq.ndim != 1 or freq.size < 2 or psd.shape != freq.shape:
        raise JitterError(f"source {name} needs matching frequency and psd lists")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))) or np.any(freq <= 0) or np.any(psd <= 0):
        raise JitterError(f"source {name} holds a frequency or psd that is not finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise JitterError(f"frequencies of source {name} do not rise")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"source {name} does not cover {f_low:.3g} to {f_high:.3g} Hz")
    return freq, psd


def shaped(sources, transfer, freq):
    """Output phase noise S_phi (rad^2/Hz, one-sided) of each source at freq, after the loop."""
    if not isinstance(sources, dict) or not sources.get("spectra"):
        raise JitterError("no noise sources")
    carrier = float(sources.get("carrier_hz", 0))
    fref = float(sources.get("fref_hz", 0))
    if not (carrier > 0 and fref > 0):
        raise JitterError("sources need a positive carrier_hz and fref_hz")
    freq = np.asarray(freq, dtype=float)
    shapes = transfer(freq)
    result = {}
    for name, spectrum in sources["spectra"].items():
        source_freq, psd = _checked_spectrum(name, spectrum, freq[0], freq[-1])
        kind = spectrum["kind"]
        if kind not in shapes:
            raise JitterError(f"transfer gives no {kind} entry")
        response = np.asarray(shapes[kind])
        if response.shape != freq.shape or not np.all(np.isfinite(response)):
            raise JitterError(f"transfer's {kind} entry is not finite at every frequency")
        level = np.exp(np.interp(np.log(freq), np.log(source_freq), np.log(psd)))
        if kind == "reference":
            level = level * (2 * math.pi * fref) ** 2
        result[name] = np.abs(response) ** 2 * level
    return result


def integrate(sources, transfer, f_low=1e4, f_high=25e6):
    """rms jitter (s) of the output from f_low to f_high, in total and from each source.

    sources is what sources() returns; transfer(freq) returns {"reference", "vco", "pump"} arrays
    as loop_transfer does. Each source is shaped by its entry and integrated over a log grid.
    """
    if not (0 < f_low < f_high) or not (np.isfinite(f_low) and np.isfinite(f_high)):
        raise JitterError("the band must satisfy 0 < f_low < f_high")
    decades = math.log10(f_high / f_low)
    freq = np.logspace(math.log10(f_low), math.log10(f_high), max(int(decades * POINTS_PER_DECADE), 2) + 1)
    parts = {}
    for name, density in shaped(sources, transfer, freq).items():
        variance = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq))
        parts[name] = math.sqrt(variance) / (2 * math.pi * float(sources["carrier_hz"]))
    return {"total_s": math.sqrt(sum(value**2 for value in parts.values())), "parts_s": parts}


def write_table(path, sources, transfer, f_low=1e4, f_high=25e6, per_decade=20):
    """CSV of L(f) (dBc/Hz) of each shaped source and their sum at the output."""
    count = int(round(math.log10(f_high / f_low) * per_decade)) + 1
    freq = np.logspace(math.log10(f_low), math.log10(f_high), count)
    densities = shaped(sources, transfer, freq)
    names = sorted(densities)
    total = sum(densities.values())
    columns = [freq] + [10 * np.log10(densities[name] / 2) for name in names] + [10 * np.log10(total / 2)]
    header = ",".join(["freq_hz"] + names + ["total"])
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6g")


def main(argv):
    import json
    import sys

    from venfracsynth import params as parameters
    from venfracsynth.ngspice import corner_vdd, signoff_paths

    if len(argv) != 2:
        print("usage: python3 -m venfracsynth.jitter PARAMS.json (with the signoff variables set)", file=sys.stderr)
        return 2
    header, netlist, folder = signoff_paths()
    folder = folder / "jitter"
    found = sources(folder, header, netlist, corner_vdd(), parameters.load(argv[1]))
    transfer = loop_transfer(**TT_LOOP)
    result = integrate(found, transfer)
    (folder / "sources.json").write_text(json.dumps(found, indent=1) + "\n")
    write_table(folder / "noise.csv", found, transfer)
    print(f"jitter_ps = {result['total_s'] * 1e12:.4g}")
    for name, value in sorted(result["parts_s"].items()):
        print(f"jitter_ps_{name} = {value * 1e12:.4g}")
    figures_out = found["figures"]
    print(f"carrier_mhz = {figures_out['carrier_hz'] / 1e6:.3f}")
    print(f"kvco_isf_mhz_per_v = {figures_out['kvco_isf_hz_per_v'] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {figures_out['kvco_hz_per_v'] / 1e6:.2f}")
    for node in STAGES:
        for key in ("gamma_rms", "gamma_dc", "qmax_c", "linearity", "linearity_spread"):
            print(f"{node}_{key} = {figures_out[node][key]:.4g}")
    for name, value in figures_out["cpu_s"].items():
        print(f"cpu_s_{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
