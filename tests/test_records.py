"""Tests of the recorded-run tables, on made-up run folders"""

import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import records  # noqa: E402
import transfer  # noqa: E402

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
RESIDUE_ABOUT = "First-stage residue error at the end of the amplify phase"
NAMES = {RESIDUE_ABOUT: "residue_error", "Phase margin": "pm_stage1", "Power": "power_fast",
         "Model difference": "model_match"}


def table_line(about, worst, status, limit="at most 0.5", unit="LSB", where="ff_hot_1v7"):
    return f"| {about} | {limit} | {worst} | {unit} | {where} | {worst} | {worst} | {status} |\n"


def code_log(codes):
    return "\n".join(f"sample {k} code {c:.6f}" for k, c in enumerate(codes)) + "\n"


def bench_output(offset="+0.0500", gain="0.8710", inl="0.2100", dnl="0.1200", step="0.03125", diff="1"):
    lines = ["running convert at tt", f"model_diff_lsb = {diff}",
             "transfer of the model fitted to this run, whose codes match the transistors' within model_diff_lsb",
             f"ramp of {step} LSB a step: transitions within 0.016 LSB, gain error within 0.018%",
             f"gain_error_pct = {gain}", f"offset_lsb = {offset}", f"inl_fit_lsb = {inl}", f"dnl_fit_lsb = {dnl}"]
    return "\n".join(line for line in lines if "None" not in line) + "\n"


class TableTest(unittest.TestCase):
    def test_rows_read(self):
        rows = records.parse_table(HEADER + table_line(RESIDUE_ABOUT, "2.514", "missed on the schematic"))
        self.assertEqual(len(rows), 1)
        self.assertEqual(rows[0]["Worst"], "2.514")
        self.assertEqual(rows[0]["Status"], "missed on the schematic")
        self.assertEqual(rows[0]["Where"], "ff_hot_1v7")

    def test_empty_table_has_no_rows(self):
        self.assertEqual(records.parse_table(HEADER), [])

    def test_garbled_line_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse_table(HEADER + "| residue | 2.5 | LSB |\n")

    def test_other_header_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse_table(HEADER.replace("Worst", "Best"))

    def test_empty_file_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse_table("")

    def test_status_split(self):
        self.assertEqual(records.split_status("missed on the schematic"), ("missed", "schematic"))
        self.assertEqual(records.split_status("met"), ("met", ""))


class FigureTest(unittest.TestCase):
    log = "trip point 0.1499 V\noffset_mv = -1.09863e-01\ndelay_ns = 1.46720e+00\nnote = none\n"

    def test_printed_figures(self):
        figures = records.parse_figures(self.log)
        self.assertAlmostEqual(records.shown_figure(figures, "offset_mv"), -0.109863)
        self.assertAlmostEqual(records.shown_figure(figures, "delay_ns"), 1.4672)

    def test_garbled_figure_fails(self):
        with self.assertRaises(records.RecordError):
            records.shown_figure(records.parse_figures(self.log), "note")

    def test_missing_figure_fails(self):
        with self.assertRaises(records.RecordError):
            records.shown_figure(records.parse_figures("trip point 0.15 V\n"), "offset_mv")

    def test_row_line(self):
        console = "residue ff: error_lsb=2.5\nrow residue_error, missed on the schematic: 2.514 LSB\n"
        self.assertEqual(records.row_line(console, "residue_error"),
                         "row residue_error, missed on the schematic: 2.514 LSB")
        self.assertIsNone(records.row_line(console, "pm_stage1"))

    def test_fitted_transfer(self):
        fitted = records.fitted_transfer(bench_output(offset="-2.6000", gain="0.5500", dnl="0.1500"))
        self.assertEqual(fitted, {"model_diff_lsb": 1.0, "offset_lsb": -2.6, "gain_error_pct": 0.55,
                                  "inl_fit_lsb": 0.21, "dnl_fit_lsb": 0.15, "step": 0.03125})

    def test_fitted_transfer_with_a_bad_ramp_line_fails(self):
        twice = bench_output() + "ramp of 0.0625 LSB a step: transitions within 0.031 LSB\n"
        for text in (twice, bench_output(step="0"), bench_output(step="-0.03125"), bench_output(step=None)):
            with self.assertRaises(records.RecordError):
                records.fitted_transfer(text)


