"""Known-answer tests of the tone fit and of the tone bench's parsing."""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))

import tone  # noqa: E402
import tone_bench  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402
from transfer import ideal_code  # noqa: E402

POINTS = 64
BIN = 31


def wave(amplitude, harmonic, n, phase=0.0, points=POINTS, cycles=BIN):
    return amplitude * math.sin(2 * math.pi * harmonic * cycles * n / points + phase)


class SineFitTest(unittest.TestCase):
    def test_ideal_eight_bits(self):
        print("tone fit: ideal quantiser against its direct error")
        points, cycles, amplitude, phase = 1024, 511, 0.599, 0.3
        volts = [wave(amplitude, 1, n, phase, points, cycles) for n in range(points)]
        codes = [ideal_code(v) for v in volts]
        errors = [code - (v / LSB + 127.5) for code, v in zip(codes, volts)]
        mean = sum(errors) / points
        direct = 10 * math.log10((amplitude / LSB) ** 2 / 2 / (sum((e - mean) ** 2 for e in errors) / points))
        fit = tone.fit_codes(codes, cycles)
        self.assertAlmostEqual(fit.sinad_db(), direct, delta=0.1)
        self.assertAlmostEqual(fit.sinad_db(), 49.9, delta=0.5)
        self.assertAlmostEqual(fit.enob(), (direct - 1.76) / 6.02, delta=0.02)
        self.assertAlmostEqual(fit.amplitude, amplitude / LSB, delta=0.1)
        self.assertAlmostEqual(fit.phase, phase, delta=0.01)
        self.assertAlmostEqual(fit.offset, 127.5, delta=0.05)

    def test_planted_third_harmonic(self):
        print("tone fit: planted third harmonic and a spur off the harmonics")
        values = [wave(100, 1, n) + wave(2, 3, n, 0.4) + math.sin(2 * math.pi * 11 * n / POINTS)
                  for n in range(POINTS)]
        fit = tone.ToneFit(values, BIN)
        harmonics = fit.harmonics()
        self.assertEqual(harmonics[3][0], 29)
        self.assertAlmostEqual(harmonics[3][1], 0.8, places=6)
        for harmonic in (2, 4, 5, 6, 7, 8, 9):
            self.assertAlmostEqual(harmonics[harmonic][1], 0.0, places=6)
        self.assertAlmostEqual(fit.sinad_db(), 10 * math.log10(5000 / 2.5), places=6)
        self.assertAlmostEqual(fit.residual_rms, math.sqrt(2.5), places=6)

    def test_fifth_is_not_third(self):
        print("tone fit: third and fifth harmonics of unequal size, in both orders")
        for third, fifth in ((2.0, 1.0), (1.0, 2.0)):
            values = [wave(100, 1, n) + wave(third, 3, n) + wave(fifth, 5, n, 1.1) for n in range(POINTS)]
            harmonics = tone.ToneFit(values, BIN).harmonics()
            total = third ** 2 + fifth ** 2
            self.assertEqual(harmonics[5][0], 27)
            self.assertAlmostEqual(harmonics[3][1], third ** 2 / total, places=6)
            self.assertAlmostEqual(harmonics[5][1], fifth ** 2 / total, places=6)

    def test_folded_bins(self):
        self.assertEqual([tone.folded_bin(h, BIN, POINTS) for h in tone.HARMONICS], [2, 29, 4, 27, 6, 25, 8, 23])
        self.assertEqual(tone.folded_bin(3, 7, 16), 5)
        self.assertEqual(tone.folded_bin(8, 7, 16), 8)

    def test_nyquist_bin_counted_once(self):
        values = [wave(10, 1, n, 0, 16, 7) + (-1) ** n for n in range(16)]
        fit = tone.ToneFit(values, 7)
        self.assertEqual(fit.harmonics()[8], (8, fit.bin_share(8)))
        self.assertAlmostEqual(fit.bin_share(8), 1.0, places=6)

    def test_garbled_codes_fail(self):
        good = [ideal_code(wave(0.59, 1, n)) for n in range(POINTS)]
        for bad in ("12", None, math.nan, 256, -1, 3.5, True):
            codes = list(good)
            codes[5] = bad
            with self.assertRaises(MeasureError):
                tone.fit_codes(codes, BIN)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            tone.fit_codes([ideal_code(wave(0.59, 1, n, 0, 8, 3)) for n in range(8)], 3)

    def test_incoherent_tone_fails(self):
        with self.assertRaises(MeasureError):
            tone.coherent_cycles(1.9e6, 4e6, POINTS)
        with self.assertRaises(MeasureError):
            tone.ToneFit([wave(1, 1, n) for n in range(POINTS)], 31.5)
        # 30 periods in 64 points visit only 32 phases
        with self.assertRaises(MeasureError):
            tone.coherent_cycles(30 / 64 * 4e6, 4e6, POINTS)
        with self.assertRaises(MeasureError):
            tone.coherent_cycles(33 / 64 * 4e6, 4e6, POINTS)
        self.assertEqual(tone.coherent_cycles(31 / 64 * 4e6, 4e6, POINTS), 31)

    def test_no_residual_fails(self):
        fit = tone.ToneFit([wave(1, 1, n) for n in range(POINTS)], BIN)
        fit.residual = [0.0] * POINTS
        with self.assertRaises(MeasureError):
            fit.sinad_db()
        with self.assertRaises(MeasureError):
            fit.harmonics()


