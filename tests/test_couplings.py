"""Tests of the couplings record, on hand-written extractions"""

import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import couplings  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402

PORTS = ("vinp vinn outp outn sump sumn ampp ampn hi1 lo1 hi2 lo2 vrefp vrefn vcm ib p1 p1b p2 "
         "p2b p1a p1ab p2a p2ab pg pgb vdd vss")
STAGE_NETS = ["topp", "topn", "csp", "csn", "cfp", "cfn"]
NFET = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35"


def stage(number, net):
    return f"xstages_xstage{number}_{net}"


def netlist(*lines, ports=PORTS, nets=None):
    """An extraction holding every net that the record needs, then the given lines."""
    body = [f"X{k} {net} vss {NFET}".replace(" vss ", " vdd vss vss ", 1)
            for k, net in enumerate(nets if nets is not None else required())]
    # each stage's DAC nets sit beside its Cs plates through a transistor
    body += [f"Xd{number}{side} dac{number}{side} p2 {stage(number, 'cs' + side)} vss {NFET}"
             for number in (1, 2) for side in "pn"]
    return "\n".join(["* test extraction", f".subckt core {ports}"] + body + list(lines)
                     + [".ends core", ""])


def required():
    return (["sump", "sumn", "ampp", "ampn", "outp", "outn"]
            + [stage(number, net) for number in (1, 2) for net in STAGE_NETS])


def load(text):
    extraction = couplings.parse_extraction(text)
    design = couplings.read_design()
    roles = couplings.net_roles(design, extraction)
    return extraction, design, roles


class ParseTest(unittest.TestCase):
    def test_couplings_and_channels(self):
        text = netlist("Cw1 sump sumn 1.5f", "Cw2 outp",
                       "+ outn 2e-15", "X99 xamp_d1a ampn xamp_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1")
        extraction = couplings.parse_extraction(text)
        values = {coupling.name: coupling.femto for coupling in extraction.couplings}
        self.assertAlmostEqual(values["Cw1"], 1.5)
        self.assertAlmostEqual(values["Cw2"], 2.0)
        self.assertEqual((extraction.couplings[1].first, extraction.couplings[1].second), ("outp", "outn"))
        self.assertIn("xamp_tail", extraction.channels["xamp_d1a"])
        self.assertNotIn("ampn", extraction.channels["xamp_d1a"])
        self.assertEqual(extraction.subckt, "core")

    def test_garbled_lines_fail(self):
        for line in ("Cw1 sump sumn", "Cw1 sump sumn lots", "Cw1 sump sumn -1f", "R1 sump sumn 10",
                     "X1 a b", "Cw1 sump sumn 1f extra"):
            with self.subTest(line=line), self.assertRaises(RecordError):
                couplings.parse_extraction(netlist(line))

    def test_structure_fails(self):
        with self.assertRaises(RecordError):
            couplings.parse_extraction("* nothing\nCw1 a b 1f\n")
        with self.assertRaises(RecordError):
            couplings.parse_extraction(".subckt core a b\nCw1 a b 1f\n")
        with self.assertRaises(RecordError):
            couplings.parse_extraction(netlist("Cw1 sump sumn 1f", "Cw1 outp outn 1f"))

    def test_missing_net_fails(self):
        nets = [net for net in required() if net != "sumn"]
        extraction = couplings.parse_extraction(netlist("Cw1 sump vss 1f", nets=nets,
                                                        ports=PORTS.replace(" sumn", "")))
        with self.assertRaisesRegex(RecordError, "no net sumn"):
            couplings.net_roles(couplings.read_design(), extraction)


class DesignTest(unittest.TestCase):
    def test_stage_timing(self):
        design = couplings.read_design()
        first, second = design.stages
        self.assertEqual((first.roles["ps"], first.roles["psa"], first.roles["pa"]), ("p1", "p1a", "p2"))
        self.assertEqual((second.roles["ps"], second.roles["psa"], second.roles["pa"]), ("p2", "p2a", "p1"))
        self.assertEqual(first.net("topp"), "xstages_xstage1_topp")
        self.assertEqual(design.gap, ("pg", "pgb"))
        self.assertEqual(design.line_kinds["hi1"], "decision")
        self.assertEqual(design.line_kinds["p2ab"], "phase")
        self.assertEqual(design.line_kinds["ib"], "bias")
        self.assertEqual(design.twin("xstages_xstage2_topn"), "xstages_xstage2_topp")


