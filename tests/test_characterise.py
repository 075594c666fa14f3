"""Known-answer tests of the model's characterisation."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))

import characterise as ch  # noqa: E402
from measure import MeasureError  # noqa: E402


def residue(level, d, gain=0.99, ratio=1.0, reference=0.59, offset=0.002, compression=0.01):
    ideal = 2 * level - d * 0.6
    return gain * ((1 + ratio) * level - ratio * d * reference) + offset + compression * ideal ** 3


def decide(level):
    return 1 if level > 0.15 else 0 if level > -0.15 else -1


class FitTest(unittest.TestCase):
    levels = [-0.55, -0.4, -0.2, -0.05, 0.1, 0.25, 0.38, 0.52, -0.31, 0.02]

    def test_recovers_a_known_stage(self):
        points = [(v, decide(v), residue(v, decide(v)), k) for k, v in enumerate(self.levels)]
        fitted = ch.fit_stage(points, 1.0)
        self.assertAlmostEqual(fitted["gain"], 0.99, places=6)
        self.assertAlmostEqual(fitted["reference"], 0.59, places=6)
        self.assertAlmostEqual(fitted["offset"], 0.002, places=6)
        self.assertAlmostEqual(fitted["compression"], 0.01, places=6)

    def test_ratio_moves_gain_and_reference(self):
        points = [(v, decide(v), residue(v, decide(v), ratio=1.02), k) for k, v in enumerate(self.levels)]
        fitted = ch.fit_stage(points, 1.02)
        self.assertAlmostEqual(fitted["gain"], 0.99, places=6)
        self.assertAlmostEqual(fitted["reference"], 0.59, places=6)

    def test_recovers_tracking_delay(self):
        import math
        points, slopes = [], []
        for k in range(16):
            phase = 2 * math.pi * 7 / 16 * k + 0.3
            level, slope = 0.59 * math.sin(phase), 0.59 * 1e7 * math.cos(phase)
            delay = 0.7e-9 + 0.1e-9 * level - 0.2e-9 * level * level
            sampled = level - delay * slope
            points.append((level, decide(sampled), residue(sampled, decide(sampled)), k))
            slopes.append(slope)
        fitted = ch.fit_stage(points, 1.0, slopes)
        self.assertAlmostEqual(fitted["delay0"] * 1e9, 0.7, delta=0.02)
        self.assertAlmostEqual(fitted["delay1"] * 1e9, 0.1, delta=0.02)
        # the fit takes the compression term at the unshifted level, so a few percent remain
        self.assertAlmostEqual(fitted["delay2"] * 1e9, -0.2, delta=0.02)

    def test_without_compression(self):
        points = [(v, decide(v), residue(v, decide(v), compression=0.0), k) for k, v in enumerate(self.levels)]
        fitted = ch.fit_stage(points, 1.0, compression=False)
        self.assertAlmostEqual(fitted["gain"], 0.99, places=6)
        self.assertAlmostEqual(fitted["reference"], 0.59, places=6)
        self.assertEqual(fitted["compression"], 0.0)
        with self.assertRaises(MeasureError):
            ch.fit_stage(points[:2], 1.0, compression=False)

    def test_recovers_a_carry_of_either_sign(self):
        import math
        for carry in (0.004, -0.0015):
            points, carries = [], []
            for k in range(16):
                level = 0.55 * math.sin(2 * math.pi * 7 / 16 * k + 0.3)
                previous = 0.5 * math.cos(2 * math.pi * 5 / 16 * k)
                points.append((level, decide(level), residue(level, decide(level)) + carry * previous, k))
                carries.append(previous)
            fitted = ch.fit_stage(points, 1.0, carries=carries)
            self.assertAlmostEqual(fitted["carry"], carry, places=6)
            self.assertAlmostEqual(fitted["gain"], 0.99, places=6)
        self.assertEqual(ch.fit_stage(points, 1.0)["carry"], 0.0)

    def test_a_carry_equal_to_the_input_cannot_be_fitted(self):
        # an even stage's amplifier last held that stage's own input, as the model bench knows
        points = [(v, decide(v), residue(v, decide(v)), k) for k, v in enumerate(self.levels)]
        with self.assertRaises(MeasureError):
            ch.fit_stage(points, 1.0, carries=[v for v, *_ in points])

    def test_clipped_points_are_left_out(self):
        points = [(v, decide(v), residue(v, decide(v)), k) for k, v in enumerate(self.levels)]
        points.append((0.9, 1, 1.7, 99))
        fitted = ch.fit_stage(points, 1.0)
        self.assertAlmostEqual(fitted["gain"], 0.99, places=6)

    def test_too_few_points_fail(self):
        points = [(v, decide(v), residue(v, decide(v)), k) for k, v in enumerate(self.levels[:3])]
        with self.assertRaises(MeasureError):
            ch.fit_stage(points, 1.0)


def edge_text(edges):
    lines = []
    for k, edge in enumerate(edges):
        lines.append(f"edge {k} odd t={edge['odd_t']} r1={edge['odd_r1']} r2={edge['odd_r2']} "
                     f"r3={edge['odd_r3']} vref=0.6")
        lines.append(f"edge {k} even t={edge['even_t']} r1={edge['even_r1']} r2={edge['even_r2']} "
                     f"r3={edge['even_r3']}")
        for b in range(15):
            lines.append(f"edge {k} bit b{b} {1.8 if edge['bits'][b] else 0.0}")
    return "\n".join(lines) + "\n"


def blank_edge(k):
    edge = {f"{side}_{key}": 0.0 for side in ("odd", "even") for key in ("r1", "r2", "r3")}
    edge["odd_t"], edge["even_t"] = k * 250e-9, k * 250e-9 + 125e-9
    edge["bits"] = [False] * 15
    return edge


class EdgeTest(unittest.TestCase):
    def test_pairing_of_odd_and_even_stages(self):
        edges = [blank_edge(k) for k in range(4)]
        # stage 1 samples at edge 1 and shows its residue at that edge's even time
        edges[1]["even_r1"] = 0.11
        edges[1]["bits"][0] = edges[1]["bits"][1] = True
        # stage 2 takes it at edge 1, decides by edge 2, and shows its residue at edge 2's odd time
        edges[2]["odd_r1"] = 0.22
        edges[2]["bits"][3] = True
        # stage 3 takes stage 2's residue at edge 2
        edges[2]["even_r2"] = 0.33
        parsed = ch.parse_edges(edge_text(edges), 1.8)
        points = ch.stage_points(parsed, [None, 0.3, None, None])
        self.assertEqual(points[1], [(0.3, 1, 0.11, 1)])
        self.assertEqual(points[2], [(0.11, 0, 0.22, 1)])
        self.assertEqual(points[3], [(0.22, -1, 0.33, 2)])
        self.assertEqual(points[5], [])

    def test_carried_is_the_other_stage_on_the_amplifier(self):
        edges = [blank_edge(k) for k in range(2)]
        edges[1]["odd_r1"], edges[1]["even_r1"] = 0.21, -0.12
        edges[1]["odd_r2"], edges[1]["even_r2"] = 0.31, -0.32
        parsed = ch.parse_edges(edge_text(edges), 1.8)
        # stage 1 amplifies after the odd edge, where amplifier 1 held stage 2's residue
        self.assertEqual(ch.carried(parsed, 1, 1), 0.21)
        self.assertEqual(ch.carried(parsed, 2, 1), -0.12)
        self.assertEqual(ch.carried(parsed, 3, 1), 0.31)
        self.assertEqual(ch.carried(parsed, 4, 1), -0.32)

    def test_garbled_or_missing_lines_fail(self):
        edges = [blank_edge(k) for k in range(2)]
        text = edge_text(edges)
        with self.assertRaises(MeasureError):
            ch.parse_edges(text.replace("r2=0.0", "r2=abc", 1), 1.8)
        with self.assertRaises(MeasureError):
            ch.parse_edges("\n".join(line for line in text.splitlines() if "bit b7" not in line), 1.8)
        with self.assertRaises(MeasureError):
            ch.parse_edges("", 1.8)

    def test_bit_threshold_is_half_the_supply(self):
        edges = [blank_edge(0)]
        text = edge_text(edges).replace("bit b4 0.0", "bit b4 0.95")
        self.assertTrue(ch.parse_edges(text, 1.8)[0]["b4"])
        self.assertFalse(ch.parse_edges(text, 1.98)[0]["b4"])


class KitParameterTest(unittest.TestCase):
    def test_corner_value_adds_the_shift(self):
        self.assertAlmostEqual(ch.corner_value("2e-15+corner_factor*2.3e-16"), 2.23e-15, delta=1e-20)
        self.assertAlmostEqual(ch.corner_value("1.5e-07+corner_factor*-9.5e-08"), 0.55e-07, delta=1e-15)

    def test_other_forms_fail(self):
        for text in ("2e-15*corner_factor+1e-16", "2e-15+other*1e-16", "", "2e-15+corner_factor*x"):
            with self.assertRaises(MeasureError):
                ch.corner_value(text)


class TripTest(unittest.TestCase):
    def test_level_at_the_strobe_before_the_flip(self):
        # ramp from 500 ns, strobes at 625, 875, 1125 ns; the bit rises 1 ns after the third
        self.assertAlmostEqual(ch.trip_level(1126e-9, 0.13, 1e3, 500e-9, 250e-9), 0.13 + 625e-9 * 1e3)

    def test_falling_ramp(self):
        self.assertAlmostEqual(ch.trip_level(876e-9, 0.17, -1e3, 500e-9, 250e-9), 0.17 - 375e-9 * 1e3)

    def test_flip_before_the_ramp_fails(self):
        with self.assertRaises(MeasureError):
            ch.trip_level(626e-9, 0.13, 1e3, 500e-9, 250e-9)


class RatioTest(unittest.TestCase):
    def corner(self, folder, cells):
        parameters = os.path.join(folder, "parameters_cap_x.spice")
        with open(parameters, "w") as handle:
            handle.write(".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16}\n"
                         ".param sw_cap_mim_dw = {1e-07+corner_factor*0}\n")
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(f".include {parameters}\n")
        netlist = os.path.join(folder, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(cells)

        class Corner:
            pass
        corner = Corner()
        corner.header, corner.netlist = header, netlist
        return corner

    def cells(self, cs_units, cf_units, wire):
        lines = [".subckt core a b"]
        n = 0
        for stage in (1, 2):
            for side in "pn":
                top = f"xstages_xstage{stage}_top{side}"
                for plate, units in ((f"xstages_xstage{stage}_cs{side}", cs_units),
                                     (f"xstages_xstage{stage}_cf{side}", cf_units)):
                    for _ in range(units):
                        n += 1
                        lines.append(f"X{n} {top} {plate} sky130_fd_pr__cap_mim_m3_1 l=6.77 w=6.77")
                lines.append(f"Cw{n} xstages_xstage{stage}_cf{side} {top} {wire}")
        lines.append(".ends core")
        return "\n".join(lines) + "\n"

    def test_ratio_of_units_and_wiring(self):
        with tempfile.TemporaryDirectory() as folder:
            unit = 2.1e-15 * 6.87 * 6.87
            ratios = ch.core_ratios(self.corner(folder, self.cells(2, 1, 0.0)))
            self.assertAlmostEqual(ratios[1], 2.0, places=9)
            ratios = ch.core_ratios(self.corner(folder, self.cells(1, 2, 10e-15)))
            self.assertAlmostEqual(ratios[2], unit / (2 * unit + 10e-15), places=9)

    def test_missing_capacitors_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                ch.core_ratios(self.corner(folder, ".subckt core a b\n.ends core\n"))


if __name__ == "__main__":
    unittest.main()
