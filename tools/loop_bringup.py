"""Loop bring-up: the loop bench's deck with chosen blocks behavioural, for development only.

usage: loop_bringup.py FOLDER CORNER_HEADER BLOCK[,BLOCK...] [band=N vctrl=V gain=N]
Blocks named are taken from spice/behavioural; the rest are the transistor cells in build/xschem.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

LEAVES = {"ring": "ring_", "counters": "counter_"}


def netlist_for(folder, behavioural):
    lines = []
    for cell in sorted((ROOT / "build" / "xschem").glob("*.spice")):
        name = cell.stem
        block = next((b for b, prefix in LEAVES.items() if name.startswith(prefix)), name)
        if block not in behavioural:
            lines.append(f'.include "{cell}"')
    for block in behavioural:
        if block not in LEAVES:
            lines.append(f'.include "{ROOT / "spice" / "behavioural" / (block + ".spice")}"')
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def levels_for(behavioural):
    levels = []
    for level in loop.LEVELS:
        block = Path(level).stem
        levels.append(f"spice/behavioural/{block}.spice" if block in behavioural else level)
    return levels


def main():
    folder = Path(sys.argv[1]).resolve()
    header = Path(sys.argv[2]).resolve()
    behavioural = [b for b in sys.argv[3].split(",") if b]
    overrides = dict(item.split("=") for item in sys.argv[4:])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(next(line.split("=")[1] for line in header.read_text().splitlines() if line.startswith(".param vdd")))
    netlist = netlist_for(folder, behavioural)
    levels = levels_for(behavioural)
    presets = {
        "band": int(overrides.get("band", 9)),
        "vctrl": float(overrides.get("vctrl", 0.829)),
        "vctrl_nodes": overrides.get("nodes", "xdut.vctrl,xdut.xfilter.zero").split(","),
        "icp": int(overrides.get("icp", loop.ICP_CODE)),
        "trim": loop.TRIM_CODE,
        "gain": int(overrides.get("gain", 163)),
    }
    if "settle_cycles" in overrides:
        loop.SETTLE_CYCLES = int(overrides["settle_cycles"])
    first = loop.first_pass_timing(70e-9)
    waves, first_seconds = loop.simulate(folder / "align", header, netlist, levels, presets, first)
    timing, target = loop.aligned_timing(waves, vdd, first)
    waves, seconds = loop.simulate(folder / "settle", header, netlist, levels, presets, timing)
    figures, errors = loop.report(waves, vdd, target, timing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"align_cpu_s = {first_seconds:.1f}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print("errors_ps = " + " ".join(f"{e * 1e12:.1f}" for e in errors[:: max(1, errors.size // 30)]))


if __name__ == "__main__":
    main()