class ClassTest(unittest.TestCase):
    CASES = [
        ("Cw1 xstages_xstage1_topp xstages_xstage1_csp 1f", "cs", True),
        ("Cw2 sump xstages_xstage1_csn 1f", "cs", False),
        ("Cw17 xstages_xstage1_topp xstages_xstage1_csn 1f", "cs", False),
        ("Cw3 xstages_xstage1_topp dac1n 1f", "cs", False),
        ("Cw4 xstages_xstage1_topp outn 1f", "cf", False),
        ("Cw5 xstages_xstage2_topn xstages_xstage2_cfn 1f", "cf", True),
        ("Cw6 xstages_xstage1_topp xstages_xstage2_topp 1f", "previous", False),
        ("Cw7 xstages_xstage1_topn vinp 1f", "previous", False),
        ("Cw8 xstages_xstage2_topp xstages_xstage1_cfp 1f", "previous", False),
        ("Cw9 sump xstages_xstage2_topn 1f", "previous", False),
        ("Cw10 sump sumn 1f", "summing", False),
        ("Cw11 xstages_xstage1_topp xstages_xstage1_topn 1f", "summing", False),
        ("Cw12 ampp xamp_d1a 1f", "amplifier", False),
        ("Cw13 xstages_xstage1_topp p2b 1f", "line", False),
        ("Cw14 sumn net_3_1 1f", "line", False),
        ("Cw15 ampn vss 1f", "line", False),
    ]

    def test_each_class(self):
        extraction, design, roles = load(netlist(*(line for line, _, _ in self.CASES),
                                                 "Cw16 outp outn 1f"))
        classed = {item.coupling.name: item for item in couplings.classify(design, extraction, roles)}
        self.assertNotIn("Cw16", classed)
        for line, klass, own in self.CASES:
            name = line.split()[0]
            with self.subTest(line=line):
                self.assertEqual(classed[name].klass, klass)
                self.assertEqual(classed[name].own, own)

    def test_dac_nets_by_their_switch(self):
        _, _, roles = load(netlist("Cw1 sump net_3_1 1f"))
        self.assertEqual(roles["dac1p"], couplings.Role("dac", 1, "p"))
        self.assertEqual(roles["dac2n"], couplings.Role("dac", 2, "n"))
        self.assertEqual(roles["net_3_1"].line, "decision")

    def test_groups(self):
        extraction, design, roles = load(netlist(*(line for line, _, _ in self.CASES),
                                                 "Cw16 outp outn 1f", "Cw20 xamp_x vdd 1f",
                                                 "Cw21 vdd vss 1f"))
        classed = couplings.classify(design, extraction, roles)

        def names(key):
            return sorted(coupling.name for coupling in
                          couplings.group_members(key, design, extraction, roles, classed))

        self.assertEqual(names("cs"), ["Cw17", "Cw2", "Cw3"])
        self.assertEqual(names("own"), ["Cw1", "Cw5"])
        self.assertEqual(names("line"), ["Cw13", "Cw14"])
        self.assertEqual(names("among"), ["Cw10", "Cw11", "Cw6", "Cw9"])
        self.assertIn("Cw16", names("signal"))
        self.assertNotIn("Cw13", names("signal"))
        self.assertEqual(names("none"), [])
        self.assertEqual(names("control_vdd"), ["Cw20"])
        self.assertEqual(len(names("control_scaled")), len(extraction.couplings))
        self.assertEqual(names("previous_far"), ["Cw7", "Cw8"])
        self.assertEqual(names("previous_tops"), ["Cw6"])
        self.assertEqual(names("previous_shared"), ["Cw9"])