class JudgeTest(unittest.TestCase):
    def rows(self, *lines):
        return records.parse_table(HEADER + "".join(lines))

    def test_met_and_missed_in_both_orders(self):
        met = table_line("Phase margin", "67.8", "met on the schematic", "at least 60", "deg")
        missed = table_line(RESIDUE_ABOUT, "2.514", "missed on the schematic")
        for lines in ((met, missed), (missed, met)):
            figures, missed_rows, failed, excused = records.judge(self.rows(*lines), NAMES, set())
            self.assertEqual(missed_rows, ["residue_error"])
            self.assertEqual(failed, [])
            self.assertEqual(excused, [])
            self.assertIn("residue_error 2.514 LSB", figures)
            self.assertIn("pm_stage1 67.8 deg", figures)

    def test_pending_and_typical_rows_excused(self):
        rows = self.rows(table_line("Power", "1600", "missed on the schematic", "at most 1500", "uW"),
                         table_line("Model difference", "", "failed: no figure"))
        figures, missed, failed, excused = records.judge(rows, NAMES, {"model_match"}, {"power_fast"})
        self.assertEqual((missed, failed), ([], []))
        self.assertEqual(sorted(excused), ["model_match", "power_fast"])
        self.assertIn("power_fast 1600 uW (held at tt only)", figures)
        self.assertIn("model_match not measured (pending)", figures)

    def test_unknown_verdict_fails(self):
        rows = self.rows(table_line(RESIDUE_ABOUT, "", "void on the schematic"))
        _, missed, failed, _ = records.judge(rows, NAMES, set())
        self.assertEqual(missed, [])
        self.assertEqual(failed, ["residue_error void on the schematic"])

    def test_unknown_row_fails(self):
        with self.assertRaises(records.RecordError):
            records.judge(self.rows(table_line("Something else", "1", "met")), NAMES, set())


