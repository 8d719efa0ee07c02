#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last `signoff run` of each configuration."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("venfracsynth", "dtc")
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^(?:\S+\.)?(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

SOURCES = {
    "loop": "transistors, {dtc}; loop bench (settling and step runs)",
    "model": "model with parameters of the schematics, {dtc}; model bench",
    "power": "transistors, {dtc}; power bench",
    "osc": "schematic; osc bench",
    "duty": "schematic; duty bench",
    "pfd_pump": "schematic; pfd_pump bench",
    "monitor": "schematic; monitor bench",
    "logic": "RTL in Icarus with the model's plant; logic bench",
    "flow": "OpenROAD flow on sky130hd; flow bench",
    "dtc": "extracted layout; dtc bench of signoff/dtc.toml",
}

PLOTS = [
    ("tuning.png", "Tuning curves of the 16 bands at tt", "schematic, osc bench"),
    ("lock.png", "Lock transient of the whole transistor deck at tt", "schematic, loop_whole bench"),
    ("step.png", "1 % frequency step, model against transistors at tt", "model and schematic, loop bench"),
    ("noise.png", "Phase noise by source at 799 MHz, tt (an estimate)", "model with device noise, model bench"),
    ("layout.png", "DTC layout", "layout, `make layout`"),
]

PINS = [
    ("ref_in", "in", "50 MHz reference from the crystal oscillator"),
    ("clk_out", "out", "400 to 800 MHz output, from the combiner"),
    ("reset_n", "in", "asynchronous reset of the logic, active low"),
    ("reg_write, reg_address[3:0], reg_write_data[16:0]", "in", "register write port, sampled on clk_ref"),
    ("reg_read_data[16:0]", "out", "register read data"),
    ("vdd, vss", "supply", "1.8 V +-5 %"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    """Per row and corner, every value that signoff judged."""
    if not path.is_file():
        raise DatasheetError(f"no values file {path}: run `make signoff` first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            corner = corner_of(record["where"])
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']}") from error
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def corner_of(where):
    tokens = re.split(r"[^A-Za-z0-9]+", where)
    found = [token for token in tokens if token in CORNERS]
    if len(found) != 1:
        raise DatasheetError(f"no corner in {where!r}")
    return found[0]


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    if abs(high - low) <= 1e-9 * max(1.0, abs(high)):
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} min")
    if "max" in row:
        parts.append(f"{row['max']:g} max")
    return ", ".join(parts)


def row_status(report, name):
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name:
            return item.get("status", "")

    # signoff judges a stretch row in a note of its own, not as an item
    for note in spec.get("notes", []):
        found = re.match(rf"stretch row {re.escape(name)}, (\w+):", note)
        if found:
            return f"{found.group(1)} (stretch)"
    return "not run"


def read_report(runs, config):
    import json
    path = runs / config / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}: run `make signoff` first")
    return json.loads(path.read_text())


def bench_figures(runs, config, bench, corner):
    """Every 'name = number' line that a bench printed at a corner."""
    folder = runs / config / "spec" / bench / corner
    logs = sorted(folder.glob("command.log")) + sorted(folder.glob("*/command.log"))
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), float(match.group(2)))
    return figures


def dtc_netlist():
    config = tomllib.loads((ROOT / "signoff" / "venfracsynth.toml").read_text())
    library = config.get("library", {})
    cells = config.get("cell", [])
    drawn = "layout" in library or any(cell.get("name") == "dtc" and "layout" in cell for cell in cells)
    return "DTC extracted" if drawn else "DTC schematic"