class GroundTest(unittest.TestCase):
    def test_load_kept_and_coupling_gone(self):
        extraction = couplings.parse_extraction(netlist("Cw1 sump sumn 1.5f", "Cw2 sump vss 2f",
                                                        "Cw3 outp outn 3f"))
        moved = [coupling for coupling in extraction.couplings if coupling.name in ("Cw1", "Cw3")]
        text = couplings.move_to_ground(extraction, moved, header=["* moved"])
        self.assertTrue(text.startswith("* moved\n"))
        after = couplings.parse_extraction(text)
        before_totals, after_totals = couplings.net_totals(extraction), couplings.net_totals(after)
        for net in ("sump", "sumn", "outp", "outn"):
            self.assertAlmostEqual(after_totals[net], before_totals[net], places=9)
        pairs = {frozenset((coupling.first, coupling.second)) for coupling in after.couplings}
        self.assertNotIn(frozenset(("sump", "sumn")), pairs)
        self.assertNotIn(frozenset(("outp", "outn")), pairs)
        self.assertIn(frozenset(("sumn", "vss")), pairs)
        self.assertEqual(len(after.couplings), len(extraction.couplings) + 2)

    def test_scaled_copy(self):
        extraction = couplings.parse_extraction(netlist("Cw1 sump sumn 1.5f", "Cw2 sump vss 2f"))
        after = couplings.parse_extraction(couplings.scale_couplings(extraction, 1.001))
        self.assertEqual([coupling.name for coupling in after.couplings], ["Cw1", "Cw2"])
        self.assertAlmostEqual(after.couplings[0].femto, 1.5015, places=9)
        self.assertEqual(len(after.lines), len(extraction.lines))

    def test_refusals(self):
        extraction = couplings.parse_extraction(netlist("Cw1 sump vss 1f"))
        with self.assertRaises(RecordError):
            couplings.move_to_ground(extraction, extraction.couplings)
        stranger = couplings.Coupling("Cw9", "sump", "sumn", 1e-15)
        with self.assertRaises(RecordError):
            couplings.move_to_ground(extraction, [stranger])
        with self.assertRaises(RecordError):
            couplings.move_to_ground(extraction, [], ground="gnd")


class ImbalanceTest(unittest.TestCase):
    def rows(self, *lines):
        extraction, design, roles = load(netlist(*lines))
        return {(row.net, row.other): row for row in couplings.imbalances(design, extraction, roles)}

    def test_pair_both_orders(self):
        rows = self.rows("Cw1 xstages_xstage1_topp outp 0.3f", "Cw2 xstages_xstage1_topp outn 0.1f")
        row = rows[("topp1", "outp")]
        self.assertAlmostEqual(row.value, 0.3)
        self.assertAlmostEqual(row.match_value, 0.1)
        self.assertAlmostEqual(row.difference, 0.2)
        self.assertEqual(row.klass, "cf")
        self.assertEqual(row.match, "topp1 to outn")
        rows = self.rows("Cw1 xstages_xstage1_topp outp 0.1f", "Cw2 xstages_xstage1_topp outn 0.3f")
        self.assertAlmostEqual(rows[("topp1", "outp")].difference, -0.2)

    def test_twin_both_orders(self):
        rows = self.rows("Cw1 xstages_xstage1_topp p2b 0.5f", "Cw2 xstages_xstage1_topn p2b 0.2f")
        self.assertAlmostEqual(rows[("topp1", "p2b")].difference, 0.3)
        self.assertEqual(rows[("topp1", "p2b")].match, "topn1 to p2b")
        rows = self.rows("Cw1 xstages_xstage1_topp p2b 0.2f", "Cw2 xstages_xstage1_topn p2b 0.5f")
        self.assertAlmostEqual(rows[("topp1", "p2b")].difference, -0.3)

    def test_dac_nets_summed_and_own_plates_left(self):
        rows = self.rows("Cw1 sump dac1p 0.4f", "Cw2 sump dac1n 0.1f",
                         "Cw3 xstages_xstage1_topp xstages_xstage1_csp 20f")
        self.assertAlmostEqual(rows[("sump", "dacp1")].difference, 0.3)
        self.assertNotIn(("topp1", "csp1"), rows)

    def test_joined_nets_against_their_mirror(self):
        rows = self.rows("Cw1 sump xstages_xstage1_topp 5.9f", "Cw2 sumn xstages_xstage1_topn 5.8f")
        self.assertAlmostEqual(abs(rows[("sump", "topp1")].difference), 0.1)
        self.assertNotIn(("topp1", "sump"), rows)

    def test_sorted_by_size(self):
        extraction, design, roles = load(netlist("Cw1 xstages_xstage1_topp p2b 0.1f",
                                                 "Cw2 xstages_xstage1_topn p1b 0.3f",
                                                 "Cw3 sump vdd 0.2f"))
        rows = couplings.imbalances(design, extraction, roles)
        self.assertEqual([(row.net, row.other) for row in rows],
                         [("topp1", "p1b"), ("sump", "vdd"), ("topp1", "p2b")])
        self.assertAlmostEqual(rows[0].difference, -0.3)

    def test_largest_picks_either_sign(self):
        rows = [couplings.Imbalance("a", "b", 0.0, "line", "", 0.3),
                couplings.Imbalance("c", "d", 0.2, "line", "", 0.0),
                couplings.Imbalance("e", "f", 0.04, "line", "", 0.0)]
        rows.sort(key=lambda row: -abs(row.difference))
        self.assertEqual([row.net for row in couplings.largest(rows, count=1)], ["a"])
        self.assertEqual([row.net for row in couplings.largest(rows)], ["a", "c"])
        rows.reverse()
        rows.sort(key=lambda row: -abs(row.difference))
        self.assertEqual(rows[0].net, "a")