class FolderTest(unittest.TestCase):
    """Outcomes of made-up run folders under a temporary root."""

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = records.ROOT
        records.ROOT = self.temporary.name

    def tearDown(self):
        records.ROOT = self.root
        self.temporary.cleanup()

    def make(self, run, exit=0, table=None, console="", deck=None, extracted=("core",), user=60.0):
        folder = os.path.join(records.ROOT, run.folder)
        os.makedirs(os.path.join(folder, "netlists"))
        for cell in extracted:
            open(os.path.join(folder, "netlists", f"{cell}.spice"), "w").close()
        open(os.path.join(folder, "netlists", "ota.schematic.spice"), "w").close()
        if table is not None:
            os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
            with open(os.path.join(folder, "spec", "table.md"), "w") as handle:
                handle.write(table)
        if deck is not None:
            os.makedirs(os.path.dirname(run.deck_log()))
            with open(run.deck_log(), "w") as handle:
                handle.write(deck)
        with open(os.path.join(records.ROOT, run.folder + ".log"), "w") as handle:
            handle.write(console)
        record = {"command": "signoff sim", "date": "2026-01-02 03:04", "exit": exit, "user_s": user,
                  "system_s": 6.0, "wall_s": 70.0, "commit": "abc1234", "changes": []}
        with open(os.path.join(records.ROOT, run.folder + ".json"), "w") as handle:
            json.dump(record, handle)

    def residue(self):
        return records.Run("crossings", records.CROSSINGS_CONFIG, "residue", "ff_hot_1v7")

    def test_missed_row_quotes_its_line(self):
        run = self.residue()
        line = "row residue_error, missed on the schematic: 2.514 LSB (at most 0.5) at ff_hot_1v7"
        self.make(run, exit=1, table=HEADER + table_line(RESIDUE_ABOUT, "2.514", "missed on the schematic"),
                  console=line + "\nNot a sign-off.\n")
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "missed")
        self.assertEqual(outcome["lines"], [line])
        self.assertEqual(outcome["netlist"], "extracted core")
        self.assertEqual(records.cpu_minutes(outcome["record"]), 1.1)

    def test_met_row(self):
        run = self.residue()
        self.make(run, table=HEADER + table_line(RESIDUE_ABOUT, "0.2", "met on the schematic"),
                  extracted=())
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "met")
        self.assertEqual(outcome["netlist"], "schematic")
        self.assertEqual(outcome["figures"], ["residue_error 0.2 LSB"])

    def test_error_exit_with_rows_met_fails(self):
        run = self.residue()
        self.make(run, exit=1, table=HEADER + table_line(RESIDUE_ABOUT, "0.2", "met on the schematic"),
                  console="ngspice: timestep too small\n")
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("ngspice: timestep too small", outcome["lines"])

    def test_missing_table_fails(self):
        run = self.residue()
        self.make(run, exit=2, console="SIGNOFF ERROR: the deck never uses {slow}\n")
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("SIGNOFF ERROR: the deck never uses {slow}", outcome["lines"])

    def test_no_row_judged_fails(self):
        run = self.residue()
        self.make(run, table=HEADER)
        self.assertEqual(records.crossing_outcome(run, NAMES, set())["result"], "failed")

    def test_not_run(self):
        self.assertEqual(records.crossing_outcome(self.residue(), NAMES, set())["result"], "not run")

    def test_offset_shows_its_figures(self):
        run = records.Run("crossings", records.CROSSINGS_CONFIG, "offset", "ff_hot_1v7", samples=0)
        self.make(run, table=HEADER, deck="offset_mv = -1.09863e-01\ndelay_ns = 1.4672\n", extracted=())
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "shown")
        self.assertEqual(outcome["figures"], ["offset_mv -0.1099 mV", "delay_ns 1.467 ns"])

    def test_offset_without_its_figure_fails(self):
        run = records.Run("crossings", records.CROSSINGS_CONFIG, "offset", "ff_hot_1v7", samples=0)
        self.make(run, table=HEADER, deck="delay_ns = 1.4672\n", extracted=())
        outcome = records.crossing_outcome(run, NAMES, set())
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("the run log prints no offset_mv", outcome["lines"])

    def test_mode_run_reads_its_own_folder(self):
        run = records.Run("crossings", records.CROSSINGS_CONFIG, "stability", "ff_hot_1v7", slow=1)
        self.assertTrue(run.deck_log().endswith(os.path.join("ff_hot_1v7_slow_1.0", "run.log")))
        self.assertIn("--at", run.command(2))
        self.assertIn("slow=1", run.command(2))

    def test_command_bench_reads_its_ngspice_log(self):
        run = records.mismatch_run(3)
        self.assertTrue(run.deck_log("tt_sample_2").endswith(os.path.join("tt_sample_2", "convert.log")))
        other = records.Run("crossings", records.CROSSINGS_CONFIG, "residue", "ff_hot_1v7")
        self.assertTrue(other.deck_log().endswith(os.path.join("ff_hot_1v7", "run.log")))

    def test_mismatch_seeds(self):
        run = records.mismatch_run(3)
        self.make(run, exit=0)
        ideal = [transfer.ideal_code(level) for level in transfer.sweep_volts()]
        logs = {"tt": ideal, "tt_sample_1": [min(code + 1, 255) for code in ideal]}
        for seed in range(2, records.MISMATCH_SAMPLES + 1):
            logs[f"tt_sample_{seed}"] = ideal
        shifted = list(ideal)
        shifted[7] -= 3
        logs["tt_sample_4"] = shifted
        del logs["tt_sample_5"]
        for where, codes in logs.items():
            os.makedirs(os.path.dirname(run.deck_log(where)))
            with open(run.deck_log(where), "w") as handle:
                handle.write(code_log(codes))
            with open(run.path("spec", "convert", where, "command.log"), "w") as handle:
                handle.write(bench_output(offset="-2.6000", gain="0.5500", inl="0.3100") if where == "tt_sample_1"
                             else bench_output())
        rows = records.mismatch_rows(run)
        self.assertEqual([row[0] for row in rows][:2], ["nominal devices", "seed 1"])
        self.assertEqual(rows[1][5]["offset_lsb"], -2.6)
        self.assertEqual(rows[1][5]["gain_error_pct"], 0.55)
        self.assertEqual(rows[0][5]["step"], 0.03125)
        self.assertEqual(rows[0][2:5], (0, 0.0, 0.0))
        self.assertEqual(rows[1][2], 1)
        self.assertAlmostEqual(rows[1][3], 1.0)
        self.assertEqual(rows[4][2], 3)
        self.assertLess(rows[4][3], 0)
        self.assertIsNone(rows[5][2])
        self.assertIn("cannot read", rows[5][6])
        section, results = records.mismatch_section(3)
        self.assertEqual(results, ["recorded"] * 5 + ["failed"])
        self.assertIn("| seed 1 | 1 | 1 | +1.00 | +0.00 | 1 | -2.60 | +0.550 | 0.31 | 0.12 |", section)
        self.assertIn("| nominal devices | none | 0 | +0.00 | +0.00 | 1 | +0.05 | +0.871 | 0.21 | 0.12 |", section)
        self.assertIn("| seed 5 | 5 | failed: cannot read", section)
        self.assertEqual(section.count("| seed 5 |"), 1)
        self.assertTrue([line for line in section.splitlines() if line.startswith("| seed 5 |")][0]
                        .endswith("|" + " |" * 7))
        self.assertIn("The ramp of 0.03125 LSB a step resolves the gain error to 0.018%, the offset to "
                      "0.016 LSB, the INL to 0.055 LSB and the DNL to 0.031 LSB.", section)
        self.assertIn("from 8 LSB below the range to 8 LSB above it", section)
        self.assertIn("The runs simulated the extracted core.", section)
        self.assertIn("`(empty log)`", section)

    def test_mismatch_seed_without_fitted_figures_fails(self):
        run = records.mismatch_run(3)
        self.make(run, exit=1)
        ideal = [transfer.ideal_code(level) for level in transfer.sweep_volts()]
        outputs = {"tt": bench_output(), "tt_sample_1": bench_output(gain=None),
                   "tt_sample_2": bench_output(inl="nan"), "tt_sample_3": bench_output(dnl="0.1x"),
                   "tt_sample_4": bench_output(step=None)}
        for where in ["tt"] + [f"tt_sample_{seed}" for seed in range(1, records.MISMATCH_SAMPLES + 1)]:
            os.makedirs(os.path.dirname(run.deck_log(where)))
            with open(run.deck_log(where), "w") as handle:
                handle.write(code_log(ideal))
            if where in outputs:
                with open(run.path("spec", "convert", where, "command.log"), "w") as handle:
                    handle.write(outputs[where])
        rows = records.mismatch_rows(run)
        self.assertIsNone(rows[0][6])
        self.assertIn("prints no gain_error_pct", rows[1][6])
        self.assertIn("inl_fit_lsb", rows[2][6])
        self.assertIn("not a number", rows[3][6])
        self.assertIn("ramp step", rows[4][6])
        self.assertIn("cannot read", rows[5][6])
        self.assertIn("command.log", rows[5][6])
        _, results = records.mismatch_section(3)
        self.assertEqual(results, ["recorded"] + ["failed"] * 5)

    def test_made_by(self):
        run = self.residue()
        self.make(run, user=120.0)
        record = run.stored()
        record["changes"] = ["Makefile"]
        text = records.made_by("crossings", [record, None])
        self.assertIn("`make crossings` on 2026-01-02 at commit abc1234", text)
        self.assertIn("uncommitted changes in `Makefile`", text)
        self.assertIn("2.1 CPU-minutes", text)
        self.assertEqual(records.made_by("crossings", [None]), "Not run yet.")
        later = dict(record, date="2026-01-03 00:10")
        self.assertIn("between 2026-01-02 and 2026-01-03", records.made_by("crossings", [record, later]))


