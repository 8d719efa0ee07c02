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
    for level in loop.WHOLE_LEVELS:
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

    # KLU refuses the .ic on the behavioural filter's nodes, so the bring-up deck keeps Sparse, and
    # the operating point crashes ngspice with the XSPICE oscillator, so it starts from uic
    deck = folder / "loop.sp"
    text = loop.WHOLE_DECK.read_text().replace(" klu\n", "\n")
    deck.write_text(text.replace("0 $&step_value\n", "0 $&step_value uic\n"))
    loop.WHOLE_DECK = deck
    levels = levels_for(behavioural)
    presets = {
        "band": int(overrides.get("band", 9)),
        "vctrl": float(overrides.get("vctrl", 0.829)),
        "icp": int(overrides.get("icp", loop.ICP_CODE)),
        "trim": loop.TRIM_CODE,
        "gain": int(overrides.get("gain", 163)),
    }
    initial = {"xdut.vctrl": presets["vctrl"], "xdut.xfilter.zero": presets["vctrl"]}
    if "ring" not in behavioural:
        initial["xdut.ph"] = 0
    cycles = int(overrides.get("settle_cycles", loop.SETTLE_CYCLES))
    waves, target, seconds = loop.run_from_error(
        loop.WHOLE_DECK, folder, header, netlist, levels, presets, initial, loop.WHOLE_NAMES, vdd,
        loop.STEP, loop.START_ERROR, cycles, length=float(overrides.get("first_pass", loop.FIRST_PASS)))
    figures = loop.settle_report(waves, loop.WHOLE_NAMES, vdd, target)
    loop.save_transient(folder / "lock_transient.csv", waves, loop.WHOLE_NAMES, vdd, target)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
