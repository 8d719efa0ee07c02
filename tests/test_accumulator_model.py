import unittest

from venfracsynth.accumulator import carries, moduli


class CarryTest(unittest.TestCase):
    def test_half(self):
        self.assertEqual(carries(32768, 6), [0, 1, 0, 1, 0, 1])

    def test_integer_channel(self):
        self.assertEqual(carries(65536, 4), [1, 1, 1, 1])
        self.assertEqual(carries(0, 4), [0, 0, 0, 0])

    def test_ratio_15_98(self):
        sequence = carries(64225, 100)
        self.assertEqual(sequence[:3], [0, 1, 1])
        # 100 * 64225 / 65536 is 97.9996, so 97 carries
        self.assertEqual(sum(sequence), 97)

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            carries(65537, 3)
        with self.assertRaises(ValueError):
            carries(-1, 3)


class ModulusTest(unittest.TestCase):
    def test_reset_cycle_uses_nint(self):
        self.assertEqual(moduli(15, 64225, [0, 1, 2, 3]), [15, 15, 16, 16])

    def test_order_kept(self):
        self.assertEqual(moduli(12, 32768, [2, 1]), [13, 12])

    def test_bad_nint(self):
        with self.assertRaises(ValueError):
            moduli(7, 0, [1])
        with self.assertRaises(ValueError):
            moduli(16, 0, [1])


if __name__ == "__main__":
    unittest.main()
