"""The model's carry term against a hand-computed shift."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))

import model_runs  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402


class CarryTest(unittest.TestCase):
    def codes(self, carry):
        with tempfile.TemporaryDirectory() as folder:
            params = os.path.join(folder, "carry.params")
            model_runs.write_parameters(params, {"carry_1": carry})
            samples = [(0.55, 0.0), (0.2, 0.0), (-0.55, 0.0), (0.2, 0.0)]
            return model_runs.run_model(folder, "carry", params, samples)

    def test_shift_follows_the_previous_residue(self):
        # amplifier 1 held stage 2's residue, +0.4 V after 0.55 V and -0.4 V after -0.55 V, so
        # stage 1's residue of 0.2 V moves by carry * 0.8 V, half of it input-referred
        shift = 0.05 * 0.8 / 2 / LSB
        for carry, sign in ((0.05, 1), (-0.05, -1)):
            codes = self.codes(carry)
            self.assertAlmostEqual(codes[1] - codes[3], sign * shift, delta=1.0)
        plain = self.codes(0.0)
        self.assertEqual(plain[1], plain[3])

    def test_unknown_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            params = os.path.join(folder, "bad.params")
            with open(params, "w") as handle:
                handle.write("carry_7 0.1\n")
            with self.assertRaises(MeasureError):
                model_runs.run_model(folder, "bad", params, [(0.0, 0.0)])


if __name__ == "__main__":
    unittest.main()