class ToneLineTest(unittest.TestCase):
    lines = ("tone 0 edge=3 t=1.0e-06 source=0.1 slope=1e6 pin=0.1 code=150\n"
             "tone 1 edge=4 t=1.25e-06 source=-0.2 slope=-2e6 pin=-0.2 code=85\n")

    def test_read(self):
        samples = tone.parse_tone_lines("other\n" + self.lines)
        self.assertEqual([sample["code"] for sample in samples], [150, 85])
        self.assertAlmostEqual(samples[1]["slope"], -2e6)
        self.assertAlmostEqual(samples[1]["t"], 1.25e-6)

    def test_bad_lines_fail(self):
        for text in ("", self.lines.replace("code=85", "code=8.5"), self.lines.replace("slope=1e6 ", ""),
                     self.lines.replace("source=0.1", "source=nan"), self.lines.replace("tone 1", "tone 2"),
                     self.lines + self.lines.splitlines()[0], self.lines.replace("t=1.0e-06", "t=")):
            with self.assertRaises(MeasureError):
                tone.parse_tone_lines(text)


# Ideal 1.5-bit stages with a 2-bit flash, latched on the edges where the pipeline latches them

def ideal_stages(level, first=None):
    stages = []
    for stage in range(6):
        d = 1 if level > 0.15 else -1 if level <= -0.15 else 0
        if stage == 0 and first is not None:
            d = first
        residue = 2 * level - d * 0.6
        stages.append((level, d, residue))
        level = residue
    return stages


