import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Synthesis(unittest.TestCase):
    """The whole logic maps to kit cells with no latch, through tools/synth.tcl."""

    def test_maps_without_a_latch(self):
        yosys = shutil.which("yosys")
        if yosys is None:
            self.fail("yosys not found")
        result = subprocess.run([yosys, "-q", "-c", "tools/synth.tcl"], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        cells = re.search(r"^synth_cells = (\d+)$", result.stdout, re.M)
        self.assertIsNotNone(cells, result.stdout)
        self.assertGreater(int(cells.group(1)), 500)


if __name__ == "__main__":
    unittest.main()
