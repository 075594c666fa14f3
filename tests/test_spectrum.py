"""Known-answer tests of the SNDR and code-density measurements."""

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

POINTS = 1024
TONE = 511


def quantise(volts):
    return max(0, min(255, math.floor((volts + 0.6) / measure.LSB)))


def tone(amplitude=0.599, harmonic=0.0):
    return [amplitude * math.sin(2 * math.pi * TONE * n / POINTS)
            + harmonic * math.sin(2 * math.pi * 3 * TONE * n / POINTS) for n in range(POINTS)]


class SndrTest(unittest.TestCase):
    def test_ideal_eight_bits(self):
        codes = [quantise(v) for v in tone()]
        self.assertAlmostEqual(measure.sndr_db(codes, TONE), 49.9, delta=0.5)

    def test_harmonic_at_minus_30_dbc(self):
        # codes scaled by 256 so quantisation stays far below the harmonic
        values = tone(0.5, 0.5 * 10 ** (-30 / 20))
        codes = [round(128 + 200 * v) for v in values]
        self.assertAlmostEqual(measure.sndr_db(codes, TONE), 30.0, delta=0.2)

    def test_half_amplitude_loses_six_db(self):
        full = measure.sndr_db([quantise(v) for v in tone(0.599)], TONE)
        half = measure.sndr_db([quantise(v) for v in tone(0.2995)], TONE)
        self.assertAlmostEqual(full - half, 6.0, delta=1.0)

    def test_wrong_bin_reads_low(self):
        codes = [quantise(v) for v in tone()]
        self.assertLess(measure.sndr_db(codes, 510), 0)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db([quantise(v) for v in tone()][:1000], TONE)
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db([1.5] * POINTS, TONE)
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db([300] * POINTS, TONE)


class CodeDensityTest(unittest.TestCase):
    def ramp(self, widths):
        codes = []
        for code, width in enumerate(widths):
            codes += [code] * width
        return codes

    def test_ideal_ramp(self):
        dnl, inl = measure.code_density(self.ramp([16] * 256))
        self.assertEqual(max(abs(v) for v in dnl), 0)
        self.assertEqual(max(abs(v) for v in inl), 0)

    def test_wide_and_missing_code_in_both_orders(self):
        for wide, missing in ((100, 101), (101, 100)):
            widths = [16] * 256
            widths[wide], widths[missing] = 32, 0
            dnl, inl = measure.code_density(self.ramp(widths))
            self.assertAlmostEqual(dnl[wide - 1], 1.0)
            self.assertAlmostEqual(dnl[missing - 1], -1.0)
            self.assertAlmostEqual(max(abs(v) for v in dnl), 1.0)

    def test_inl_of_a_step(self):
        widths = [16] * 256
        widths[50] = 24
        widths[200] = 8
        dnl, inl = measure.code_density(self.ramp(widths))
        self.assertAlmostEqual(inl[100 - 1], 0.5)
        self.assertAlmostEqual(inl[250 - 1], 0.0)

    def test_too_few_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.code_density(self.ramp([2] * 256))
        with self.assertRaises(measure.MeasureError):
            measure.code_density([0.5] * 4000)
        with self.assertRaises(measure.MeasureError):
            measure.code_density([256] * 4000)


if __name__ == "__main__":
    unittest.main()
