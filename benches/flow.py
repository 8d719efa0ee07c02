#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tools/flow/config.mk"
WORK = ROOT / "build/flow"
DESIGN = "venfracsynth_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def number(text, where):
    """A plain decimal or exponent number; anything else fails."""
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        raise FlowError(f"unreadable number {text!r} in {where}")
    return float(text)


def sections(text, marker):
    """Blocks of a report that start with a line '<marker> NAME', by NAME."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith(marker + " "):
            name = line[len(marker) + 1:].strip()
            if name in found:
                raise FlowError(f"section '{marker} {name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def group_slacks(block, where):
    """Worst slack of each path group from a report_checks -format slack_only table."""
    lines = [line.rstrip() for line in block.splitlines()]
    try:
        start = next(index for index, line in enumerate(lines) if re.match(r"Group\s+Slack$", line))
    except StopIteration:
        raise FlowError(f"no slack table in {where}") from None
    slacks = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        row = re.fullmatch(r"(\S.*?)\s+(\S+)", line)
        if row is None:
            raise FlowError(f"unparsed line {line!r} in {where}")
        slacks[row.group(1)] = number(row.group(2), where)
    if not slacks:
        raise FlowError(f"empty slack table in {where}")
    return slacks


def corner_slacks(text):
    """Setup and hold worst slack (ns) of every corner in the final checks report."""
    blocks = sections(text, "====")
    slacks = {}
    for corner in CORNERS:
        if f"corner {corner}" not in blocks:
            raise FlowError(f"no section for corner {corner}")
        checks = sections(blocks[f"corner {corner}"], "----")
        slacks[corner] = {}
        for check in ("setup", "hold"):
            title = f"{check} slack"
            if title not in checks:
                raise FlowError(f"no {title} for corner {corner}")
            slacks[corner][check] = min(group_slacks(checks[title], f"{title}, corner {corner}").values())
    return slacks


def worst(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


def antenna_violations(text):
    blocks = sections(text, "====")
    if "antennas" not in blocks:
        raise FlowError("no antenna section in the final checks")
    found = re.search(r"^net violations (\S+)$", blocks["antennas"], re.M)
    if found is None:
        raise FlowError("no antenna count in the final checks")
    count = number(found.group(1), "antenna count")
    if count != int(count) or count < 0:
        raise FlowError(f"antenna count {found.group(1)} is not a count")
    return int(count)


def route_violations(text):
    """Entries of the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox =", "comment:")):
            raise FlowError(f"unparsed line {line!r} in the route DRC report")
    return count


def corner_power(text):
    """Total power (mW) of every corner from the report_power section of the finish report."""
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError("no report_power section in the finish report")
    blocks = sections(text[start:], "Corner:")
    power = {}
    for corner in CORNERS:
        if corner not in blocks:
            raise FlowError(f"no power for corner {corner}")
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", blocks[corner], re.M)
        if total is None:
            raise FlowError(f"no total power for corner {corner}")
        power[corner] = number(total.group(4), f"power, corner {corner}") * 1e3
    return power


def design_figures(metrics):
    """Standard-cell area and instance count of the finished design, fill and taps excluded."""
    try:
        counts = {key: value for key, value in metrics.items() if key.startswith("finish__design__instance__count__class:")}
        areas = {key: value for key, value in metrics.items() if key.startswith("finish__design__instance__area__class:")}
        skipped = ("fill_cell", "tap_cell")
        cells = sum(value for key, value in counts.items() if key.rsplit(":", 1)[1] not in skipped)
        area = sum(value for key, value in areas.items() if key.rsplit(":", 1)[1] not in skipped)
        core = metrics["finish__design__core__area"]
    except (KeyError, TypeError, IndexError) as error:
        raise FlowError(f"metrics of the finish stage incomplete: {error}") from None
    if not counts or not areas:
        raise FlowError("no instance classes in the finish metrics")
    return int(cells), float(area), float(core)


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for name in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} not found")

    # every run starts from an empty folder, so nothing is reused from an earlier flow
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with log.open("w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"the flow stopped with code {result.returncode}, see {log}:\n{tail}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    started = time.monotonic()
    cores = os.environ.get("NUM_CORES", "1")
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    try:
        run_flow(WORK, cores)
        checks = read(reports / "6_final_checks.rpt")
        slacks = corner_slacks(checks)
        antennas = antenna_violations(checks)
        drc = route_violations(read(reports / "5_route_drc.rpt"))
        power = corner_power(read(reports / "6_finish.rpt"))
        try:
            metrics = json.loads(read(logs / "6_report.json"))
        except json.JSONDecodeError as error:
            raise FlowError(f"unreadable finish metrics: {error}") from None
        cells, area, core = design_figures(metrics)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for name in ("6_final_checks.rpt", "6_finish.rpt", "5_route_drc.rpt"):
            shutil.copy(reports / name, Path(folder) / name)

    for corner in CORNERS:
        print(f"# corner {corner}: setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns, power {power[corner]:.3f} mW")
    print(f"# routing DRC {drc}, antenna nets {antennas}")
    print(f"# {cells} cells without fill and taps, {area:.0f} um^2 of {core:.0f} um^2 core")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {drc + antennas}")
    print(f"power_mw = {max(power.values()):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
