#!/usr/bin/env python3
"""Tone bench: a coherent tone through the whole converter on transistors."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
from model_bench import tone_at  # noqa: E402
from measure import LSB, MeasureError, parse_fields  # noqa: E402
from tone import ToneFit, coherent_cycles, fit_codes  # noqa: E402
from transfer import ideal_code  # noqa: E402

# 31/64 of fs, just inside full scale
POINTS = 64
TONE_BIN = 31
AMPLITUDE = 0.595
# The run starts from a supply ramp, and amplifier 1's output common mode takes about seven
# clocks to settle after it at ss_cold in the 0.5 MS/s mode, where the switched-capacitor
# CMFB refreshes once a clock; twelve leave it settled at every corner in both modes.
WARM_EDGES = 12
RAMP = 0.5e-6

# Stage 1's capacitors are read where p1a has fallen to this share of the supply, because
# the top-plate switches still conduct there and open later in the fall.
HOLD_SHARE = 0.9

# largest time step of each mode; 4 ns at 0.5 MS/s keeps the run about as long as at 4 MS/s
STEPS = {0: "1n", 1: "4n"}

HOLD_LINE = re.compile(r"^hold\s+(\d+)\s+(.*)$")
HOLD_KEYS = ("t", "hold", "pin", "cs", "cf")
PLATES = ("csp", "csn", "cfp", "cfn", "topp", "topn")

# error sequences, input-referred, in the order of the signal path
ERRORS = ("instant", "pins", "sampling", "stage1", "stage2", "stage3")
REPORTED = (3, 5, 7)


def stage1_plates(netlist_path):
    """Paths of stage 1's capacitor plates in the core of signoff's netlist."""
    with open(netlist_path) as handle:
        text = handle.read()
    # Magic flattens the core, so an extracted net keeps its hierarchy in its name
    if re.search(r"\bxstages_xstage1_csp\b", text):
        return {name: f"xadc.xcore.xstages_xstage1_{name}" for name in PLATES}
    if re.search(r"^\.subckt\s+mdac_a\b", text, re.IGNORECASE | re.MULTILINE):
        return {name: f"xadc.xcore.xstages.xstage1.{name}" for name in PLATES}
    raise MeasureError(f"stage 1's capacitors are not in {netlist_path}")


def upper_levels(corner):
    """Levels above the listed cells, less those that signoff's netlist holds already.

    A schematic core brings the MDAC with it, so mdac.spice is left out then."""
    listed = ch.listed_cells(corner.netlist)
    kept = []
    for path in ch.UPPER_LEVELS:
        with open(os.path.join(ch.ROOT, path)) as handle:
            cells = {name.lower() for name in ch.SUBCKT.findall(handle.read())}
        if cells <= listed:
            continue
        if cells & listed:
            raise MeasureError(f"{path} defines listed cells again: {sorted(cells & listed)}")
        kept.append(path)
    return kept


def tone_deck(corner, plates, points, tone_bin):
    """Whole converter from a supply ramp converting the tone, probed at every edge.

    The fixture is the model bench's stage deck (references through 50 ohm, the input
    through 100 ohm a side and the clock through two kit inverters), but every source ramps
    up from 0 V as on a board: at reltol=1e-4 ngspice found no operating point at ss_cold."""
    frequency = tone_bin / points / corner.tclk
    half = AMPLITUDE / 2
    clocks = WARM_EDGES + points + 4
    bits = " ".join(f"b{k}" for k in range(15))
    save, control = ch.edge_probes(corner, clocks)
    head = ch.deck_head(corner, "Whole converter converting a coherent tone", upper=False)
    head += "".join(f".include {os.path.join(ch.ROOT, path)}\n" for path in upper_levels(corner))
    net = {name: f"v({path})" for name, path in plates.items()}
    return head + f"""
.param slow={corner.slow} tclk={corner.tclk}

* supplies and references, ramped up from 0 V
vvdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vvddclk vddclk 0 pwl(0 0 {RAMP} {{vdd}})
vvrefp vrefp_src 0 pwl(0 0 {RAMP} 1.2)
vvrefn vrefn_src 0 pwl(0 0 {RAMP} 0.6)
vvcm vcm_src 0 pwl(0 0 {RAMP} 0.9)
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* tone through 100 ohm a side, ramped up with the supplies
bvinp vinp_src 0 v=(0.9+{half}*sin({2 * math.pi * frequency}*time))*min(time/{RAMP}, 1)
bvinn vinn_src 0 v=(0.9-{half}*sin({2 * math.pi * frequency}*time))*min(time/{RAMP}, 1)
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock through two kit inverters, falling edges sample
vclk clk_src 0 pulse(0 {{vdd}} {{tclk/2}} 1n 1n {{tclk/2-1n}} {{tclk}})
xclk1 clk_src 0 0 vddclk vddclk clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2
vslow slow 0 pwl(0 0 {RAMP} {{slow*vdd}})

xadc vinp vinn vrefp vrefn vcm clk slow {bits} vdd 0 pipeline

