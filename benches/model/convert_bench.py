#!/usr/bin/env python3
"""Convert bench: the whole converter on 32 DC levels, and the model on the same levels."""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import characterise as ch  # noqa: E402
import model_runs  # noqa: E402
from levels import TAIL_FIT_LEVELS, WARM_FIT_LEVELS, level_volts  # noqa: E402
from measure import MeasureError, code_errors, level_codes, parse_codes, valid_peak  # noqa: E402
import transfer  # noqa: E402

DECK = "benches/convert.sp"
FIXTURE = "benches/converter.inc"
LEVELS = "tests/cases/levels.inc"
# name of the transistor run: its deck and ngspice log in the run's folder, which records read
RUN = "convert"
WARM = 8
CLOCKS = WARM + 40

# ramp of the fitted model, 32 samples a code, far enough past both ends for a few LSB of offset
RAMP_STEP = transfer.LSB / 32
RAMP_MARGIN = 8 * transfer.LSB


def transistor_deck(corner):
    """The convert deck with signoff's netlists first and the fixture written out."""
    ch.check_no_redefinition(corner, [DECK, FIXTURE, LEVELS])
    with open(os.path.join(ch.ROOT, DECK)) as handle:
        body = handle.read().split("\n", 1)[1]
    with open(os.path.join(ch.ROOT, FIXTURE)) as handle:
        fixture = handle.read()
    # d_cosim does not expand $ROOT, so the path is written out
    fixture = fixture.replace("$ROOT", ch.ROOT)
    fixture = fixture.replace(f".include {LEVELS}", f".include {os.path.join(ch.ROOT, LEVELS)}")
    if f".include {FIXTURE}" not in body or "$ROOT" in fixture:
        raise MeasureError(f"{DECK} no longer includes {FIXTURE} as expected")
    body = body.replace(f".include {FIXTURE}", fixture)
    if f"warm={WARM}" not in body or f"(warm+{CLOCKS - WARM})*tclk" not in body:
        raise MeasureError(f"{DECK} changed its warm-up or length")
    save, control = ch.edge_probes(corner, CLOCKS)
    body = body.replace(".control", save + ".control", 1)
    body = re.sub(r"^\.endc", control.replace("\\", "\\\\") + ".endc", body, count=1, flags=re.MULTILINE)
    head = ch.deck_head(corner, "Whole converter, 32 DC levels at 4 MS/s")
    return head + ".options klu\n" + body


def fit_inputs(edges):
    """Stage 1's input at each edge, for the levels off the code centres only."""
    inputs = [None] * len(edges)
    for j, level in enumerate(WARM_FIT_LEVELS):
        inputs[WARM - len(WARM_FIT_LEVELS) + j] = level
    for j, level in enumerate(TAIL_FIT_LEVELS):
        inputs[WARM + 32 + j] = level
    return inputs


def main():
    corner = ch.Corner()
    if corner.slow:
        raise MeasureError("the convert bench runs at 4 MS/s")

    # transistors
    output = ch.run_deck(corner, RUN, transistor_deck(corner))
    codes = parse_codes(output)
    errors = code_errors(codes)
    power = ch.figures(output, ["power_uw"])["power_uw"]
    peak = valid_peak(output)
    if peak > 0.5:
        raise MeasureError(f"valid rose within the sweep (peak {peak})")
    print("valid stays low through the sweep")

    # stage transfers from the levels off the code centres, comparators, capacitors
    edges = ch.parse_edges(output, corner.vdd)
    points = ch.stage_points(edges, fit_inputs(edges))
    ratios = ch.core_ratios(corner)
    for stage in range(3, ch.STAGES + 1):
        ratios[stage] = ch.pair_ratio(corner)
    stages = {}
    for stage in range(1, ch.STAGES + 1):
        # nine levels hold three terms; a cubic fitted to them misplaced the end codes
        stages[stage] = ch.fit_stage(points[stage], ratios[stage], compression=False)
        print(ch.stage_line(stage, ratios[stage], stages[stage], len(points[stage])))
    comparator = ch.comparator_offset(corner)
    print("comparator offset {:.2f} mV, memory {:+.2f} mV, threshold {:.2f} mV".format(
        *(value * 1e3 for value in comparator)))

    # model on the same 32 levels, noiseless
    params = os.path.join(corner.folder, "model.params")
    model_runs.write_parameters(params, model_runs.parameters(corner.vdd, ratios, stages, comparator))
    levels = [(level_volts(code), 0.0) for code in level_codes()]
    model = model_runs.run_model(corner.folder, "levels", params, levels)

    worst = 0
    for index, (want, code, error, predicted) in enumerate(zip(level_codes(), codes, errors, model)):
        worst = max(worst, abs(predicted - code))
        print(f"level {index:2d}  ideal {want:3d}  code {code:3d}  error {error:+d}  model {predicted:3d}")
    print(f"power_uw = {power:.4g}")
    print(f"code_error_lsb = {max(abs(error) for error in errors)}")
    print(f"model_diff_lsb = {worst}")

    # gain, offset and linearity of the fitted model from its transitions on a slow ramp
    volts = transfer.ramp(RAMP_STEP, RAMP_MARGIN)
    ramp_codes = model_runs.run_model(corner.folder, "ramp", params, [(level, 0.0) for level in volts])
    transitions = transfer.ramp_transitions(volts, ramp_codes)
    offset, gain, inl, dnl = transfer.transition_fit(transitions)
    write_transitions(os.path.join(corner.folder, "transitions.txt"), transitions, inl, dnl)
    bounds = transfer.fit_resolution(RAMP_STEP)
    print("transfer of the model fitted to this run, whose codes match the transistors' "
          "within model_diff_lsb")
    print("ramp of {:.4g} LSB a step: transitions within {:.3f} LSB, gain error within {:.3f}%, "
          "offset within {:.3f} LSB, INL within {:.3f} LSB, DNL within {:.3f} LSB".format(
              RAMP_STEP / transfer.LSB, bounds["transition"], bounds["gain"], bounds["offset"],
              bounds["inl"], bounds["dnl"]))
    print(f"gain_error_pct = {gain:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"inl_fit_lsb = {max(abs(value) for value in inl):.4f}")
    print(f"dnl_fit_lsb = {max(abs(value) for value in dnl):.4f}")
    return 0


def write_transitions(path, transitions, inl, dnl):
    with open(path, "w") as handle:
        handle.write("# written by benches/model/convert_bench.py from the fitted model's ramp\n")
        handle.write("# code, transition into it (V), INL and DNL after offset and gain (LSB)\n")
        for code, (level, integral) in enumerate(zip(transitions, inl), start=1):
            step = f"{dnl[code - 1]:.4f}" if code <= len(dnl) else "-"
            handle.write(f"{code} {level:.7f} {integral:.4f} {step}\n")


if __name__ == "__main__":
    ch.run_bench(main, "convert")
