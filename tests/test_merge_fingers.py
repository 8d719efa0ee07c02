import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tools.merge_fingers import merge

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] == "X"}


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        text, fingers, count = merge(CASE.read_text())
        found = devices(text)
        self.assertEqual((fingers, count), (6, 4))
        self.assertIn("m=2", found["X0"])
        self.assertIn("mult=2", found["X0"])
        self.assertNotIn("X1", found)
        self.assertIn("ad=1.5", found["X0"])
        self.assertIn("pd=4.5", found["X0"])

    def test_other_length_drain_or_type_stays_apart(self):
        found = devices(merge(CASE.read_text())[0])
        self.assertIn("m=1", found["X2"])
        self.assertIn("m=1", found["X3"])
        self.assertIn("m=2", found["X4"])
        self.assertIn("ad=2", found["X4"])

    def test_capacitors_and_wires_pass_through(self):
        text = merge(CASE.read_text())[0]
        self.assertIn("X6 a vss sky130_fd_pr__cap_mim_m3_1", text)
        self.assertIn("X7 a vss sky130_fd_pr__cap_mim_m3_1", text)
        self.assertIn("Cw0 a b 1.5e-15", text)
        self.assertIn(".ends cell", text)

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=oops\n")
        with self.assertRaises(ValueError):
            merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1\n")
        with self.assertRaises(ValueError):
            merge("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4\n")

    def test_file_without_transistors_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "empty.spice"
            source.write_text(".subckt cell a\nCw0 a 0 1f\n.ends cell\n")
            run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(source), str(Path(folder) / "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            missing = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(Path(folder) / "none.spice"),
                                      str(Path(folder) / "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)


if __name__ == "__main__":
    unittest.main()
