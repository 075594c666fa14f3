#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, then SNDR and DNL of the model."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
import model_runs  # noqa: E402
from measure import LSB, MeasureError, code_density, sndr_db  # noqa: E402

# tracking tone, 7/16 of fs, which visits sixteen evenly spaced phases
TRACK_SAMPLES = 16
TRACK_AMPLITUDE = 0.59
# clocks before the first counted sample, by mode: the run starts from the operating point,
# and at ss_cold in the 0.5 MS/s mode the comparators of stage 2 decide from the eighth
# clock on, while amplifier 1's switched-capacitor CMFB, refreshed once a clock, settles
WARM_EDGES = {0: 3, 1: 12}

# SNDR tone, 511/1024 of fs, just inside full scale
SNDR_POINTS = 1024
SNDR_BIN = 511
SNDR_AMPLITUDE = 0.599

# ramp for code density, 32 samples a code
RAMP_STEP = LSB / 32


def tone_at(amplitude, frequency, time):
    phase = 2 * math.pi * frequency * time
    return amplitude * math.sin(phase), amplitude * 2 * math.pi * frequency * math.cos(phase)


def stage_run(corner):
    """Tracking tone through the whole analog pipeline; every stage's points."""
    frequency = 7 / 16 / corner.tclk
    half = TRACK_AMPLITUDE / 2
    source = (f"vinp_src vinp_src 0 sin(0.9 {half} {frequency} 0 0 0)\n"
              f"vinn_src vinn_src 0 sin(0.9 {-half} {frequency} 0 0 0)")
    warm = WARM_EDGES[corner.slow]
    clocks = warm + TRACK_SAMPLES + 2
    output = ch.run_deck(corner, "stages", ch.stage_deck(corner, source, clocks))
    edges = ch.parse_edges(output, corner.vdd)
    inputs, slopes = [], []
    for k, edge in enumerate(edges):
        level, slope = tone_at(TRACK_AMPLITUDE, frequency, edge["odd_t"])
        counted = warm <= k < warm + TRACK_SAMPLES
        inputs.append(level if counted else None)
        slopes.append(slope)
    points = ch.stage_points(edges, inputs)
    stage1_slopes = [slopes[k] for (_, _, _, k) in points[1]]
    if len(points[1]) != TRACK_SAMPLES:
        raise MeasureError(f"{len(points[1])} tracked samples, not {TRACK_SAMPLES}")
    carries = {stage: [ch.carried(edges, stage, k) for (_, _, _, k) in points[stage]]
               for stage in points}
    return points, stage1_slopes, carries


def noise_run(corner):
    """Input-referred thermal noise of each stage, estimated from .noise."""
    with open(os.path.join(ch.ROOT, "benches/model/noise.cir")) as handle:
        body = handle.read()
    deck = ch.deck_head(corner, "Thermal noise of the sampling networks and amplifiers")
    deck += f".param slow={corner.slow}\n" + body
    found = ch.figures(ch.run_deck(corner, "noise", deck),
                       ["noise_stage1_v", "noise_stage2_v", "noise_pair_v"])
    noise = {1: found["noise_stage1_v"], 2: found["noise_stage2_v"]}
    for stage in range(3, ch.STAGES + 1):
        noise[stage] = found["noise_pair_v"]
    return noise


def main():
    corner = ch.Corner()
    ratios = ch.core_ratios(corner)
    pair = ch.pair_ratio(corner)
    for stage in range(3, ch.STAGES + 1):
        ratios[stage] = pair

    # stage transfers and stage 1's tracking
    points, slopes, carries = stage_run(corner)
    stages = {}
    for stage in range(1, ch.STAGES + 1):
        # an even stage's amplifier last held the odd stage's residue of the same sample, which
        # is the even stage's own input and already in its gain, so only odd stages carry
        stages[stage] = ch.fit_stage(points[stage], ratios[stage], slopes if stage == 1 else None,
                                     carries=carries[stage] if stage % 2 else None)
        print(ch.stage_line(stage, ratios[stage], stages[stage], len(points[stage])))
    # a decision that leaves the residue outside +-Vref is beyond what redundancy corrects
    beyond = sum(1 for level, d, _, _ in points[1] if abs(2 * level - d * ch.VREF) > ch.VREF + 2 * LSB)
    print(f"stage 1 decisions beyond the redundancy: {beyond} of {len(points[1])}")
    tracking = {name: stages[1][name] for name in ("delay0", "delay1", "delay2")}
    print("stage 1 tracking delay: {:.4f} ns {:+.4f} ns/V {:+.4f} ns/V2".format(
        *(tracking[name] * 1e9 for name in ("delay0", "delay1", "delay2"))))

    # comparators and noise
    comparator = ch.comparator_offset(corner)
    print("comparator offset {:.2f} mV, memory {:+.2f} mV, threshold {:.2f} mV".format(
        *(value * 1e3 for value in comparator)))
    noise = noise_run(corner)
    print("stage noise, input-referred: " + ", ".join(f"{noise[s] * 1e6:.1f} uV" for s in noise))

    # model against the sixteen tracked samples of stage 1
    values = model_runs.parameters(corner.vdd, ratios, stages, comparator, noise, tracking)
    quiet = model_runs.parameters(corner.vdd, ratios, stages, comparator, None, tracking)
    params = os.path.join(corner.folder, "model.params")
    quiet_params = os.path.join(corner.folder, "model_quiet.params")
    model_runs.write_parameters(params, values)
    model_runs.write_parameters(quiet_params, quiet)
    worst = 0.0
    for (level, d, residue, _), slope, carry in zip(points[1], slopes, carries[1]):
        fitted = stages[1]
        sampled = level - (tracking["delay0"] + tracking["delay1"] * level
                           + tracking["delay2"] * level * level) * slope
        ideal = 2 * sampled - d * ch.VREF
        model = (fitted["gain"] * ((1 + ratios[1]) * sampled - ratios[1] * d * fitted["reference"])
                 + fitted["offset"] + fitted["compression"] * ideal ** 3 + fitted["carry"] * carry)
        worst = max(worst, abs(model - residue) / 2 / LSB)

    # SNDR at 511/1024 of fs with noise
    frequency = SNDR_BIN / SNDR_POINTS / corner.tclk
    tone = [tone_at(SNDR_AMPLITUDE, frequency, n * corner.tclk) for n in range(SNDR_POINTS)]
    codes = model_runs.run_model(corner.folder, "sndr", params, tone)
    sndr = sndr_db(codes, SNDR_BIN)

    # code density on a slow ramp, noise off
    steps = int(round((1.2 + 4 * LSB) / RAMP_STEP))
    ramp = [(-0.6 - 2 * LSB + n * RAMP_STEP, 0.0) for n in range(steps)]
    dnl, inl = code_density(model_runs.run_model(corner.folder, "ramp", quiet_params, ramp))

    with open(os.path.join(corner.folder, "sndr.codes.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    with open(os.path.join(corner.folder, "linearity.txt"), "w") as handle:
        for code, (step, integral) in enumerate(zip(dnl, inl), start=1):
            handle.write(f"{code} {step:.4f} {integral:.4f}\n")

    print(f"inl_lsb = {max(abs(v) for v in inl):.4f}")
    print(f"tracking_diff_lsb = {worst:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {max(abs(v) for v in dnl):.4f}")
    return 0


if __name__ == "__main__":
    ch.run_bench(main, "model")
