import importlib.util
import tempfile
import unittest
from pathlib import Path

from venfracsynth.ngspice import SimulationError, read_ascii_raw

ROOT = Path(__file__).resolve().parent.parent

# an ASCII rawfile as ngspice writes it: two points, two node voltages and a branch current
TWO_POINTS = """Title: two-point case for read_ascii_raw
Date: Sun Dec 20 14:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvctrl\tvoltage
\t2\txbias.nb\tvoltage
\t3\tvsupply#branch\tcurrent
Values:
 0\t0.000000000000000e+00
\t8.500000000000000e-01
\t7.500000000000000e-01
\t-1.000000000000000e-03

 1\t1.000000000000000e-10
\t8.600000000000000e-01
\t7.400000000000000e-01
\t-2.000000000000000e-03

"""


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class AsciiRaw(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.case = Path(self.folder.name) / "two_points.raw"
        self.case.write_text(TWO_POINTS)

    def test_first_point_holds_the_voltages_only(self):
        self.assertEqual(read_ascii_raw(self.case), {"vctrl": 0.85, "xbias.nb": 0.75})

    def test_last_point_differs_from_the_first(self):
        self.assertEqual(read_ascii_raw(self.case, -1), {"vctrl": 0.86, "xbias.nb": 0.74})
        self.assertEqual(read_ascii_raw(self.case, 1), read_ascii_raw(self.case, -1))

    def test_point_beyond_the_file_raises(self):
        with self.assertRaises(SimulationError):
            read_ascii_raw(self.case, 2)

    def test_missing_and_garbled_files_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                read_ascii_raw(Path(folder) / "absent.raw")
            text = TWO_POINTS
            for broken in (text.replace("No. Points: 2", "No. Points: 3"),
                           text.replace("\t7.400000000000000e-01\n", ""),
                           text.replace("8.500000000000000e-01", "garbled"),
                           text.replace("No. Variables: 4\n", "")):
                path = Path(folder) / "broken.raw"
                path.write_text(broken)
                with self.assertRaises(SimulationError):
                    read_ascii_raw(path)


class SnapshotNames(unittest.TestCase):
    """The settling deck's node names as the whole deck knows them."""

    @classmethod
    def setUpClass(cls):
        cls.loop = loop_bench()

    def test_shared_blocks_move_under_the_top_level(self):
        self.assertEqual(self.loop.whole_node("xpump.vcn"), "xdut.xpump.vcn")
        self.assertEqual(self.loop.whole_node("vctrl"), "xdut.vctrl")
        self.assertEqual(self.loop.whole_node("xvtoi.sc"), "xdut.xring.xbias.sc")
        self.assertEqual(self.loop.whole_node("vn"), "xdut.xring.vn")

    def test_bench_nets_keep_their_names(self):
        for name in ("hold", "en", "band3", "tie_en_low", "fb"):
            self.assertEqual(self.loop.whole_node(name), name)

    def test_driven_and_behavioural_nodes_are_left_out(self):
        for name in ("vdd", "reference_source", "div", "phase", "count3", "code2_x", "frac_a16", "xpump.xm1#dbody"):
            self.assertIsNone(self.loop.whole_node(name), name)
        self.assertTrue(self.loop.settle_node("phase"))
        self.assertFalse(self.loop.settle_node("count12"))
        self.assertTrue(self.loop.settle_node("code2"))


if __name__ == "__main__":
    unittest.main()