def ideal_run(volts, planted=None, tclk=250e-9, wrong=None):
    """Edges and hold lines of an ideal converter, the first sample at edge WARM_EDGES.

    wrong = (n, d) forces stage 1's decision of sample n."""
    warm = tone_bench.WARM_EDGES
    count = warm + len(volts) + 3
    edges = []
    for k in range(count):
        edge = {"odd_t": (k + 1) * tclk + 4e-9, "even_t": (k + 1.5) * tclk + 4e-9, "odd_vref": 0.6}
        edge.update({f"{phase}_r{a}": 0.0 for phase in ("odd", "even") for a in (1, 2, 3)})
        edge.update({f"b{bit}": False for bit in range(15)})
        edges.append(edge)
    for n, level in enumerate(volts):
        stages = ideal_stages(level, wrong[1] if wrong and wrong[0] == n else None)
        if planted:
            stage, error = planted
            level_in, d, residue = stages[stage - 1]
            stages[stage - 1] = (level_in, d, residue + error)
            rest = ideal_stages(residue + error)
            stages[stage:] = rest[:6 - stage]
        o = warm + n
        for stage, (level_in, d, residue) in enumerate(stages, start=1):
            edge = edges[o + stage // 2]
            edge[f"b{2 * stage - 2}"] = d == 1
            edge[f"b{2 * stage - 1}"] = d >= 0
            amplifier = (stage + 1) // 2
            edge[f"{'even' if stage % 2 else 'odd'}_r{amplifier}"] = residue
        last = stages[5][2]
        for bit, threshold in zip((12, 13, 14), (-0.3, 0.0, 0.3)):
            edges[o + 3][f"b{bit}"] = last > threshold
    holds = [{"t": edge["odd_t"], "hold": edge["odd_t"] - 0.2e-9, "pin": 0.0, "cs": 0.0, "cf": 0.0}
             for edge in edges]
    for n, level in enumerate(volts):
        holds[warm + n].update(pin=level, cs=level, cf=level)
    return edges, holds


class ToneBenchTest(unittest.TestCase):
    points, cycles = 16, 7

    def volts(self, tclk=250e-9):
        frequency = self.cycles / self.points / tclk
        edges, _ = ideal_run([0.0] * self.points)
        return [tone_bench.tone_at(tone_bench.AMPLITUDE, frequency, edges[tone_bench.WARM_EDGES + n]["odd_t"])[0]
                for n in range(self.points)], frequency

    def test_codes_of_an_ideal_converter(self):
        print("tone bench: codes and errors of an ideal pipeline")
        volts, frequency = self.volts()
        edges, holds = ideal_run(volts)
        tone_bench.check_instants(edges, holds, 250e-9)
        samples = tone_bench.tone_samples(edges, holds, frequency, self.points, 250e-9)
        self.assertEqual([sample["code"] for sample in samples], [ideal_code(v) for v in volts])
        for sample in samples:
            for name in tone_bench.ERRORS:
                self.assertAlmostEqual(sample["errors"][name], 0.0, places=6)
            self.assertEqual(sample["stages"][1][1], ideal_stages(sample["source"])[0][1])

    def test_planted_stage_error_lands_on_its_stage(self):
        print("tone bench: a residue error planted in stage 2, then in stage 3")
        volts, frequency = self.volts()
        for stage, error, scale in ((2, 0.004, 4), (3, -0.006, 8)):
            edges, holds = ideal_run(volts, planted=(stage, error))
            samples = tone_bench.tone_samples(edges, holds, frequency, self.points, 250e-9)
            for sample in samples:
                for name in tone_bench.ERRORS:
                    want = error / scale / LSB if name == f"stage{stage}" else 0.0
                    self.assertAlmostEqual(sample["errors"][name], want, places=6)

    def test_decision_beyond_the_redundancy(self):
        print("tone bench: stage 1 taking D = +1 on an input near zero")
        volts, frequency = self.volts()
        near = min(range(self.points), key=lambda n: abs(volts[n]))
        edges, holds = ideal_run(volts, wrong=(near, 1))
        samples = tone_bench.tone_samples(edges, holds, frequency, self.points, 250e-9)
        self.assertEqual([n for n, sample in enumerate(samples) if sample["beyond"]], [near])
        self.assertEqual(samples[near]["beyond"], [1])
        self.assertGreater(samples[near]["code"] - ideal_code(volts[near]), 5)

    def test_sampling_error_sign(self):
        volts, frequency = self.volts()
        edges, holds = ideal_run(volts)
        for hold in holds:
            hold["cs"] += 2 * LSB
        samples = tone_bench.tone_samples(edges, holds, frequency, self.points, 250e-9)
        self.assertAlmostEqual(samples[0]["errors"]["sampling"], 1.0, places=6)
        self.assertAlmostEqual(samples[0]["errors"]["stage1"], -1.0, places=6)

    def test_hold_lines(self):
        text = ("hold 0 t=2.5e-07 hold=2.498e-07 pin=0.1 cs=0.09 cf=0.091\n"
                "hold 1 t=5.0e-07 hold=4.998e-07 pin=-0.2 cs=-0.19 cf=-0.191\n")
        holds = tone_bench.parse_holds("running\n" + text)
        self.assertEqual(len(holds), 2)
        self.assertAlmostEqual(holds[1]["cf"], -0.191)
        for bad in ("", text.replace("cs=0.09", "cs="), text.replace("pin=-0.2 ", ""),
                    text.replace("hold 1", "hold 2"), text + "hold 1 t=7.5e-07\n",
                    text.replace("hold 0", "hold zero")):
            with self.assertRaises(MeasureError):
                tone_bench.parse_holds(bad)

    def test_stale_instant_fails(self):
        volts, _ = self.volts()
        edges, holds = ideal_run(volts)
        first = tone_bench.WARM_EDGES
        holds[first + 2]["hold"] = holds[first + 1]["hold"]
        with self.assertRaises(MeasureError):
            tone_bench.check_instants(edges, holds, 250e-9)
        # a hold read during the supply ramp, before the first counted edge, is not judged
        edges, holds = ideal_run(volts)
        holds[0]["hold"] = holds[0]["t"] + 2.4e-7
        tone_bench.check_instants(edges, holds, 250e-9)
        with self.assertRaises(MeasureError):
            tone_bench.check_instants(edges, holds, 250e-9, first=0)
        edges, holds = ideal_run(volts)
        with self.assertRaises(MeasureError):
            tone_bench.check_instants(edges[:-1], holds, 250e-9)

    def test_plates_of_either_core(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            for text, want in ((".subckt core a b\nc1 xstages_xstage1_csp xstages_xstage1_topp 1f\n.ends\n",
                                "xadc.xcore.xstages_xstage1_csp"),
                               (".subckt mdac_a inp inn\n.ends\n.subckt core a b\n.ends\n",
                                "xadc.xcore.xstages.xstage1.csp")):
                with open(path, "w") as handle:
                    handle.write(text)
                self.assertEqual(tone_bench.stage1_plates(path)["csp"], want)
            with open(path, "w") as handle:
                handle.write(".subckt ota a b\n.ends\n")
            with self.assertRaises(MeasureError):
                tone_bench.stage1_plates(path)


if __name__ == "__main__":
    unittest.main()
