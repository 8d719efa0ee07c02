import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/accumulator_tb.sv", ROOT / "rtl/accumulator.sv"]
COSIM_SOURCES = [ROOT / "rtl/accumulator.sv", ROOT / "rtl/accumulator_cosim.sv"]


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise AssertionError(f"{tool} not found, so the accumulator bench can't run")
    return path


class AccumulatorBench(unittest.TestCase):
    def test_bench_passes(self):
        iverilog = require("iverilog")
        vvp = require("vvp")
        with tempfile.TemporaryDirectory() as folder:
            image = Path(folder) / "accumulator_tb.vvp"
            build = subprocess.run(
                [iverilog, "-g2012", "-Wall", "-s", "accumulator_tb", "-o", str(image), *map(str, SOURCES)],
                capture_output=True, text=True, timeout=120,
            )
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        self.assertEqual(run.returncode, 0, output)
        self.assertNotIn("FAIL", output)
        self.assertRegex(output, r"(?m)^accumulator_tb: PASS, [1-9]\d* checks$")

    def test_cosim_wrapper_builds(self):
        iverilog = require("iverilog")
        with tempfile.TemporaryDirectory() as folder:
            image = Path(folder) / "accumulator.vvp"
            build = subprocess.run(
                [iverilog, "-g2012", "-Wall", "-s", "accumulator_cosim", "-o", str(image), *map(str, COSIM_SOURCES)],
                capture_output=True, text=True, timeout=120,
            )
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            self.assertTrue(image.is_file())


if __name__ == "__main__":
    unittest.main()
