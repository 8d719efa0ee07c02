import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchInputs:
    """Input checks shared by the command benches; a test class names its script."""

    script = None

    def run_bench(self, **overrides):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(overrides)
        return subprocess.run([sys.executable, str(ROOT / self.script)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)

    def inputs(self, folder, header_text=".param vdd=1.71\n"):
        header = Path(folder) / "header.spice"
        header.write_text(header_text)
        netlist = Path(folder) / "cells.spice"
        netlist.write_text("* empty\n")
        return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": folder,
                "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71"}

    def test_needs_the_signoff_header(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            del environment["SIGNOFF_HEADER"]
            result = self.run_bench(**environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_needs_the_signoff_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            del environment["SIGNOFF_NETLIST"]
            result = self.run_bench(**environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_NETLIST", result.stderr)

    def test_fails_on_a_netlist_that_is_not_there(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            environment["SIGNOFF_NETLIST"] = str(Path(folder) / "absent.spice")
            result = self.run_bench(**environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("absent.spice", result.stderr)

    def test_fails_on_a_header_of_another_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_bench(**self.inputs(folder, ".lib /opt/nokit/models.lib tt\n.param vdd=1.8\n"))
        self.assertNotEqual(result.returncode, 0)

    def test_writes_the_corner_header_and_netlist_into_its_setup(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = self.inputs(folder)
            result = self.run_bench(**environment)
            setups = [path.read_text() for path in Path(folder).rglob("setup.spice")]
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(setups)
        for setup in setups:
            self.assertIn(environment["SIGNOFF_HEADER"], setup)
            self.assertIn(environment["SIGNOFF_NETLIST"], setup)
