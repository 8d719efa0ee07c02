import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402


class Entries(unittest.TestCase):
    def test_loop_gain_runs_at_every_crossing(self):
        command, where = crossings.BENCHES["loop"]
        self.assertEqual(command, "python3 tools/crossings.py loop-gain")
        self.assertEqual(sorted(where), sorted(crossings.CROSSINGS))

    def test_loop_gain_fails_without_the_signoff_variables(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "crossings.py"), "loop-gain"], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)


class Netlists(unittest.TestCase):
    def config(self, folder):
        return {"library": {"cells": ["ring_stage", "dtc", "pfd"], "netlist": f"{folder}/xschem/{{cell}}.spice"},
                "cell": [{"name": "dtc", "netlist": "", "extracted": f"{folder}/layout/{{cell}}.spice"}]}

    def test_a_drawn_cell_comes_from_its_extraction(self):
        with tempfile.TemporaryDirectory() as folder:
            for path in ("xschem/ring_stage", "xschem/dtc", "xschem/pfd", "layout/dtc"):
                Path(folder, path + ".spice").parent.mkdir(exist_ok=True)
                Path(folder, path + ".spice").write_text("")
            paths = crossings.cell_netlists(self.config(folder))
            self.assertEqual(paths, [Path(folder, "xschem/ring_stage.spice"), Path(folder, "layout/dtc.spice"),
                                     Path(folder, "xschem/pfd.spice")])

    def test_a_missing_extraction_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "xschem").mkdir()
            for cell in ("ring_stage", "dtc", "pfd"):
                Path(folder, "xschem", cell + ".spice").write_text("")
            with self.assertRaises(SystemExit) as caught:
                crossings.cell_netlists(self.config(folder))
            self.assertIn("layout/dtc.spice", str(caught.exception))


class RangeSpares(unittest.TestCase):
    share = 255 / 256

    def test_spare_at_each_end_up_to_the_last_kept_edge(self):
        top, spares = crossings.range_spares({0: 1.0e-9, 256: 3.0e-9, 384: None, 511: None}, self.share)
        self.assertEqual(top, 256)
        self.assertAlmostEqual(spares["800mhz"], 1.25e-9 * self.share / 1.0e-9 - 1, places=9)
        self.assertAlmostEqual(spares["400mhz"], 3.0e-9 / (2.5e-9 * self.share) - 1, places=9)

    def test_the_tighter_end_decides_in_either_order(self):
        _, spares = crossings.range_spares({0: 0.5e-9, 511: 1.3e-9}, self.share)
        self.assertAlmostEqual(spares["800mhz"], 1.3e-9 / (1.25e-9 * self.share) - 1, places=9)
        _, spares = crossings.range_spares({0: 1.2e-9, 511: 6.0e-9}, self.share)
        self.assertAlmostEqual(spares["800mhz"], 1.25e-9 * self.share / 1.2e-9 - 1, places=9)
        self.assertLess(spares["800mhz"], 0.10)

    def test_a_period_outside_the_range_gives_a_negative_spare(self):
        _, spares = crossings.range_spares({0: 0.4e-9, 256: 1.0e-9, 384: 2.3e-9, 511: None}, self.share)
        self.assertLess(spares["400mhz"], 0)

    def test_garbled_ranges_fail(self):
        for scales in ({0: None, 511: 2e-9}, {256: 1e-9}, {0: 1e-9, 256: None, 384: 3e-9},
                       {0: 2e-9, 256: 1e-9}, {0: 1e-9, 256: -3e-9}, {0: 1e-9, 256: float("nan")}):
            with self.assertRaises(ValueError):
                crossings.range_spares(scales, self.share)


if __name__ == "__main__":
    unittest.main()