class OutcomeTest(unittest.TestCase):
    LSB = 1.2 / 256

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.build, couplings.BUILD = couplings.BUILD, self.folder.name
        self.text = netlist("Cw1 sump sumn 1f", "Cw2 outp outn 2f")
        extraction = couplings.parse_extraction(self.text)
        self.run = couplings.CouplingRun("among")
        os.makedirs(self.run.path("netlists"))
        os.makedirs(self.run.path("spec", "residue", "tt"))
        header = [f"* group among: 1 couplings moved to vss (sha256 {couplings.digest(self.text)})"]
        copy = couplings.move_to_ground(extraction, extraction.couplings[:1], header=header)
        with open(self.run.netlist, "w") as handle:
            handle.write(copy)
        self.write(os.path.join("netlists", "core.spice"), "* rewritten\n" + copy.split("\n", 1)[1])
        record = {"date": "2026-01-02 00:00", "exit": 0, "user_s": 150.0, "system_s": 6.0,
                  "commit": "abc1234", "changes": []}
        with open(self.run.folder + ".json", "w") as handle:
            json.dump(record, handle)

    def tearDown(self):
        couplings.BUILD = self.build
        self.folder.cleanup()

    def write(self, name, text):
        with open(self.run.path(name), "w") as handle:
            handle.write(text)

    def residues(self, *errors):
        lines = []
        for k, error in enumerate(errors):
            # a decision of +1 at 0.3 V leaves an ideal residue of 0 V
            lines.append(f"residue {k} vin=0.3 vres={2 * error * self.LSB:.9f} hi=1.8 lo=0 "
                         f"vref=0.6 vdd=1.8")
        self.write(os.path.join("spec", "residue", "tt", "run.log"), "\n".join(lines) + "\n")
        worst = max(abs(error) for error in errors)
        self.write(os.path.join("spec", "values.csv"),
                   f"row,where,value,unit,netlist\nresidue_error,tt,{worst:.4f},LSB,schematic\n")

    def test_signed_errors(self):
        self.residues(0.25, -0.4)
        outcome = couplings.run_outcome(self.run, couplings.digest(self.text))
        self.assertEqual(outcome["result"], "recorded")
        self.assertAlmostEqual(outcome["errors"][0], 0.25, places=5)
        self.assertAlmostEqual(outcome["errors"][1], -0.4, places=5)
        self.assertAlmostEqual(outcome["worst"], 0.4, places=5)
        self.assertEqual(outcome["decisions"], [1, 1])

    def test_other_extraction_fails(self):
        self.residues(0.25)
        outcome = couplings.run_outcome(self.run, "0" * 12)
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("not made from this extraction", outcome["problem"])

    def test_other_netlist_fails(self):
        self.residues(0.25)
        self.write(os.path.join("netlists", "core.spice"), self.text)
        outcome = couplings.run_outcome(self.run, couplings.digest(self.text))
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("did not simulate", outcome["problem"])

    def test_missing_log_fails(self):
        outcome = couplings.run_outcome(self.run, couplings.digest(self.text))
        self.assertEqual(outcome["result"], "failed")
        self.assertIn("run.log", outcome["problem"])

    def test_not_run(self):
        os.remove(self.run.folder + ".json")
        self.assertEqual(couplings.run_outcome(self.run, "x")["result"], "not run")