class PageTest(unittest.TestCase):
    def test_new_page(self):
        page = records.place_section("", "overrange", "## Over-range\n\nmet\n")
        self.assertTrue(page.startswith("# Recorded runs\n\nWritten by scripts/records.py"))
        for name in records.RECORDS:
            self.assertIn(records.MARK.format(name), page)
        self.assertIn("## Crossings\n\nNot run yet.", page)
        self.assertLess(page.index("## Crossings"), page.index("## Over-range"))

    def test_other_sections_kept(self):
        page = records.place_section("", "crossings", "## Crossings\n\nolder crossings\n")
        page = records.place_section(page, "mismatch", "## Mismatch\n\nseeds\n")
        page = records.place_section(page, "crossings", "## Crossings\n\nnewer crossings\n")
        self.assertIn("newer crossings", page)
        self.assertNotIn("older crossings", page)
        self.assertIn("seeds", page)
        self.assertEqual(page.count("# Recorded runs"), 1)

    def test_exit_status(self):
        self.assertEqual(records.finish("crossings", ["met", "shown", "met"]), 0)
        self.assertEqual(records.finish("crossings", ["met", "missed"]), 1)
        self.assertEqual(records.finish("mismatch", ["recorded", "failed"]), 1)
        self.assertEqual(records.finish("overrange", ["not run"]), 1)