* At the default reltol the time step decided a few stage 1 comparisons (6 LSB code
* errors at tt on a 64-point tone); reltol=1e-4 takes about three times as long.
.options klu reltol=1e-4
{save}.save v(vinp) v(vinn) {" ".join(net.values())}
.control
set num_threads=1
tran {STEPS[corner.slow]} {clocks * corner.tclk}
{control}
* pins and stage 1's capacitors at every sampling edge
let vin = v(vinp) - v(vinn)
let cs1 = ({net["csp"]} - {net["topp"]}) - ({net["csn"]} - {net["topn"]})
let cf1 = ({net["cfp"]} - {net["topp"]}) - ({net["cfn"]} - {net["topn"]})
let k = 0
while k < {clocks - 1}
  let from = k*{corner.tclk} + {corner.tclk / 4}
  meas tran t_sample when v(xadc.p1a)={corner.vdd / 2} fall=1 td=$&from
  meas tran t_hold when v(xadc.p1a)={HOLD_SHARE * corner.vdd} fall=1 td=$&from
  meas tran pin find vin at=$&t_sample
  meas tran cs find cs1 at=$&t_hold
  meas tran cf find cf1 at=$&t_hold
  echo "hold $&k t=$&t_sample hold=$&t_hold pin=$&pin cs=$&cs cf=$&cf"
  let k = k + 1
end
.endc
.end
"""


def parse_holds(output):
    """Per clock: the sampling instant, the pins and stage 1's capacitors before they hold."""
    holds = {}
    for line in output.splitlines():
        if not line.startswith("hold"):
            continue
        match = HOLD_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable hold line: {line.strip()}")
        fields = parse_fields(line.strip(), HOLD_KEYS)
        index = int(match.group(1))
        if index in holds:
            raise MeasureError(f"hold line {index} appears twice")
        holds[index] = fields
    if not holds or sorted(holds) != list(range(len(holds))):
        raise MeasureError("hold lines missing from the tone run")
    return [holds[k] for k in range(len(holds))]


def check_instants(edges, holds, tclk, first=WARM_EDGES):
    """Fail on instants out of order, which a measure that kept an old value would leave.

    The hold reads and the clock spacing are checked from edge 'first' on: during the supply
    ramp the phases cross their levels at other times, and those edges are not counted."""
    if len(holds) != len(edges):
        raise MeasureError(f"{len(holds)} hold lines for {len(edges)} edges")
    for k, (edge, hold) in enumerate(zip(edges, holds)):
        if abs(hold["t"] - edge["odd_t"]) > 1e-12:
            raise MeasureError(f"edge {k}: sampling instant {hold['t']} against {edge['odd_t']}")
        if k < first:
            continue
        if not 0 <= hold["t"] - hold["hold"] < tclk / 20:
            raise MeasureError(f"edge {k}: capacitors read at {hold['hold']}, not just before {hold['t']}")
        if k > first and abs(hold["t"] - holds[k - 1]["t"] - tclk) > tclk / 10:
            raise MeasureError(f"edge {k}: sampling instant {hold['t']} is not a clock after the last")


def tone_samples(edges, holds, frequency, points, tclk):
    """Input, decisions, residues and code of each counted sample, with its stage errors."""
    inputs = [None] * len(edges)
    for n in range(points):
        hold = holds[WARM_EDGES + n]
        inputs[WARM_EDGES + n] = (hold["cs"] + hold["cf"]) / 2
    stages = ch.stage_points(edges, inputs)

    # each stage's point belongs to the sample that stage 1 took (s - 1) // 2 edges before
    samples = [{"edge": WARM_EDGES + n, "stages": {}} for n in range(points)]
    for stage, found in stages.items():
        for level, d, residue, k in found:
            n = k - (stage - 1) // 2 - WARM_EDGES
            samples[n]["stages"][stage] = (level, d, residue)
    offset = sum(holds[WARM_EDGES + n]["t"] - n * tclk for n in range(points)) / points

    for n, sample in enumerate(samples):
        if sorted(sample["stages"]) != list(range(1, ch.STAGES + 1)):
            raise MeasureError(f"sample {n} lacks stages {sorted(sample['stages'])}")
        hold = holds[sample["edge"]]
        flash = edges[sample["edge"] + 3]
        sample["t"] = hold["t"]
        sample["source"], sample["slope"] = tone_at(AMPLITUDE, frequency, hold["t"])
        regular, _ = tone_at(AMPLITUDE, frequency, offset + n * tclk)
        sample["pin"], sample["cs"], sample["cf"] = hold["pin"], hold["cs"], hold["cf"]

        # the correction adds each stage's two bits at its weight, and the flash's three
        code = sum((sample["stages"][s][1] + 1) << (7 - s) for s in range(1, ch.STAGES + 1))
        sample["code"] = code + int(flash["b12"]) + int(flash["b13"]) + int(flash["b14"])

        # errors referred to the input, each stage against the ideal transfer of its own input
        sampled = sample["stages"][1][0]
        errors = {"instant": sample["source"] - regular, "pins": hold["pin"] - sample["source"],
                  "sampling": sampled - hold["pin"]}
        for stage in (1, 2, 3):
            level, d, residue = sample["stages"][stage]
            errors[f"stage{stage}"] = (residue - (2 * level - d * ch.VREF)) / 2 ** stage
        sample["errors"] = {name: value / LSB for name, value in errors.items()}

        # Redundancy corrects a decision only while the residue it leaves stays within +-Vref.
        # The stages after such a decision get an input out of range, so only those with an
        # input in range are counted.
        limit = ch.VREF + 2 * LSB
        sample["beyond"] = [stage for stage, (level, d, _) in sorted(sample["stages"].items())
                            if abs(level) <= limit and abs(2 * level - d * ch.VREF) > limit]
    return samples


