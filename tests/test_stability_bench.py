"""Tests of the stability bench's combination of its six stage runs, and of its deck edits"""

import math
import os
import sys
import tempfile
import types
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stability_bench as sb  # noqa: E402
from measure import MeasureError  # noqa: E402


def stage_figures(k, pm=80.0, pl=90.0, cmfb=95.0, tail=200.0, ugf=15.0, gap=1e-7):
    figures = {"tail_mv": tail, "pm_dm_deg": pm, "ugf_mhz": ugf, "pm_pl_deg": pl, "pm_cmfb_deg": cmfb}
    if k in sb.COPY_CHECKED:
        figures["copy_gap"] = gap
    return figures


class CombineTest(unittest.TestCase):
    def test_margins_by_stage(self):
        per_stage = {k: stage_figures(k, pm=60.0 + k) for k in sb.STAGES}
        found, _ = sb.combine(per_stage)
        for k in sb.STAGES:
            self.assertEqual(found[f"pm_stage{k}_deg"], 60.0 + k)

    def test_ugf_is_stage_one(self):
        found, _ = sb.combine({k: stage_figures(k, ugf=10.0 * k) for k in sb.STAGES})
        self.assertEqual(found["ugf_mhz"], 10.0)

    def test_smallest_tail_in_both_orders(self):
        for low, high in ((1, 6), (6, 1)):
            per_stage = {k: stage_figures(k) for k in sb.STAGES}
            per_stage[low]["tail_mv"] = 120.0
            per_stage[high]["tail_mv"] = 300.0
            found, _ = sb.combine(per_stage)
            self.assertEqual(found["tail_mv"], 120.0)

    def test_smallest_cm_margin_in_both_orders(self):
        # the loop of the pull-back and the CMFB loop, each the worst in turn, in either stage
        for stage_low, stage_high in ((2, 5), (5, 2)):
            for key in ("pl", "cmfb"):
                per_stage = {k: stage_figures(k) for k in sb.STAGES}
                per_stage[stage_low]["pm_" + key + "_deg"] = 61.0
                per_stage[stage_high]["pm_" + key + "_deg"] = 99.0
                found, _ = sb.combine(per_stage)
                self.assertEqual(found["pm_cm_deg"], 61.0)

    def test_largest_copy_gap_in_both_orders(self):
        for low, high in ((3, 6), (6, 3)):
            per_stage = {k: stage_figures(k) for k in sb.STAGES}
            per_stage[low]["copy_gap"] = 1e-8
            per_stage[high]["copy_gap"] = 5e-5
            _, worst = sb.combine(per_stage)
            self.assertEqual(worst, 5e-5)

    def test_copy_gap_over_tolerance_leaves_cm_margin_out(self):
        per_stage = {k: stage_figures(k) for k in sb.STAGES}
        per_stage[4]["copy_gap"] = 2 * sb.COPY_TOLERANCE
        found, worst = sb.combine(per_stage)
        self.assertNotIn("pm_cm_deg", found)
        self.assertEqual(worst, 2 * sb.COPY_TOLERANCE)
        self.assertIn("pm_stage4_deg", found)

    def test_missing_stage_fails(self):
        per_stage = {k: stage_figures(k) for k in sb.STAGES}
        del per_stage[3]
        with self.assertRaises(MeasureError):
            sb.combine(per_stage)

    def test_missing_copy_gap_fails(self):
        per_stage = {k: stage_figures(k) for k in sb.STAGES}
        del per_stage[5]["copy_gap"]
        with self.assertRaises(MeasureError):
            sb.combine(per_stage)

    def test_copy_gap_not_a_number_fails(self):
        per_stage = {k: stage_figures(k) for k in sb.STAGES}
        per_stage[6]["copy_gap"] = math.nan
        with self.assertRaises(MeasureError):
            sb.combine(per_stage)


SCHEMATIC_CORE = """.subckt core a b
xamp1 a b mid ota
xamp2 mid b a ota
.ends core
"""

EXTRACTED_CORE = """.subckt core a b
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X1 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
C0 a b 1f
.ends core
"""


class DeckEditTest(unittest.TestCase):
    def test_schematic_core_is_not_flat(self):
        self.assertFalse(sb.is_flat(SCHEMATIC_CORE))

    def test_extracted_core_is_flat(self):
        self.assertTrue(sb.is_flat(EXTRACTED_CORE))

    def test_cell_without_instances_is_not_flat(self):
        self.assertFalse(sb.is_flat(".subckt core a b\nC0 a b 1f\n.ends core\n"))

    def test_flat_probes(self):
        text = "let v1 = v(xcore.xamp1.tailp) - i(v.xcore.xamp1.xm.vd)\nlet w = v(xcorex.xamp1.n)"
        edited = sb.flat_probes(text, "xcore")
        self.assertIn("v(xcore.xamp1_tailp)", edited)
        self.assertIn("xcore.xamp1_xm_vd", edited)
        # another instance whose name starts the same is left alone
        self.assertIn("v(xcorex.xamp1.n)", edited)

    def test_project_file_drops_listed_cells(self):
        text = (".subckt ota a b\nM1 a b 0 0 n\n.ends ota\n"
                ".subckt keep a\nR1 a 0 1k\n.ends keep\n"
                "* tail line\n")
        with tempfile.NamedTemporaryFile("w", suffix=".spice", dir=ROOT, delete=False) as handle:
            handle.write(text)
            path = handle.name
        try:
            kept = sb.project_file(os.path.relpath(path, ROOT), {"ota": "..."})
        finally:
            os.unlink(path)
        self.assertNotIn(".subckt ota", kept)
        self.assertIn(".subckt keep a", kept)
        self.assertIn("* tail line", kept)

    def test_netlist_bodies(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write("* netlist\n" + SCHEMATIC_CORE + EXTRACTED_CORE.replace("core", "Drawn"))
            path = handle.name
        try:
            bodies = sb.netlist_bodies(path)
        finally:
            os.unlink(path)
        self.assertEqual(sorted(bodies), ["core", "drawn"])
        self.assertIn("xamp2 mid b a ota", bodies["core"])
        self.assertTrue(sb.is_flat(bodies["drawn"]))

    def stage_deck(self, core, k=4):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write("* netlist\n" + core)
            path = handle.name
        try:
            corner = types.SimpleNamespace(header="header.spice", netlist=path, slow=1)
            return sb.stage_deck(corner, k)
        finally:
            os.unlink(path)

    def test_stage_deck_takes_its_stage(self):
        deck = self.stage_deck(SCHEMATIC_CORE, k=4)
        # the stage file is inlined with the deck's other project includes
        self.assertIn("Stability bench, stage 4:", deck)
        self.assertNotIn("Stability bench, stage 1:", deck)
        self.assertNotIn(".include benches/", deck)
        self.assertIn(".param slow=1", deck)

    def test_stage_deck_probes_follow_the_core(self):
        schematic = self.stage_deck(SCHEMATIC_CORE, k=1)
        extracted = self.stage_deck(EXTRACTED_CORE, k=1)
        self.assertIn("xcore.", schematic)
        self.assertEqual(schematic.count("xcore."), extracted.count("xcore."))
        self.assertNotRegex(extracted, r"xcore\.\w+\.")

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            sb.netlist_bodies(os.path.join(ROOT, "no_such_netlist.spice"))


if __name__ == "__main__":
    unittest.main()
