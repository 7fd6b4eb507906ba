import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402
import trim  # noqa: E402


def table(k_error=1.0):
    """Frequency over the codes of an ideal part, by range, at IO2 = 3 uA."""
    return {range_: [target * k_error * trim.ideal_ratio(code) for code in range(trim.CODES)]
            for range_, target in records.TRIM_POINTS.items()}


class Procedure(unittest.TestCase):
    def test_nominal_part_keeps_the_nominal_code(self):
        before, code, after, reachable = records.procedure(table(), 1.0)
        self.assertEqual((code, reachable), (13, True))
        self.assertLess(max(after.values()), 0.01)
        self.assertLess(before, 0.01)

    def test_fast_part_in_reach(self):
        # 30% fast needs (27 + code) / 40 = 1 / 1.3, code 3.8
        before, code, after, reachable = records.procedure(table(), 1.3)
        self.assertEqual(code, 4)
        self.assertTrue(reachable)
        self.assertLess(max(after.values()), records.LIMIT)

    def test_too_fast_part_is_out_of_reach(self):
        # code 0 gives 0.675 of the pin current, so 1.6 times fast stays 8% high
        before, code, after, reachable = records.procedure(table(), 1.6)
        self.assertEqual(code, 0)
        self.assertFalse(reachable)
        self.assertGreater(after[1], records.LIMIT)

    def test_too_slow_part_is_out_of_reach(self):
        before, code, after, reachable = records.procedure(table(), 0.6)
        self.assertEqual(code, 31)
        self.assertFalse(reachable)


if __name__ == "__main__":
    unittest.main()
