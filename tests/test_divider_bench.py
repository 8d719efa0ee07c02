import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "divider.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Words(unittest.TestCase):
    def setUp(self):
        self.bench = load_bench()

    def test_known_words(self):
        self.assertEqual(self.bench.word(15), [1, 1, 1, 0, 1])
        self.assertEqual(self.bench.word(16), [0, 0, 0, 1, 0])
        self.assertEqual(self.bench.word(8), [0, 0, 1, 0, 0])
        self.assertEqual(self.bench.word(9), [0, 0, 1, 0, 1])

    def test_states_follow_the_pattern_and_wrap(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "states.txt"
            self.bench.write_states(path, [15, 16])
            lines = path.read_text().splitlines()
        self.assertEqual(lines, ["0 1s 1s 1s 0s 1s 0 -> 1", "0 1s 1s 1s 0s 1s 1 -> 1",
                                 "1 0s 0s 0s 1s 0s 0 -> 0", "1 0s 0s 0s 1s 0s 1 -> 0"])


class BenchInputs(unittest.TestCase):
    def run_bench(self, **overrides):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(overrides)
        return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)

    def test_needs_the_signoff_header(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* empty\n")
            result = self.run_bench(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt",
                                    SIGNOFF_VDD="1.8")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_fails_on_a_header_of_another_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".lib /opt/nokit/models.lib tt\n.param vdd=1.8\n")
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* empty\n")
            result = self.run_bench(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=folder,
                                    SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
        self.assertNotEqual(result.returncode, 0)

    def test_writes_the_corner_header_and_netlist_into_its_setup(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".param vdd=1.71\n")
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* empty\n")
            result = self.run_bench(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=folder,
                                    SIGNOFF_CORNER="ss", SIGNOFF_VDD="1.71")
            setup = (Path(folder) / "nominal" / "setup.spice").read_text()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(str(header), setup)
        self.assertIn(str(netlist), setup)


if __name__ == "__main__":
    unittest.main()