def harmonic_text(fit):
    parts = []
    for harmonic, (index, share) in fit.harmonics().items():
        parts.append(f"{harmonic} (bin {index}) {share:.3f} {math.sqrt(share * fit.residual_power):.3f}")
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="Tone bench")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--bin", type=int, default=TONE_BIN, dest="tone_bin")
    arguments = parser.parse_args()
    corner = ch.Corner()
    points = arguments.points
    cycles = coherent_cycles(arguments.tone_bin, points, points)
    frequency = cycles / points / corner.tclk
    print(f"coherent tone of {points} points in bin {cycles}, {frequency / 1e6:.4f} MHz, "
          f"{AMPLITUDE} V peak, at {1e-6 / corner.tclk:g} MS/s", flush=True)

    # transistors
    plates = stage1_plates(corner.netlist)
    print(f"stage 1 capacitors: {plates['csp']} and the like")
    output = ch.run_deck(corner, "tone", tone_deck(corner, plates, points, cycles))
    edges = ch.parse_edges(output, corner.vdd)
    holds = parse_holds(output)
    check_instants(edges, holds, corner.tclk)
    samples = tone_samples(edges, holds, frequency, points, corner.tclk)

    # every sample, then its errors in LSB
    for n, sample in enumerate(samples):
        stages = sample["stages"]
        print(f"tone {n} edge={sample['edge']} t={sample['t']:.9e} source={sample['source']:.6f} "
              f"slope={sample['slope']:.6e} pin={sample['pin']:.6f} cs={sample['cs']:.6f} "
              f"cf={sample['cf']:.6f} "
              + " ".join(f"d{s}={stages[s][1]}" for s in range(1, ch.STAGES + 1)) + " "
              + " ".join(f"r{s}={stages[s][2]:.6f}" for s in (1, 2, 3))
              + f" code={sample['code']}")
    for n, sample in enumerate(samples):
        print(f"error {n} " + " ".join(f"{name}={sample['errors'][name]:+.4f}" for name in ERRORS))
    beyond = [n for n, sample in enumerate(samples) if sample["beyond"]]
    print(f"decisions beyond the redundancy: {len(beyond)} of {points} samples"
          + "".join(f", sample {n} in stages {samples[n]['beyond']}" for n in beyond))

    # harmonics of each error
    figures = {}
    for name in ERRORS:
        values = [sample["errors"][name] for sample in samples]
        fit = ToneFit(values, cycles)
        rms = math.sqrt(sum(value * value for value in values) / points)
        print(f"{name} error: rms {rms:.3f} LSB, fundamental {fit.amplitude:.3f} LSB peak, "
              f"{fit.residual_rms:.3f} LSB rms after the sine fit")
        print(f"  harmonics (bin, share, LSB rms): {harmonic_text(fit)}")
        figures[f"error_{name}_rms_lsb"] = rms
        figures[f"error_{name}_rest_lsb"] = fit.residual_rms
        for harmonic, (_, share) in fit.harmonics().items():
            if harmonic in REPORTED:
                figures[f"error_{name}_h{harmonic}_lsb"] = math.sqrt(share * fit.residual_power)

    # codes, and the ideal quantiser on the same instants
    codes = fit_codes([sample["code"] for sample in samples], cycles)
    quantiser = fit_codes([ideal_code(sample["source"]) for sample in samples], cycles)
    print(f"codes: amplitude {codes.amplitude:.2f} codes, offset {codes.offset:.2f}, "
          f"{codes.residual_rms:.3f} LSB rms after the sine fit")
    print(f"  harmonics (bin, share, LSB rms): {harmonic_text(codes)}")
    print(f"quantiser alone on the same instants: {quantiser.sinad_db():.2f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for harmonic, (_, share) in codes.harmonics().items():
        print(f"harmonic{harmonic}_share = {share:.4f}")
    print(f"beyond_redundancy = {len(beyond)}")
    print(f"quantiser_sinad_db = {quantiser.sinad_db():.3f}")
    print(f"enob_bits = {codes.enob():.3f}")
    print(f"sinad_db = {codes.sinad_db():.3f}")
    return 0


if __name__ == "__main__":
    ch.run_bench(main, "tone")
