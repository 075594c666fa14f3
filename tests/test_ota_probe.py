"""The probed amplifier copy of the stability bench follows netlist/ota.spice."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from ota_probe import probe_copy  # noqa: E402


class OtaProbeTest(unittest.TestCase):
    def test_committed_copy_is_current(self):
        with open(os.path.join(ROOT, "netlist", "ota.spice")) as handle:
            want = probe_copy(handle.read())
        with open(os.path.join(ROOT, "benches", "ota_probe.inc")) as handle:
            self.assertEqual(handle.read(), want, "run make ota-probe after changing ota.spice")

    def test_gates_moved(self):
        text = ".subckt ota a b\nxlda1 d pld vdd vdd p\nxlda2 d pld vdd vdd p\nxldb1 d pld vdd vdd p\n" \
               "xldb2 d pld vdd vdd p\nxsinka o cmc 0 0 n\nxsinkb o cmc 0 0 n\nxother o cmc 0 0 n\n.ends ota\n"
        copy = probe_copy(text)
        self.assertIn(".subckt ota_probe a b pld pldg cmc cmcg", copy)
        self.assertIn("xsinka o cmcg 0 0 n", copy)
        self.assertIn("xother o cmc 0 0 n", copy)
        self.assertIn(".ends ota_probe", copy)

    def test_missing_device_fails(self):
        with self.assertRaises(ValueError):
            probe_copy(".subckt ota a b\nxlda1 d pld vdd vdd p\n.ends ota\n")

    def test_wrong_gate_fails(self):
        text = ".subckt ota a b\nxlda1 d x vdd vdd p\n.ends ota\n"
        with self.assertRaises(ValueError):
            probe_copy(text)


if __name__ == "__main__":
    unittest.main()
