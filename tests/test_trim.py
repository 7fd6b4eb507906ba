import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import trim  # noqa: E402


def oscillator(gain):
    """Frequency against code for an oscillator whose K is off by gain."""
    return lambda code: 150e3 * gain * trim.ideal_ratio(code)


class ChooseCode(unittest.TestCase):
    def measure(self, gain, first=trim.MID):
        response = oscillator(gain)
        second = trim.second_code(first, response(first), 150e3)
        return trim.choose_code((first, response(first)), (second, response(second)), 150e3)

    def test_nominal_keeps_the_nominal_code(self):
        self.assertEqual(self.measure(1.0), 13)

    def test_fast_oscillator_trims_down(self):
        # 20% fast: (27 + code) / 40 = 1 / 1.2 gives code 6.3
        self.assertEqual(self.measure(1.2), 6)

    def test_slow_oscillator_trims_up(self):
        # 22% slow: (27 + code) / 40 = 1 / 0.78 gives code 24.3
        self.assertEqual(self.measure(0.78), 24)

    def test_order_of_measurements(self):
        response = oscillator(1.1)
        a, b = (12, response(12)), (4, response(4))
        self.assertEqual(trim.choose_code(a, b, 150e3), trim.choose_code(b, a, 150e3))
        self.assertEqual(trim.choose_code(a, b, 150e3), 9)

    def test_order_with_unequal_slopes(self):
        # 149 kHz at 12 and 131 kHz at 4 put the target at 12.44, so 12
        a, b = (12, 149e3), (4, 131e3)
        self.assertEqual(trim.choose_code(a, b, 150e3), 12)
        self.assertEqual(trim.choose_code(b, a, 150e3), 12)
        # 147 kHz at 12 and 129 kHz at 4 put it at 13.33, so 13
        a, b = (12, 147e3), (4, 129e3)
        self.assertEqual(trim.choose_code(a, b, 150e3), 13)
        self.assertEqual(trim.choose_code(b, a, 150e3), 13)

    def test_residual_error_within_half_a_step(self):
        # the span reaches 42% fast and 30% slow; the step is 1/(27 + code)
        for gain in (0.7, 0.75, 0.8, 0.85, 0.93, 1.0, 1.07, 1.18, 1.3, 1.42):
            response = oscillator(gain)
            code = self.measure(gain)
            self.assertLessEqual(trim.error_pct(response(code), 150e3), 50 / (27 + code), gain)

    def test_crossings_within_reach(self):
        # 28% slow needs code 28.6, 36% fast needs code 2.4
        self.assertEqual(self.measure(1 / 1.39), 29)
        self.assertEqual(self.measure(1.36), 2)

    def test_clamps_at_the_ends(self):
        self.assertEqual(self.measure(2.0), 0)
        self.assertEqual(self.measure(0.5), 31)

    def test_offset_line(self):
        # frequency with an offset is still linear in the code
        response = lambda code: 100e3 + 3e3 * code
        self.assertEqual(trim.choose_code((12, response(12)), (20, response(20)), 150e3), 17)

    def test_falling_response_fails(self):
        with self.assertRaises(ValueError):
            trim.choose_code((12, 150e3), (20, 140e3), 150e3)

    def test_one_code_fails(self):
        with self.assertRaises(ValueError):
            trim.choose_code((12, 150e3), (12, 151e3), 150e3)

    def test_missing_measurement_fails(self):
        with self.assertRaises(ValueError):
            trim.choose_code((12, 0.0), (20, 151e3), 150e3)


class SecondCode(unittest.TestCase):
    def test_towards_a_higher_target(self):
        self.assertEqual(trim.second_code(12, 140e3, 150e3), 20)

    def test_towards_a_lower_target(self):
        self.assertEqual(trim.second_code(12, 160e3, 150e3), 4)

    def test_stays_in_range(self):
        self.assertEqual(trim.second_code(28, 100e3, 150e3), 31)
        self.assertEqual(trim.second_code(3, 200e3, 150e3), 0)

    def test_bad_frequency_fails(self):
        with self.assertRaises(ValueError):
            trim.second_code(12, -1.0, 150e3)


class Ratio(unittest.TestCase):
    def test_span(self):
        self.assertAlmostEqual(trim.ideal_ratio(13), 1.0)
        self.assertAlmostEqual(trim.ideal_ratio(0), 0.675)
        self.assertAlmostEqual(trim.ideal_ratio(31), 58 / 40)

    def test_span_is_two_to_one(self):
        # -32.5% to +45% of IO2 covers 36% fast to 28% slow with margin
        self.assertGreater(trim.ideal_ratio(31) / trim.ideal_ratio(0), 2.0)


if __name__ == "__main__":
    unittest.main()