def spec_table(limits, report, values, dtc):
    lines = ["| Row | Figure | tt | ss | ff | Limit | Status | Source |", "|---|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        cells = [spread(values.get(row["name"], {}).get(corner, [])) for corner in CORNERS]
        unit = f" ({row['unit']})" if "unit" in row else ""
        limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
        status = row_status(report, row["name"])
        source = SOURCES.get(bench, bench).format(dtc=dtc)
        lines.append(f"| {row['name']} | {row['about']}{unit} | {' | '.join(cells)} | {limit} | {status} | {source} |")
    return "\n".join(lines)


def section(path, heading):
    """The body of one section of a design note, up to the next heading of its level or above."""
    text = path.read_text().splitlines()
    level = heading.split(" ")[0]
    body, inside = [], False
    for line in text:
        if line.strip() == heading:
            inside = True
            continue
        if inside and line.startswith("#") and len(line.split(" ")[0]) <= len(level):
            break
        if inside:
            body.append(line)
    if not body:
        raise DatasheetError(f"no section {heading!r} in {path}")
    return "\n".join(body).strip()


def power_table(runs, flow):
    figures = bench_figures(runs, "venfracsynth", "power", "tt")
    blocks = {name[:-3]: value for name, value in figures.items()
              if name.endswith("_mw") and not name.startswith("group_") and name != "total_mw"}
    if not blocks or "total_mw" not in figures:
        raise DatasheetError("the power bench's log at tt holds no block powers")
    lines = ["| Block | Power at 800 MHz, tt (mW) |", "|---|---|"]
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {value:.3f} |")
    lines.append(f"| analog total (power bench, transistors) | {figures['total_mw']:.3f} |")
    if "power_mw" in flow:
        lines.append(f"| logic at 50 MHz (flow's power report) | {flow['power_mw']:.3f} |")
    else:
        lines.append("| logic | not in the flow's log |")
    return "\n".join(lines)


def channel_table(runs):
    lines = ["| Channel | tt: bandwidth (MHz), margin (deg) | ss | ff |", "|---|---|---|---|"]
    per_corner = {corner: bench_figures(runs, "venfracsynth", "model", corner) for corner in CORNERS}
    names = sorted({match.group(1) for figures in per_corner.values() for name in figures
                    for match in [re.match(r"(channel\d+)_bandwidth_mhz$", name)] if match},
                   key=lambda name: int(name[7:]))
    if not names:
        raise DatasheetError("the model bench's logs hold no channel figures")
    for name in names:
        cells = []
        for corner in CORNERS:
            figures = per_corner[corner]
            if f"{name}_bandwidth_mhz" in figures:
                cells.append(f"{figures[f'{name}_bandwidth_mhz']:.3f}, {figures[f'{name}_phase_margin_deg']:.1f}")
            else:
                cells.append("")
        lines.append(f"| {name[7:]} MHz | {' | '.join(cells)} |")
    return "\n".join(lines)


def lms_table(runs):
    lines = ["| Corner | LMS convergence (cycles) | final gain error (%) | cal_fail at 400 and 800 MHz | spur (dBc) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = bench_figures(runs, "venfracsynth", "model", corner)
        needed = ("lms_cycles", "lms_final_error_pct", "lms_cal_fail", "spur_dbc")
        if not all(name in figures for name in needed):
            lines.append(f"| {corner} | not in the model bench's log | | | |")
            continue
        lines.append(f"| {corner} | {figures['lms_cycles']:.0f} | {figures['lms_final_error_pct']:.2f} | "
                     f"{figures['lms_cal_fail']:.0f} | {figures['spur_dbc']:.1f} |")
    return "\n".join(lines)


def jitter_table(runs):
    figures = bench_figures(runs, "venfracsynth", "model", "tt")
    sources = {name[7:-3]: value for name, value in figures.items()
               if name.startswith("jitter_") and name.endswith("_ps") and name != "jitter_ps"}
    if "jitter_ps" not in figures:
        raise DatasheetError("the model bench's log at tt holds no jitter estimate")
    lines = ["| Source | Integrated jitter, 10 kHz to 25 MHz at 799 MHz (ps rms, estimate) |", "|---|---|"]
    for name, value in sorted(sources.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {value:.2f} |")
    lines.append(f"| total | {figures['jitter_ps']:.2f} |")
    return "\n".join(lines)


def pending_table():
    lines = ["| Item | Reason |", "|---|---|"]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"| {key} | {reason.strip()} |")
    return "\n".join(lines)


def conditions(limits):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in limits["corner"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return "\n".join(lines)


def build(runs):
    limits = {name: tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text()) for name in CONFIGS}
    reports = {name: read_report(runs, name) for name in CONFIGS}
    values = {name: read_values(runs / name / "spec" / "values.csv") for name in CONFIGS}
    flow = bench_figures(runs, "venfracsynth", "flow", "tt")
    dtc = dtc_netlist()
    readme = (ROOT / "README.md").read_text()
    diagram = re.search(r"```\n(.*?)```", readme, re.S)
    if not diagram:
        raise DatasheetError("README.md holds no block diagram")
    verdicts = ", ".join(f"{name}: SIGNOFF {reports[name].get('verdict', '?')}" for name in CONFIGS)

    parts = [
        "# venfracsynth datasheet",
        "",
        "Generated by tools/datasheet.py (`make datasheet`) from the last `signoff run` of each configuration "
        f"in build/signoff; edit the generator, not this file. Those runs ended {verdicts}.",
        "",
        "venfracsynth is a fractional-N clock generator for SKY130. It multiplies a 50 MHz reference to any "
        "frequency from 400 to 800 MHz at 1.8 V +-5 % over -40 to 125 C. A digital-to-time converter cancels "
        "the accumulator's quantization error ahead of the phase detector, and a sign-LMS trims its gain "
        "in the background.",
        "",
        "## Features",
        "",
        "- 400 to 800 MHz from 50 MHz, N = 8 to 16 in steps of 2^-16",
        "- first-order accumulator with DTC cancellation and background sign-LMS gain calibration",
        "- three-stage current-starved ring oscillator with 16 bands and an automatic band search",
        "- lock and loss-of-lock detection with acquisition time-out",
        "- built-in duty-cycle monitor with a swapped double reading",
        "- every analog block of the kit's transistors, the DTC drawn and extracted",
        "",
        "## Block diagram",
        "",
        "```",
        diagram.group(1).rstrip(),
        "```",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        *[f"| {name} | {direction} | {function} |" for name, direction, function in PINS],
        "",
        "## Registers",
        "",
        section(ROOT / "doc" / "logic.md", "## Registers"),
        "",
        "## Operating conditions",
        "",
        "Every row is judged at these corners unless it names fewer.",
        "",
        conditions(limits["venfracsynth"]),
        "",
        "## Specification",
        "",
        "Each figure is the least and greatest over the mismatch samples and points of its row at that corner, "
        "as signoff judged it (spec/values.csv of each run). The source says whether it comes from the model, "
        "the schematic or the extracted layout, and which bench made it.",
        "",
        spec_table(limits["venfracsynth"], reports["venfracsynth"], values["venfracsynth"], dtc),
        "",
        "DTC, a drawn block (signoff/dtc.toml):",
        "",
        spec_table(limits["dtc"], reports["dtc"], values["dtc"], dtc),
        "",
        "## Loop dynamics",
        "",
        "Bandwidth and phase margin at 400, 600 and 800 MHz (model bench, model).",
        "",
        channel_table(runs),
        "",
        "LMS from +-10 % of gain with +-60 ps of sense offset, and the spur at 799 MHz after it (model bench, model).",
        "",
        lms_table(runs),
        "",
        "## Jitter by source",
        "",
        "An estimate from the ring's impulse sensitivity and the devices' noise (model bench at tt), since ngspice "
        "has no periodic noise analysis.",
        "",
        jitter_table(runs),
        "",
        "## Power by block",
        "",
        power_table(runs, flow),
        "",
        "## Plots",
        "",
    ]
    for name, caption, source in PLOTS:
        if not (ROOT / "doc" / "plots" / name).is_file():
            raise DatasheetError(f"no plot doc/plots/{name}")
        parts += [f"{caption} ({source}).", "", f"![{caption}](plots/{name})", ""]
    parts += ["## Pending", "", "What is not met yet, from signoff/pending.", "", pending_table(), ""]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    try:
        text = build(Path(args.runs))
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
