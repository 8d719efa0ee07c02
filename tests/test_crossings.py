import os
import subprocess
import sys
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


if __name__ == "__main__":
    unittest.main()
