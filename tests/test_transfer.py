"""Known-answer tests of the transfer measurements and the over-range bench"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import overrange_levels  # noqa: E402
import transfer  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402


def centre(code):
    return (code + 0.5) * LSB - 0.6


def code_log(codes):
    return "\n".join(f"sample {k} code {c:.6f}" for k, c in enumerate(codes)) + "\n"


class IdealCodeTest(unittest.TestCase):
    def test_centre_of_each_code(self):
        for code in (0, 1, 127, 128, 200, 255):
            self.assertEqual(transfer.ideal_code(centre(code)), code)

    def test_clipped_at_both_ends(self):
        self.assertEqual(transfer.ideal_code(0.65), 255)
        self.assertEqual(transfer.ideal_code(0.7), 255)
        self.assertEqual(transfer.ideal_code(-0.65), 0)
        self.assertEqual(transfer.ideal_code(-0.7), 0)

    def test_edges_of_the_range(self):
        self.assertEqual(transfer.ideal_code(-0.6), 0)
        self.assertEqual(transfer.ideal_code(0.6 - LSB / 2), 255)
        self.assertEqual(transfer.ideal_code(LSB / 2), 128)
        self.assertEqual(transfer.ideal_code(-LSB / 2), 127)

    def test_over_range(self):
        self.assertTrue(transfer.is_over(0.65))
        self.assertTrue(transfer.is_over(-0.7))
        self.assertFalse(transfer.is_over(0.599))
        self.assertFalse(transfer.is_over(-0.56))

    def test_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            transfer.ideal_code(float("nan"))


class OverRangeTest(unittest.TestCase):
    volts = [0.65, centre(128), -0.7, centre(95)]

    def test_correct_converter(self):
        codes = [255, 128, 0, 95]
        self.assertEqual(transfer.worst_clip_error(self.volts, codes), 0)
        self.assertEqual(transfer.worst_follower_error(self.volts, codes), 0)
        self.assertEqual([e for _, _, e in transfer.level_errors(self.volts, codes)], [0, 0, 0, 0])

    def test_sign_of_error(self):
        errors = transfer.level_errors(self.volts, [253, 130, 0, 95])
        self.assertEqual(errors[0], (253, 255, -2))
        self.assertEqual(errors[1], (130, 128, 2))

    def test_worst_clip_in_both_orders(self):
        self.assertEqual(transfer.worst_clip_error(self.volts, [252, 128, 1, 95]), 3)
        self.assertEqual(transfer.worst_clip_error(self.volts, [254, 128, 3, 95]), 3)

    def test_worst_follower_in_both_orders(self):
        self.assertEqual(transfer.worst_follower_error(self.volts, [255, 124, 0, 96]), 4)
        self.assertEqual(transfer.worst_follower_error(self.volts, [255, 129, 0, 91]), 4)

    def test_follower_of_in_range_level_not_counted(self):
        volts = [0.65, centre(128), centre(30)]
        self.assertEqual(transfer.worst_follower_error(volts, [255, 128, 40]), 0)

    def test_no_follower_fails(self):
        with self.assertRaises(MeasureError):
            transfer.worst_follower_error([centre(10), centre(20)], [10, 20])

    def test_no_over_range_level_fails(self):
        with self.assertRaises(MeasureError):
            transfer.worst_clip_error([centre(10), centre(20)], [10, 20])

    def test_count_mismatch_fails(self):
        with self.assertRaises(MeasureError):
            transfer.level_errors(self.volts, [255, 128, 0])


class LineFitTest(unittest.TestCase):
    volts = transfer.sweep_volts()

    def ideal(self):
        return [transfer.ideal_code(level) for level in self.volts]

    def test_ideal_codes_give_zero(self):
        offset, gain = transfer.line_fit(self.ideal())
        self.assertAlmostEqual(offset, 0, places=9)
        self.assertAlmostEqual(gain, 0, places=9)

    def test_offset_and_its_sign(self):
        offset, gain = transfer.line_fit([code + 2 for code in self.ideal()])
        self.assertAlmostEqual(offset, 2, places=9)
        self.assertAlmostEqual(gain, 0, places=9)
        offset, _ = transfer.line_fit([code - 3 for code in self.ideal()])
        self.assertAlmostEqual(offset, -3, places=9)

    def test_double_slope(self):
        codes = [127.5 + 2 * (level / LSB) for level in self.volts]
        offset, gain = transfer.line_fit(codes)
        self.assertAlmostEqual(gain, 100, places=9)
        self.assertAlmostEqual(offset, 0, places=9)

    def test_small_gain_error(self):
        codes = [127.5 + 0.98 * (level / LSB) for level in self.volts]
        self.assertAlmostEqual(transfer.line_fit(codes)[1], -2, places=9)

    def test_clipped_end_levels_left_out(self):
        codes = self.ideal()
        codes[0] = 5
        codes[-1] = 250
        offset, gain = transfer.line_fit(codes)
        self.assertAlmostEqual(offset, 0, places=9)
        self.assertAlmostEqual(gain, 0, places=9)

    def test_not_finite_fails(self):
        codes = self.ideal()
        codes[4] = float("nan")
        with self.assertRaises(MeasureError):
            transfer.line_fit(codes)

    def test_count_mismatch_fails(self):
        with self.assertRaises(MeasureError):
            transfer.line_fit(self.ideal()[:31])


def staircase(volts, gain=1.0, offset=0.0, moved=None):
    """Codes of a converter with the given gain and offset (LSB at 0 V), clipped."""
    moved = moved or {}
    codes = []
    for level in volts:
        code = math.floor(128 + gain * level / LSB + offset)
        for transition, shift in moved.items():
            ideal = (transition - 128 - offset) / gain
            if code == transition - 1 and level / LSB >= ideal + shift:
                code = transition
            elif code == transition and level / LSB < ideal + shift:
                code = transition - 1
        codes.append(min(max(code, 0), 255))
    return codes


class RampTransitionTest(unittest.TestCase):
    step = LSB / 32
    volts = transfer.ramp(LSB / 32, 8 * LSB)

    def fit(self, codes):
        return transfer.transition_fit(transfer.ramp_transitions(self.volts, codes))

    def test_ramp(self):
        self.assertEqual(len(self.volts), 272 * 32)
        self.assertAlmostEqual(self.volts[0], -0.6 - 8 * LSB + self.step / 2, places=12)
        self.assertAlmostEqual(self.volts[1] - self.volts[0], self.step, places=12)
        self.assertGreater(self.volts[-1], 0.6 + 7.9 * LSB)

    def test_ideal_staircase(self):
        transitions = transfer.ramp_transitions(self.volts, staircase(self.volts))
        self.assertEqual(len(transitions), 255)
        self.assertAlmostEqual(transitions[0] / LSB, -127, places=6)
        self.assertAlmostEqual(transitions[127] / LSB, 0, places=6)
        self.assertAlmostEqual(transitions[-1] / LSB, 127, places=6)
        offset, gain, inl, dnl = transfer.transition_fit(transitions)
        self.assertAlmostEqual(offset, 0, places=6)
        self.assertAlmostEqual(gain, 0, places=6)
        self.assertLess(max(abs(value) for value in inl), 1e-6)
        self.assertLess(max(abs(value) for value in dnl), 1e-6)
        self.assertEqual(len(dnl), 254)

    def test_planted_gain_and_offset(self):
        offset, gain, inl, dnl = self.fit(staircase(self.volts, gain=1.005, offset=1.25))
        bounds = transfer.fit_resolution(self.step)
        self.assertAlmostEqual(offset, 1.25, delta=bounds["offset"])
        self.assertAlmostEqual(gain, 0.5, delta=bounds["gain"])
        self.assertLess(max(abs(value) for value in inl), bounds["inl"])
        self.assertLess(max(abs(value) for value in dnl), bounds["dnl"])

    def test_signs_of_gain_and_offset(self):
        offset, gain, _, _ = self.fit(staircase(self.volts, gain=0.99, offset=-2.5))
        self.assertAlmostEqual(offset, -2.5, delta=0.02)
        self.assertAlmostEqual(gain, -1.0, delta=0.02)

    def test_late_and_early_transitions(self):
        codes = staircase(self.volts, moved={200: 0.5, 60: -0.25})
        offset, gain, inl, dnl = self.fit(codes)
        self.assertAlmostEqual(offset, 0, delta=0.01)
        self.assertAlmostEqual(inl[199], 0.5, delta=0.03)
        self.assertAlmostEqual(inl[59], -0.25, delta=0.03)
        self.assertAlmostEqual(dnl[198], 0.5, delta=0.04)
        self.assertAlmostEqual(dnl[199], -0.5, delta=0.04)
        self.assertAlmostEqual(dnl[58], -0.25, delta=0.04)
        self.assertAlmostEqual(dnl[59], 0.25, delta=0.04)

    def test_resolution(self):
        bounds = transfer.fit_resolution(self.step)
        self.assertAlmostEqual(bounds["transition"], 1 / 64)
        self.assertAlmostEqual(bounds["gain"], 100 / 64 * 16256 / 1381760)
        self.assertAlmostEqual(bounds["dnl"], 2 / 64 + 16256 / 1381760 / 64)
        self.assertAlmostEqual(transfer.fit_resolution(2 * self.step)["gain"], 2 * bounds["gain"])
        with self.assertRaises(MeasureError):
            transfer.fit_resolution(0.0)

    def test_missing_code_fails(self):
        codes = [76 if code == 77 else code for code in staircase(self.volts)]
        with self.assertRaises(MeasureError) as caught:
            transfer.ramp_transitions(self.volts, codes)
        self.assertIn("77", str(caught.exception))

    def test_ramp_short_of_the_ends_fails(self):
        volts = transfer.ramp(self.step, -2 * LSB)
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(volts, staircase(volts))

    def test_falling_or_uneven_ramp_fails(self):
        codes = staircase(self.volts)
        volts = list(self.volts)
        volts[100], volts[101] = volts[101], volts[100]
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(volts, codes)
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(self.volts[::-1], codes[::-1])
        volts = list(self.volts)
        volts[500] += self.step / 3
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(volts, codes)

    def test_garbled_input_fails(self):
        codes = staircase(self.volts)
        for bad in (256, -1, 12.5, "12", None):
            garbled = list(codes)
            garbled[40] = bad
            with self.assertRaises(MeasureError):
                transfer.ramp_transitions(self.volts, garbled)
        volts = list(self.volts)
        volts[10] = float("nan")
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(volts, codes)
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions(self.volts, codes[:-1])
        with self.assertRaises(MeasureError):
            transfer.ramp_transitions([], [])

    def test_garbled_transitions_fail(self):
        transitions = transfer.ramp_transitions(self.volts, staircase(self.volts))
        with self.assertRaises(MeasureError):
            transfer.transition_fit(transitions[:-1])
        with self.assertRaises(MeasureError):
            transfer.transition_fit(transitions[:100] + [float("inf")] + transitions[101:])
        with self.assertRaises(MeasureError):
            transfer.transition_fit(transitions[::-1])


class OverRangeBenchTest(unittest.TestCase):
    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            if text is not None:
                with open(path, "w") as handle:
                    handle.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "overrange_post.py"),
                                   path], capture_output=True, text=True)

    def ideal_codes(self):
        return [transfer.ideal_code(level) for level in overrange_levels.level_volts()]

    def test_levels(self):
        volts = overrange_levels.level_volts()
        self.assertEqual(len(volts), 32)
        self.assertEqual(sorted({level for level in volts if transfer.is_over(level)}),
                         [-0.7, -0.65, 0.65, 0.7])
        for k in range(0, 32, 2):
            self.assertTrue(transfer.is_over(volts[k]))
            self.assertFalse(transfer.is_over(volts[k + 1]))
        self.assertIn(128, [transfer.ideal_code(level) for level in volts])

    def test_post_of_a_correct_run(self):
        result = self.run_post(code_log(self.ideal_codes()))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("clip_error_lsb = 0\n", result.stdout)
        self.assertIn("follower_error_lsb = 0\n", result.stdout)

    def test_post_of_a_stuck_follower(self):
        codes = self.ideal_codes()
        codes[1] += 2
        codes[4] -= 1
        result = self.run_post(code_log(codes))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("clip_error_lsb = 1\n", result.stdout)
        self.assertIn("follower_error_lsb = 2\n", result.stdout)

    def test_post_of_a_short_log_fails(self):
        result = self.run_post(code_log(self.ideal_codes()[:20]))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("follower_error_lsb", result.stdout)

    def test_post_of_a_missing_log_fails(self):
        result = self.run_post(None)
        self.assertNotEqual(result.returncode, 0)

    def test_committed_levels_are_current(self):
        for script, case in (("overrange_levels.py", "overrange_levels.inc"), ("levels.py", "levels.inc")):
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)],
                                    capture_output=True, text=True, check=True)
            with open(os.path.join(ROOT, "tests", "cases", case)) as handle:
                text = handle.read()
            self.assertEqual(text, result.stdout, f"rerun scripts/{script} tests/cases/{case}")
            self.assertIn(f"written by scripts/{script}", text.splitlines()[0])

    def test_fixture_follows_the_converter(self):
        def fixture(path, start):
            with open(os.path.join(ROOT, "benches", path)) as handle:
                lines = handle.read().splitlines()
            lines = lines[lines.index(start):]
            return [line for line in lines[:next(k for k, line in enumerate(lines)
                                                 if line.startswith("bcode")) + 1]
                    if "levels.inc" not in line and not line.startswith("*")]

        self.assertEqual(fixture("overrange.sp", "* supplies ramp in 0.5 us so the bias starts as on a board"),
                         fixture("converter.inc", "* supplies ramp in 0.5 us so the bias starts as on a board"))


if __name__ == "__main__":
    unittest.main()