class OverRangeTableTest(unittest.TestCase):
    def test_follower_kinds(self):
        volts = records.overrange_levels.level_volts()
        kinds = [kind for _, kind in records.overrange_levels.levels()]
        codes = [transfer.ideal_code(level) for level in volts]
        far = [k for k, kind in enumerate(kinds) if kind and kind.startswith("far end")]
        mid = [k for k, kind in enumerate(kinds) if kind == "mid-scale"]
        codes[far[1]] += 3
        codes[far[3]] -= 2
        codes[mid[0]] -= 1
        tt = records.Run("overrange", records.OVERRANGE_CONFIG, "overrange", "tt", 0)
        cold = records.Run("overrange", records.OVERRANGE_CONFIG, "overrange", "ss_cold", 1)
        ideal = [transfer.ideal_code(level) for level in volts]
        lines = records.follower_table([(tt, transfer.level_errors(volts, codes)),
                                        (cold, transfer.level_errors(volts, ideal))])
        self.assertEqual(lines[0], "| Follower | Largest error at tt, 4 MS/s (LSB) | "
                                   "Largest error at ss_cold, 0.5 MS/s (LSB) |")
        self.assertIn("| mid-scale | 1 | 0 |", lines)
        self.assertIn("| far end, opposite the over-range side | 3 | 0 |", lines)
        self.assertIn("| above the upper threshold | 0 | 0 |", lines)


class OverRangeRunTest(unittest.TestCase):
    def test_both_rates_at_three_corners(self):
        runs = records.overrange_runs()
        self.assertEqual([(run.corner, run.slow) for run in runs],
                         [("tt", 0), ("tt", 1), ("ss_cold", 0), ("ss_cold", 1), ("ff_hot", 0), ("ff_hot", 1)])
        self.assertIn("--at", runs[1].command(2))
        self.assertEqual(runs[1].command(2)[runs[1].command(2).index("--at") + 1], "slow=1")


class CrossingTest(unittest.TestCase):
    def test_runs(self):
        runs = records.crossing_runs()
        self.assertEqual(len(runs), 34)
        self.assertNotIn("ss_cold", {run.corner for run in runs})
        converts = [(run.bench, run.corner) for run in runs if run.bench.startswith("convert")]
        self.assertEqual(converts, [("convert", "ff_hot_1v7"), ("convert_slow", "ff_hot_1v7")])
        modes = [run.slow for run in runs if run.bench == "stability" and run.corner == "ss_cold_1v9"]
        self.assertEqual(modes, [0, 1])
        offset = [run for run in runs if run.bench == "offset"][0]
        self.assertEqual(offset.command(1)[-2:], ["--samples", "0"])
        self.assertEqual(len({run.folder for run in runs}), len(runs))

    def test_corners_are_the_crossings(self):
        known = records.corners(records.CROSSINGS_CONFIG)
        hot = known["ff_hot_1v7"]
        self.assertEqual((hot["process"], hot["vdd"], hot["temp"]), ("ff", 1.7, 125))
        for crossing, locked in (("ss_hot_passives_low", "ss_hot"), ("ff_cold_passives_high", "ff_cold")):
            ours, theirs = known[crossing], known[locked]
            self.assertEqual((ours["process"], ours["vdd"], ours["temp"]),
                             (theirs["process"], theirs["vdd"], theirs["temp"]))
            self.assertNotEqual(ours["res"], theirs["res"])
            self.assertEqual(ours["res"], ours["cap"])
        self.assertEqual(known["ss_hot_passives_low"]["res"], "low")
        self.assertEqual(known["ff_cold_passives_high"]["res"], "high")

    def test_row_names_read(self):
        names = records.row_names(records.CROSSINGS_CONFIG)
        self.assertIn("residue_error", names.values())
        self.assertIn("switch_ronc", names.values())


