import importlib.util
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


if __name__ == "__main__":
    unittest.main()
