#!/usr/bin/env python3
"""Stability bench: the loop margins of the three amplifiers, one stage configuration a run.

benches/stability.sp includes one of six stage files (benches/stability/stage1.inc to
stage6.inc), each an amplifier configuration with its probed copy and its loads. Each stage is one ngspice run, one after another, so a
run holds a sixth of the transistors: the kit's transistor subcircuits carry their model
bins, and ngspice keeps about 0.8 MB for every transistor, which made the six stages in one
run hold 2.8 GB. The figures are the ones that the single run printed.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "model"))
import characterise as ch  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = "benches/stability.sp"
STAGES = range(1, 7)
# stages whose amplifier is a schematic ota, where the deck compares the probed copy with the
# amplifier's own pld and cmc; the drawn core has no port on them
COPY_CHECKED = (3, 4, 5, 6)
# largest relative difference between the copy and the amplifier for pm_cm_deg to count
COPY_TOLERANCE = 1e-4
STAGE_FIGURES = ["tail_mv", "pm_dm_deg", "ugf_mhz", "pm_pl_deg", "pm_cmfb_deg"]

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT_BLOCK = re.compile(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
STAGE_INCLUDE = ".include benches/stability/stage1.inc\n"


def netlist_bodies(netlist_path):
    """Subcircuit bodies of signoff's netlist, by lower-case name."""
    with open(netlist_path) as handle:
        text = handle.read()
    return {match.group(1).lower(): match.group(0) for match in SUBCKT_BLOCK.finditer(text)}


def project_file(path, listed):
    """A project netlist without the subcircuits that signoff's netlist defines, as signoff
    drops a deck's own copies of the cells."""
    with open(os.path.join(ch.ROOT, path)) as handle:
        text = handle.read()
    return SUBCKT_BLOCK.sub(lambda match: "" if match.group(1).lower() in listed else match.group(0), text)


def is_flat(body):
    """True for an extracted cell: every instance in it is a kit device."""
    calls = [line.split() for line in body.splitlines() if line[:1] in "xX"]
    return bool(calls) and all(any(part.startswith("sky130_") for part in parts) for parts in calls)


def flat_probes(text, instance):
    """Probes inside an extracted cell: x1/n becomes x1_n, as in signoff's extraction."""
    pattern = re.compile(rf"\b{instance}\.(\w+)\.([\w.]+)")
    return pattern.sub(lambda match: f"{instance}.{match.group(1)}_{match.group(2).replace('.', '_')}", text)


def stage_deck(corner, k):
    """The deck for stage k, with signoff's models and cells first."""
    with open(os.path.join(ch.ROOT, DECK)) as handle:
        title, body = handle.read().split("\n", 1)
    if body.count(STAGE_INCLUDE) != 1:
        raise MeasureError(f"{DECK} no longer includes the stage file once as '{STAGE_INCLUDE.strip()}'")
    body = body.replace(STAGE_INCLUDE, STAGE_INCLUDE.replace("stage1", f"stage{k}"))
    bodies = netlist_bodies(corner.netlist)
    body = INCLUDE.sub(lambda match: project_file(match.group(1), bodies), body)
    if "core" in bodies and is_flat(bodies["core"]):
        body = flat_probes(body, "xcore")
    return ch.deck_head(corner, f"{title}, stage {k}", upper=False) + f".param slow={corner.slow}\n" + body


def combine(per_stage):
    """The bench's figures from each stage's: margins by stage, the smallest tail voltage,
    the smallest common-mode margin while every checked copy matches its amplifier."""
    missing = [k for k in STAGES if k not in per_stage]
    if missing:
        raise MeasureError(f"no figures for stages {missing}")
    found = {f"pm_stage{k}_deg": per_stage[k]["pm_dm_deg"] for k in STAGES}
    found["tail_mv"] = min(per_stage[k]["tail_mv"] for k in STAGES)
    found["ugf_mhz"] = per_stage[1]["ugf_mhz"]
    gaps = []
    for k in COPY_CHECKED:
        if "copy_gap" not in per_stage[k]:
            raise MeasureError(f"stage {k} printed no copy_gap")
        if not math.isfinite(per_stage[k]["copy_gap"]):
            raise MeasureError(f"stage {k} copy gap not a number: {per_stage[k]['copy_gap']}")
        gaps.append(per_stage[k]["copy_gap"])
    worst = max(gaps)
    if worst < COPY_TOLERANCE:
        found["pm_cm_deg"] = min(min(per_stage[k]["pm_pl_deg"], per_stage[k]["pm_cmfb_deg"]) for k in STAGES)
    return found, worst


def main():
    corner = ch.Corner()
    per_stage = {}
    for k in STAGES:
        output = ch.run_deck(corner, f"stability_stage{k}", stage_deck(corner, k))
        names = STAGE_FIGURES + (["copy_gap"] if k in COPY_CHECKED else [])
        per_stage[k] = ch.figures(output, names)
        print(f"stage {k}: " + ", ".join(f"{name} {per_stage[k][name]:.6g}" for name in names), flush=True)
    found, worst = combine(per_stage)
    print(f"probed copy against ota: largest relative difference {worst:.3g}")
    for name in ["tail_mv"] + [f"pm_stage{k}_deg" for k in STAGES] + ["ugf_mhz", "pm_cm_deg"]:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    if "pm_cm_deg" not in found:
        # the row then fails on its missing figure
        print("the probed copy differs from netlist/ota.spice: update it (make ota-probe)")
    return 0


if __name__ == "__main__":
    ch.run_bench(main, "stability")