def tone_log(third=0.0, points=64, beyond=2):
    """Output of the tone bench for the ideal quantiser, with a third harmonic of `third` V."""
    import math
    frequency = 31 / 64 * 4e6
    lines = []
    for n in range(points):
        t = (n + 4) * 250e-9 + 4e-9
        phase = 2 * math.pi * frequency * t
        source, slope = 0.595 * math.sin(phase), 0.595 * 2 * math.pi * frequency * math.cos(phase)
        code = transfer.ideal_code(source + third * math.sin(3 * phase))
        lines.append(f"tone {n} edge={n + 3} t={t:.9e} source={source:.6f} slope={slope:.6e} "
                     f"pin={source:.6f} code={code}")
    for name, _ in records.TONE_ERRORS:
        for index, part in enumerate(records.TONE_PARTS):
            lines.append(f"error_{name}_{part} = {0.1 * (index + 1):.4f}")
    lines.append(f"beyond_redundancy = {beyond}")
    lines.append("quantiser_sinad_db = 49.100")
    return "\n".join(lines) + "\n"


class ToneRecordTest(unittest.TestCase):
    """The tone record on made-up run folders, with the model replaced by a stand-in."""

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = records.ROOT
        records.ROOT = self.temporary.name
        self.tone, self.model = records.tone_runs()[:2]
        self.calls = []

    def tearDown(self):
        records.ROOT = self.root
        self.temporary.cleanup()

    def make(self, run, output, exit=0, files=()):
        folder = run.path("spec", run.bench, run.where)
        os.makedirs(folder)
        os.makedirs(run.path("netlists"))
        open(run.path("netlists", "core.spice"), "w").close()
        with open(os.path.join(folder, records.COMMAND_OUTPUT), "w") as handle:
            handle.write(output)
        for name in files:
            open(os.path.join(folder, name), "w").close()
        with open(os.path.join(records.ROOT, run.folder + ".log"), "w") as handle:
            handle.write("tone tt slow=0.0: sinad_db=47\n")
        record = {"command": "signoff sim", "date": "2026-01-02 03:04", "exit": exit, "user_s": 2700.0,
                  "system_s": 6.0, "wall_s": 2800.0, "commit": "abc1234", "changes": []}
        with open(os.path.join(records.ROOT, run.folder + ".json"), "w") as handle:
            json.dump(record, handle)

    def ideal_model(self, folder, name, params, samples):
        self.calls.append((folder, params, samples))
        return [transfer.ideal_code(level) for level, _ in samples]

    def test_runs(self):
        runs = records.tone_runs()
        self.assertEqual(len(runs), 20)
        self.assertEqual({run.corner for run in runs}, {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"})
        self.assertEqual(len({run.folder for run in runs}), 20)
        self.assertEqual((self.tone.bench, self.model.bench, self.tone.slow, self.model.slow),
                         ("tone", "model", 0, 0))
        self.assertIn("slow=1", runs[2].command(3))
        self.assertTrue(self.tone.path("spec", "tone", self.tone.where).endswith("tt_slow_0.0"))

    def test_transistors_worse_than_the_model(self):
        print("tone record: a planted third harmonic on transistors, the ideal quantiser as model")
        self.make(self.tone, tone_log(third=2 * transfer.LSB))
        self.make(self.model, "dnl_lsb = 0.1\n", files=["model_quiet.params"])
        outcome = records.tone_outcome(self.tone, self.model, self.ideal_model)
        self.assertEqual(outcome["result"], "recorded")
        transistors, model = outcome["transistors"].sinad_db(), outcome["model"].sinad_db()
        self.assertLess(transistors, model - 3)
        self.assertGreater(outcome["transistors"].harmonics()[3][1], 0.5)
        self.assertEqual(outcome["errors"]["stage1"], [0.1, 0.2, 0.3, 0.4, 0.5])

        # the model gets the source and its slope at each instant, and the quiet parameters
        folder, params, samples = self.calls[0]
        self.assertTrue(params.endswith(os.path.join("tt_slow_0.0", "model_quiet.params")))
        self.assertEqual(len(samples), 64)
        self.assertGreater(abs(samples[0][1]), 1e6)
        row = records.tone_row(self.tone, outcome)
        self.assertIn(f"| {transistors:.2f} | {model:.2f} | {transistors - model:+.2f} | 49.10 |", row)
        self.assertTrue(row.startswith("| tt | 0 | extracted core |"))
        self.assertTrue(row.endswith("| 2 | recorded | 45.1 + 45.1 |"))

    def test_model_better_than_transistors_gives_a_positive_difference(self):
        self.make(self.tone, tone_log())
        self.make(self.model, "dnl_lsb = 0.1\n", files=["model_quiet.params"])

        def distorted_model(folder, name, params, samples):
            return [transfer.ideal_code(level + 2 * transfer.LSB * (level / 0.595) ** 3) for level, _ in samples]

        outcome = records.tone_outcome(self.tone, self.model, distorted_model)
        self.assertGreater(outcome["transistors"].sinad_db(), outcome["model"].sinad_db())
        self.assertIn("| +", records.tone_row(self.tone, outcome))

    def test_failures(self):
        print("tone record: failed, short and missing runs")
        cases = [
            (tone_log(), 1, "dnl_lsb = 0.1\n", ["model_quiet.params"], "failed", "exited with 1"),
            (tone_log(points=32), 0, "dnl_lsb = 0.1\n", ["model_quiet.params"], "failed", "32 tone samples"),
            (tone_log().replace("error_stage2_h5_lsb", "other"), 0, "dnl_lsb = 0.1\n",
             ["model_quiet.params"], "failed", "error_stage2_h5_lsb"),
            (tone_log().replace("beyond_redundancy", "beyond"), 0, "dnl_lsb = 0.1\n",
             ["model_quiet.params"], "failed", "beyond_redundancy"),
            (tone_log().replace("tone 7 ", "tone 7 garbled "), 0, "dnl_lsb = 0.1\n",
             ["model_quiet.params"], "failed", "unreadable value"),
            (tone_log(), 0, "dnl_lsb = 0.1\n", [], "failed", "left no model_quiet.params"),
            (tone_log(), 0, "sndr_db = 48\n", ["model_quiet.params"], "failed", "prints no dnl_lsb"),
        ]
        for output, exit, model_output, files, result, words in cases:
            with self.subTest(words=words):
                self.tearDown()
                self.setUp()
                self.make(self.tone, output, exit)
                self.make(self.model, model_output, files=files)
                outcome = records.tone_outcome(self.tone, self.model, self.ideal_model)
                self.assertEqual(outcome["result"], result)
                self.assertTrue(any(words in line for line in outcome["lines"]), outcome["lines"])

    def test_model_not_run(self):
        self.make(self.tone, tone_log())
        outcome = records.tone_outcome(self.tone, self.model, self.ideal_model)
        self.assertEqual(outcome["result"], "not run")
        self.assertIsNotNone(outcome["transistors"])
        self.assertEqual(self.calls, [])

    def test_section(self):
        self.make(self.tone, tone_log())
        self.make(self.model, "dnl_lsb = 0.1\n", files=["model_quiet.params"])
        section, results = records.tone_section(self.ideal_model)
        self.assertEqual(results, ["recorded"] + ["not run"] * 9)
        self.assertIn("| ss_cold | 1 |  |", section)
        self.assertIn("| tt | 0 | stage 2 residue | 0.100 | 0.200 | 0.300 | 0.400 | 0.500 |", section)
        self.assertIn("`make tone` on 2026-01-02 at commit abc1234", section)


if __name__ == "__main__":
    unittest.main()
