"""Known-answer tests of the bench measurements."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402


def code_log(codes):
    return "\n".join(f"sample {k} code {c:.6f}" for k, c in enumerate(codes)) + "\n"


class CodeErrorTest(unittest.TestCase):
    def test_ideal_codes_give_zero(self):
        codes = measure.parse_codes(code_log(measure.level_codes()))
        self.assertEqual(measure.worst_code_error(codes), 0)

    def test_levels_are_the_centre_codes(self):
        codes = measure.level_codes()
        self.assertEqual(codes[:4], [0, 8, 16, 25])
        self.assertEqual(codes[-1], 255)

    def test_one_code_off_by_two(self):
        codes = list(measure.level_codes())
        codes[5] += 2
        self.assertEqual(measure.worst_code_error(codes), 2)
        self.assertEqual(measure.code_errors(codes)[5], 2)

    def test_worst_picked_in_both_orders(self):
        for first, second in ((-3, 1), (1, -3)):
            codes = list(measure.level_codes())
            codes[3] += first
            codes[20] += second
            self.assertEqual(measure.worst_code_error(codes), 3)

    def test_sign_of_error(self):
        codes = list(measure.level_codes())
        codes[10] -= 1
        self.assertEqual(measure.code_errors(codes)[10], -1)

    def test_missing_sample_fails(self):
        text = code_log(measure.level_codes()[:31])
        with self.assertRaises(measure.MeasureError):
            measure.parse_codes(text)

    def test_garbled_line_fails(self):
        text = code_log(measure.level_codes()).replace("sample 7 code", "sample 7 kode")
        with self.assertRaises(measure.MeasureError):
            measure.parse_codes(text)

    def test_garbled_code_fails(self):
        text = code_log(measure.level_codes()).replace("sample 9 code 74.000000", "sample 9 code 7x4")
        with self.assertRaises(measure.MeasureError):
            measure.parse_codes(text)

    def test_half_level_fails(self):
        codes = [float(c) for c in measure.level_codes()]
        codes[2] += 0.5
        with self.assertRaises(measure.MeasureError):
            measure.parse_codes(code_log(codes))

    def test_post_script_prints_figure_and_fails_on_empty(self):
        script = os.path.join(HERE, "..", "benches", "convert_post.py")
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "run.log")
            codes = list(measure.level_codes())
            codes[0] += 1
            with open(log, "w") as handle:
                handle.write(code_log(codes) + "valid peak 0\n")
            result = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0)
            self.assertIn("code_error_lsb = 1", result.stdout)
            # valid high within the sweep, or no valid line, fails
            for tail in ("valid peak 1\n", ""):
                with open(log, "w") as handle:
                    handle.write(code_log(codes) + tail)
                result = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("code_error_lsb", result.stdout)
            open(log, "w").close()
            result = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("code_error_lsb", result.stdout)


def residue_line(index, vin, vres, decision, vref=0.6, vdd=1.8):
    high = vdd if decision == 1 else 0.0
    low = vdd if decision == -1 else 0.0
    return f"residue {index} vin={vin} vres={vres} hi={high} lo={low} vref={vref} vdd={vdd}"


class ResidueErrorTest(unittest.TestCase):
    def test_each_decision_exact(self):
        # 0.147 V with D = 0, 0.153 V with D = +1, -0.153 V with D = -1
        for vin, decision in ((0.147, 0), (0.153, 1), (-0.153, -1), (-0.147, 0)):
            vres = 2 * vin - decision * 0.6
            records = measure.parse_residues(residue_line(0, vin, vres, decision))
            self.assertAlmostEqual(measure.worst_residue_error(records), 0.0, places=9)

    def test_error_is_input_referred(self):
        # 4.6875 mV off at the output is half an LSB at the input
        vres = 2 * 0.147 + measure.LSB
        records = measure.parse_residues(residue_line(0, 0.147, vres, 0))
        self.assertAlmostEqual(measure.worst_residue_error(records), 0.5, places=6)
        self.assertAlmostEqual(measure.residue_error_lsb(records[0]), 0.5, places=6)

    def test_ideal_uses_latched_decision(self):
        # the same residue is right for D = +1 and 64 LSB wrong for D = 0
        vres = 2 * 0.153 - 0.6
        right = measure.parse_residues(residue_line(0, 0.153, vres, 1))
        wrong = measure.parse_residues(residue_line(0, 0.153, vres, 0))
        self.assertAlmostEqual(measure.worst_residue_error(right), 0.0, places=9)
        self.assertAlmostEqual(measure.worst_residue_error(wrong), 64.0, places=6)

    def test_sign_of_error(self):
        vres = 2 * -0.153 + 0.6 - measure.LSB
        record = measure.parse_residues(residue_line(0, -0.153, vres, -1))[0]
        self.assertAlmostEqual(measure.residue_error_lsb(record), -0.5, places=6)

    def test_worst_picked_in_both_orders(self):
        small = residue_line(0, 0.147, 2 * 0.147 + 0.2 * measure.LSB, 0)
        large = residue_line(1, 0.153, 2 * 0.153 - 0.6 - 0.9 * measure.LSB, 1)
        for text in (small + "\n" + large, large + "\n" + small):
            records = measure.parse_residues(text)
            self.assertAlmostEqual(measure.worst_residue_error(records), 0.45, places=6)

    def test_both_controls_high_fails(self):
        line = "residue 0 vin=0.15 vres=0.0 hi=1.8 lo=1.8 vref=0.6 vdd=1.8"
        with self.assertRaises(measure.MeasureError):
            measure.worst_residue_error(measure.parse_residues(line))

    def test_missing_field_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.parse_residues("residue 0 vin=0.15 vres=0.0 hi=1.8 vref=0.6 vdd=1.8")

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.parse_residues("residue 0 vin=0.15 vres=nope hi=0 lo=0 vref=0.6 vdd=1.8")

    def test_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.parse_residues("residue 0 vin=0.15 vres=nan hi=0 lo=0 vref=0.6 vdd=1.8")

    def test_no_lines_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.parse_residues("nothing here\n")


if __name__ == "__main__":
    unittest.main(verbosity=2)


class ValidRiseTest(unittest.TestCase):
    script = os.path.join(HERE, "..", "benches", "valid_post.py")

    def run_post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "run.log")
            with open(log, "w") as handle:
                handle.write(text)
            return subprocess.run([sys.executable, self.script, log], capture_output=True, text=True)

    def log(self, rise, codes=None, valid=1.0):
        codes = codes or measure.level_codes()[:8]
        lines = [f"valid rises at clock {rise}"]
        lines += [f"sample {k} code {c} valid {valid}" for k, c in enumerate(codes)]
        return "\n".join(lines) + "\n"

    def test_rise_on_its_clock(self):
        result = self.run_post(self.log(129.5))
        self.assertIn("valid_errors = 0", result.stdout)
        self.assertIn("code_error_lsb = 0", result.stdout)

    def test_rise_a_clock_late_or_early(self):
        for rise in (130.5, 128.5):
            self.assertIn("valid_errors = 1", self.run_post(self.log(rise)).stdout)

    def test_valid_low_on_a_level(self):
        self.assertIn("valid_errors = 8", self.run_post(self.log(129.5, valid=0.0)).stdout)

    def test_missing_or_garbled_fails(self):
        self.assertNotEqual(self.run_post("").returncode, 0)
        self.assertNotEqual(self.run_post(self.log(129.5).replace("code 8", "code x")).returncode, 0)
