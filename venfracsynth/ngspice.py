"""Running ngspice decks for the benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUMBER})\s*$")
_FATAL = re.compile(
    r"(^error|\berror:|could not find a valid modelname|unknown subckt|"
    r"timestep too small|singular matrix|no such vector|fatal|"
    r"unable to open input file|mismatched xspice/co-simulator)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def signoff_paths():
    """Header and netlist that signoff gives a command bench, and its run folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SimulationError("SIGNOFF_VDD unset")
    return float(value)


def write_setup(folder, header, netlist, levels=(), params=None, extra=()):
    """setup.spice: the corner's models, the leaf cells, the levels above them and the run's parameters."""
    lines = ["* models, cells and parameters of this run"]
    lines.append(f'.include "{header}"')
    lines.append(f'.include "{netlist}"')
    for level in levels:
        lines.append(f'.include "{ROOT / level}"')
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    lines.extend(extra)
    path = Path(folder) / "setup.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, folder, log_name=None, timeout_count=None):
    """Copy a plain deck into folder and run ngspice there in batch mode; return the log text.

    Raises SimulationError when ngspice fails or its log shows an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck)
    local = folder / deck.name
    if deck.resolve() != local.resolve():
        shutil.copyfile(deck, local)
    log = folder / (log_name or (deck.stem + ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", local.name],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    match = _FATAL.search(text)
    if match:
        raise SimulationError(f"ngspice reported '{match.group(0)}', see {log}")
    return text


def figures(text):
    """Every 'name = number' line of a log, as a dict; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or names[0] != "time":
        raise SimulationError(f"garbled waveform file {path}")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"time runs backwards in {path}")

    # ngspice writes a breakpoint's time twice; keep the later sample
    keep = np.append(step > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def raw_header(path):
    """Lines of an ASCII rawfile, its header fields, the index of its Variables line, and its
    variable and point counts."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing rawfile {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"rawfile {path} gives no variable or point count") from None
    return lines, header, index, count, points


def read_ascii_raw(path, point=0):
    """Node voltages at one point of an ASCII rawfile (the first by default, -1 the last), as {node: volts}.

    Only variables of type voltage are kept, named as the nodes themselves. A file that is missing,
    is not ASCII, or whose point does not hold every variable is an error.
    """
    path = Path(path)
    lines, header, index, count, points = raw_header(path)
    if "complex" in header.get("Flags", "") or index == len(lines):
        raise SimulationError(f"rawfile {path} is not a real ASCII rawfile")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit():
            raise SimulationError(f"garbled variable line '{line}' in {path}")
        names.append((parts[1], parts[2]))
    body = lines[index + 1 + count:]
    if len(names) != count or not body or not body[0].startswith("Values:"):
        raise SimulationError(f"rawfile {path} has no values section")
    if not -points <= point < points:
        raise SimulationError(f"rawfile {path} has {points} points, not point {point}")
    point %= points
    starts = [number for number, line in enumerate(body) if line[:1] != "\t" and len(line.split()) == 2]
    if len(starts) != points:
        raise SimulationError(f"rawfile {path} announces {points} points and holds {len(starts)}")
    for begin, finish in zip(starts, starts[1:] + [len(body)]):
        if sum(1 for line in body[begin:finish] if line.strip()) != count:
            raise SimulationError(f"a point of {path} does not hold {count} values")
    block = body[starts[point]:starts[point] + count]
    first = block[0].split() if block else []
    numbers = [first[1]] if first and first[0] == str(point) else []
    for line in block[1:]:
        parts = line.split()
        if len(parts) != 1 or line[:1] != "\t":
            break
        numbers.append(parts[0])
    if len(numbers) != count:
        raise SimulationError(f"point {point} of {path} holds {len(numbers)} of {count} values")
    values = {}
    for (name, kind), text in zip(names, numbers):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        try:
            values[name] = float(text)
        except ValueError:
            raise SimulationError(f"'{text}' for {name} in {path} is not a number") from None
    return values
