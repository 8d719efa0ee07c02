#!/usr/bin/env python3
import ast
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
RESET_BENCH = ROOT / "tests/logic/reset_tb.sv"
CASE_BENCH = ROOT / "tests/logic/logic_tb.sv"
CASES = ROOT / "tests/logic/cases.py"


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def reset_test(folder, sources=RTL):
    """Unknown output bits of the top after reset, and the number of bits checked."""
    image = folder / "reset_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
                            str(RESET_BENCH), *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("reset test does not build:\n" + build.stdout + build.stderr)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    checked = re.search(r"^reset_checked = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not unknowns or not checked:
        raise BenchError("reset test did not finish:\n" + run.stdout + run.stderr)
    return int(unknowns.group(1)), int(checked.group(1))


def case_names(path=CASES):
    """Every case that the cocotb module declares, in file order."""
    names = []
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cases in {path}")
    return names


def read_results(path, names):
    """Outcome of every declared case from the xUnit file; a case missing from it has failed."""
    if not path.is_file():
        raise BenchError(f"cocotb wrote no results ({path})")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results {path}: {error}") from None
    outcomes = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name", "").rsplit(".", 1)[-1]
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed").strip()
        properties = {item.get("name"): item.get("value") for item in case.iter("property")}
        outcomes[name] = {"passed": failure is None and case.find("skipped") is None, "message": message,
                          "sim_ns": float(properties.get("sim_time_duration", 0.0)),
                          "seconds": float(case.get("time", 0.0))}
    for name in names:
        outcomes.setdefault(name, {"passed": False, "message": "not run", "sim_ns": 0.0, "seconds": 0.0})
    return outcomes


def read_summaries(path):
    summaries = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            summaries[entry["case"]] = entry["summary"]
    return summaries


def run_cases(folder, sources=RTL, names=None):
    from cocotb_tools.runner import get_runner

    names = case_names() if names is None else names
    results = folder / "results.xml"
    summaries = folder / "summary.jsonl"
    for stale in (results, summaries):
        stale.unlink(missing_ok=True)
    tool("iverilog")
    runner = get_runner("icarus")
    try:
        runner.build(sources=[*sources, CASE_BENCH], hdl_toplevel="logic_tb", build_dir=folder / "build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(hdl_toplevel="logic_tb", test_module="tests.logic.cases", test_dir=folder,
                    results_xml=str(results), testcase=names, log_file=folder / "cases.log",
                    extra_env={"LOGIC_SUMMARY": str(summaries), "COCOTB_RANDOM_SEED": "1"})
    except SystemExit as stop:
        raise BenchError(f"cocotb on Icarus stopped with code {stop.code}, see {folder}") from None
    except Exception as error:
        raise BenchError(f"cocotb on Icarus failed: {error}") from None
    return read_results(results, names), read_summaries(summaries)


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknowns, checked = reset_test(folder)
        outcomes, summaries = run_cases(folder)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# reset test: {unknowns} unknown of {checked} output bits checked, during reset and after release")
    for name, outcome in outcomes.items():
        verdict = "pass" if outcome["passed"] else "FAIL"
        line = f"# case {name}: {verdict}, {outcome['sim_ns'] / 1e3:.1f} us simulated in {outcome['seconds']:.1f} s of wall time"
        print(line)
        if name in summaries:
            print(f"#   {summaries[name]}")
        if outcome["message"]:
            print(f"#   {outcome['message'].splitlines()[0]}")
    failures = sum(not outcome["passed"] for outcome in outcomes.values())
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
