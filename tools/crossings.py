#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "venfracsynth.toml"
FOLDER = ROOT / "build" / "crossings"

# slow and cold, fast and hot at the low supply, then each transistor corner with the other
# end of the passives at its own supply and temperature
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "slow_low_rc": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "fast_high_rc": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}

# the shortest bench of each block; the divider already ran at the first two crossings
BENCHES = {
    "pfd": ("python3 benches/pfd.py", list(CROSSINGS)),
    "pfd_pump": ("python3 benches/pfd_pump.py", list(CROSSINGS)),
    "pump_dc": ("python3 benches/pump_dc.py", list(CROSSINGS)),
    "osc": ("python3 benches/osc.py", list(CROSSINGS)),
    "duty": ("python3 benches/duty.py", list(CROSSINGS)),
    "divider": ("python3 benches/divider.py", ["slow_low_rc", "fast_high_rc"]),
    "dtc_inl": ("python3 benches/dtc.py --inl", list(CROSSINGS)),
    "dtc_range": ("python3 tools/crossings.py dtc-range", list(CROSSINGS)),
    "loop": ("python3 tools/crossings.py loop-gain", list(CROSSINGS)),
}

# full scales that the DTC must reach: one oscillator period at each end of the range, each at least
# 10 % inside the full scales of the gain codes that keep their end edge
DTC_PERIODS = {"800mhz": 1.25e-9, "400mhz": 2.5e-9}
DTC_RANGE_GAINS = [0, 256, 384, 511]
DTC_RANGE_SPARE = 0.10

PASSIVES = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT unset")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"no combined SPICE models under {path}")
    return path