class ScatterTest(unittest.TestCase):
    def outcome(self, errors, decisions):
        return {"result": "recorded", "errors": errors, "decisions": decisions,
                "worst": max(abs(error) for error in errors)}

    def test_both_orders(self):
        base = self.outcome([0.2, -0.3], [1, -1])
        for first, second in ((0.25, -0.2), (0.15, -0.4)):
            outcomes = {"none": base, "a": self.outcome([first, -0.3], [1, -1]),
                        "b": self.outcome([0.2, second], [1, -1])}
            sample, worst, flips = couplings.scatter(outcomes, controls=("a", "b"))
            self.assertAlmostEqual(sample, 0.1)
            self.assertEqual(flips, 0)
        self.assertAlmostEqual(worst, 0.1)

    def test_flipped_decision_left_out(self):
        outcomes = {"none": self.outcome([0.2, -0.3], [1, -1]),
                    "a": self.outcome([-0.1, -0.32], [0, -1])}
        sample, worst, flips = couplings.scatter(outcomes, controls=("a",))
        self.assertAlmostEqual(sample, 0.02)
        self.assertEqual(flips, 1)

    def test_missing_control_fails(self):
        outcomes = {"none": self.outcome([0.2], [1]), "a": {"result": "failed"}}
        with self.assertRaises(RecordError):
            couplings.scatter(outcomes, controls=("a",))
        with self.assertRaises(RecordError):
            couplings.scatter({"a": self.outcome([0.2], [1])}, controls=("a",))


class ConfigTest(unittest.TestCase):
    BASE = ('include = "signoff/teapipe.limits.toml"\n\n[[cell]]\nname = "core"\n'
            'layout = "build/layout/core.gds"\n\n[[cell]]\nname = "inv"\n')

    def test_extracted_key(self):
        text = couplings.generated_config(self.BASE, "among", "build/couplings/among/core.spice")
        self.assertTrue(text.startswith("# Generated by scripts/couplings.py"))
        self.assertIn('name = "couplings-among"', text)
        self.assertEqual(text.count("extracted = "), 1)
        self.assertLess(text.index('name = "core"'), text.index("extracted = "))
        self.assertLess(text.index("extracted = "), text.index('name = "inv"'))

    def test_missing_cell_fails(self):
        with self.assertRaises(RecordError):
            couplings.generated_config(self.BASE.replace('"core"', '"pair"'), "none", "x.spice")

    def test_judged_figure(self):
        text = "row,where,value,unit,netlist\nresidue_error,tt,0.3415,LSB,schematic\n"
        self.assertAlmostEqual(couplings.judged_figure(text), 0.3415)
        with self.assertRaises(RecordError):
            couplings.judged_figure("row,where,value,unit,netlist\nresidue_error,ss_cold,0.3,LSB,x\n")
        with self.assertRaises(RecordError):
            couplings.judged_figure("row,where,value,unit,netlist\nresidue_error,tt,nan?,LSB,x\n")

    def test_page_section(self):
        page = records.place_section("", "couplings", "## Couplings\n\ntable\n")
        self.assertIn(records.MARK.format("couplings"), page)
        self.assertLess(page.index("## Mismatch"), page.index("## Couplings"))
        page = records.place_section(page, "mismatch", "## Mismatch\n\nseeds\n")
        self.assertIn("## Couplings\n\ntable", page)


if __name__ == "__main__":
    unittest.main()
