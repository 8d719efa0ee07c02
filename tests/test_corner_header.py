import tempfile
import unittest
from pathlib import Path

from venfracsynth import osc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ["ring_bias", "ring_stage", "ring_bank", "combiner", "prescaler"]


class CornerReachesTheSimulation(unittest.TestCase):
    """The oscillator run that the osc, duty and loop benches share follows the header it is given."""

    def frequency(self, folder, corner):
        netlist = Path(folder) / "cells.spice"
        missing = [cell for cell in CELLS if not (ROOT / "build" / "xschem" / f"{cell}.spice").is_file()]
        if missing:
            self.fail(f"netlists missing, run make netlists: {missing}")
        netlist.write_text("".join(f'.include "{ROOT / "build" / "xschem" / cell}.spice"\n' for cell in CELLS))
        result = osc.simulate(Path(folder) / corner, CASES / f"header_{corner}.spice", netlist, 8, [0.9])
        return result[0]["freq_hz"]

    def test_fast_corner_runs_faster(self):
        with tempfile.TemporaryDirectory() as folder:
            typical = self.frequency(folder, "tt")
            fast = self.frequency(folder, "ff")
        self.assertGreater(typical, 400e6)
        self.assertLess(typical, 900e6)
        self.assertGreater(fast / typical, 1.1)
        self.assertLess(fast / typical, 1.6)


if __name__ == "__main__":
    unittest.main()