def header(name, process, vdd, temp, res, cap, seed=1):
    """Corner header in the form that signoff writes for a command bench."""
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in PASSIVES or cap not in PASSIVES:
        raise ValueError(f"unknown corner {process}, res {res}, cap {cap}")
    models = kit()
    res_parameters, res_name = PASSIVES[res]
    cap_parameters, cap_name = PASSIVES[cap]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_parameters}.spice",
        f"continuous/parameters_cap_{cap_parameters}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res_name}__cap_{cap_name}.spice",
        f"rescap/res_{res_name}__cap_{cap_name}__lin.spice",
    ]
    lines = [f"* {name}"]
    lines += [f".param {switch}=0" for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {factor}=1" for factor in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for include in includes:
        if not (models / include).is_file():
            raise SystemExit(f"the kit has no {include}")
        lines.append(f".include {models / include}")
    lines += [f".option seed={seed} ", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def cell_netlists(config=None):
    """Every library cell's netlist, the extraction of a cell that signoff simulates from its layout."""
    config = config or tomllib.loads(CONFIG.read_text())
    library = config["library"]
    extracted = {entry["name"]: entry["extracted"] for entry in config.get("cell", []) if entry.get("extracted")}
    paths = [ROOT / extracted.get(cell, library["netlist"]).format(cell=cell) for cell in library["cells"]]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit("netlists missing, run make build: " + ", ".join(missing))
    return paths


def prepare(crossing, bench, folder=FOLDER):
    """Run folder, header, cell netlist and the SIGNOFF_* variables of one bench at one crossing."""
    corner = CROSSINGS[crossing]
    base = Path(folder) / crossing / bench
    work = base / "run"
    work.mkdir(parents=True, exist_ok=True)
    (base / "header.spice").write_text(header(crossing, **corner))
    lines = [f"* The cells of bench {bench}"] + [f'.include "{path}"' for path in cell_netlists()]
    (base / "cells.spice").write_text("\n".join(lines) + "\n")
    (base / "spice").mkdir(exist_ok=True)
    (base / "spice" / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({
        "SIGNOFF_HEADER": str(base / "header.spice"),
        "SIGNOFF_NETLIST": str(base / "cells.spice"),
        "SIGNOFF_DIR": str(work),
        "SIGNOFF_CORNER": crossing,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": f"{corner['vdd']:g}",
        "SIGNOFF_TEMP": f"{corner['temp']:g}",
        "SIGNOFF_SEED": "",
        "SIGNOFF_RES": corner["res"],
        "SIGNOFF_CAP": corner["cap"],
        "SIGNOFF_HBT": "typ",
        "SPICE_USERINIT_DIR": str(base / "spice"),
        "OMP_NUM_THREADS": "1",
    })
    return base, environment


def run(crossing, bench, folder=FOLDER):
    """Run one bench at one crossing; its output goes to run.log beside the run folder."""
    command, _ = BENCHES[bench]
    base, environment = prepare(crossing, bench, folder)
    started = time.monotonic()
    with open(base / "run.log", "w") as log:
        result = subprocess.run(command, shell=True, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    print(f"{bench} at {crossing}: exit {result.returncode}, {time.monotonic() - started:.0f} s wall, "
          f"see {base / 'run.log'}")
    return result.returncode


def range_spares(scales, share):
    """Highest gain code that keeps its end edge, and for each period the spare of its full scale share
    (a fraction) inside the DAC's range: the smaller of target over the full scale at gain 0 and the full
    scale at that code over target, less one. scales maps a gain code to its full scale (s), or to None
    where the code lost its end edge."""
    if scales.get(0) is None:
        raise ValueError("gain 0 gave no full scale")
    gains = sorted(scales)
    kept = [gain for gain in gains if scales[gain] is not None]
    if kept != gains[:len(kept)]:
        raise ValueError(f"a gain code keeps its end edge above one that lost it: {scales}")
    values = [scales[gain] for gain in kept]
    if any(not 0 < value < 1e-6 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"full scales not positive and rising with the gain code: {scales}")
    top = kept[-1]
    spares = {name: min(share * period / scales[0], scales[top] / (share * period)) - 1
              for name, period in DTC_PERIODS.items()}
    return top, spares


def dtc_range():
    """Full scale at gain codes from 0 to 511, each in its own run, at the corner that the SIGNOFF variables give.
    A code whose delay at code 255 runs past the reference period loses its end edge and bounds the range."""
    sys.path.insert(0, str(ROOT))
    from venfracsynth import dtc, measure, ngspice

    scales = {}
    try:
        header, netlist, folder = ngspice.signoff_paths()
        vdd = ngspice.corner_vdd()
        for gain in DTC_RANGE_GAINS:
            try:
                scales[gain] = dtc.fullscales(folder / f"range_{gain}", header, netlist, [gain], vdd)[gain]
            except measure.MeasurementError as error:
                if gain == 0 or str(error) != "a start edge has no end edge after it":
                    raise
                scales[gain] = None
        top, spares = range_spares(scales, dtc.FULL_CODE / 2**dtc.CODE_BITS)
    except (ngspice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"dtc-range failed: {error}", file=sys.stderr)
        return 1
    for gain, scale in scales.items():
        print(f"fullscale_ps_gain{gain} = " + ("no end edge" if scale is None else f"{scale * 1e12:.1f}"))
    print(f"top_gain = {top}")
    print(f"gain_range = {scales[top] / scales[0]:.3f}")
    for name, spare in spares.items():
        print(f"spare_{name}_pct = {spare * 100:.1f}")
    print(f"margin_met = {int(min(spares.values()) >= DTC_RANGE_SPARE)}")
    return 0


def loop_gain():
    """The model's bandwidth and phase margin over the channels at the corner of the SIGNOFF variables.

    The band table, the pump's slope and the filter are measured by the model's own parameter code.
    The model bench's parameter stage also characterises the DTC and the sense flip-flop, which take no
    part in the loop gain, and it stops where either misses its range, so it is not run here.
    """
    sys.path.insert(0, str(ROOT))
    from venfracsynth import measure, model, ngspice, params

    started = time.process_time()
    try:
        header, netlist, folder = ngspice.signoff_paths()
        vdd = ngspice.corner_vdd()
        folder.mkdir(parents=True, exist_ok=True)
        _, _, zero, slope = params.pump_slope(params.pump_run(folder / "pump", header, netlist, vdd))
        found = {"vdd": vdd, "fref_hz": params.FREF_HZ, "icp_code": params.ICP_CODE, "icp_a": slope,
                 "pump_offset_s": zero}
        found.update(params.loop_filter(folder / "filter", header, netlist, vdd))
        found["bands"] = params.band_table(folder / "bands", header, netlist, vdd)
        (folder / "loop_params.json").write_text(json.dumps(found, indent=1) + "\n")
        print(f"icp_ua = {slope * 1e6:.3f}")
        print(f"r_kohm = {found['r_ohm'] / 1e3:.3f}")
        print(f"icp_r_v = {slope * found['r_ohm']:.4f}")
        print(f"c1_pf = {found['c1_f'] * 1e12:.3f}")
        print(f"c2_pf = {found['c2_f'] * 1e12:.4f}")
        model.report_loop(found, folder)
    except (ngspice.SimulationError, measure.MeasurementError, model.PlantError) as error:
        print(f"loop-gain failed: {error}", file=sys.stderr)
        return 1
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("header", help="print the corner header of a crossing")
    show.add_argument("crossing", choices=CROSSINGS)
    one = commands.add_parser("run", help="run one bench at one crossing")
    one.add_argument("crossing", choices=CROSSINGS)
    one.add_argument("bench", choices=BENCHES)
    every = commands.add_parser("all", help="run every bench at its crossings, one at a time")
    commands.add_parser("dtc-range", help="DTC full scale at gain codes 0 to 511, under SIGNOFF variables")
    commands.add_parser("loop-gain", help="the model's bandwidth and phase margin, under SIGNOFF variables")
    for command in (one, every):
        command.add_argument("--folder", type=Path, default=FOLDER, help="where the runs go")
    arguments = parser.parse_args()

    if arguments.command == "header":
        sys.stdout.write(header(arguments.crossing, **CROSSINGS[arguments.crossing]))
        return 0
    if arguments.command == "dtc-range":
        return dtc_range()
    if arguments.command == "loop-gain":
        return loop_gain()
    if arguments.command == "run":
        return run(arguments.crossing, arguments.bench, arguments.folder)
    failed = [(bench, crossing) for bench, (_, crossings) in BENCHES.items() for crossing in crossings
              if run(crossing, bench, arguments.folder) != 0]
    for bench, crossing in failed:
        print(f"failed: {bench} at {crossing}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
