"""Parameter files and Icarus runs of the real-number model."""

import math
import os
import subprocess

from characterise import ROOT, STAGES, VREF, MeasureError

SOURCES = ["benches/model/model_run.sv", "model/teapipe_model.sv",
           "rtl/teapipe_logic.sv", "rtl/teapipe_correct.sv"]

# the code of sample n is the output seen after rising edge n + 4 of model_run
LATENCY_LINES = 4

# seed of the model's thermal noise
NOISE_SEED = 2718


def parameters(vdd, ratios, stages, comparator, noise=None, tracking=None):
    """Model parameters as name/value pairs."""
    # the amplifiers' outputs saturate about 25 mV from each rail
    comparator_offset, memory, threshold = comparator
    values = {"vref": VREF, "clip": vdd - 0.05, "seed": NOISE_SEED, "memory": memory}
    for stage in range(1, STAGES + 1):
        fitted = stages[stage]
        values[f"gain_{stage}"] = fitted["gain"]
        values[f"ratio_{stage}"] = ratios[stage]
        values[f"reference_{stage}"] = fitted["reference"]
        values[f"offset_{stage}"] = fitted["offset"]
        values[f"compression_{stage}"] = fitted["compression"]
        values[f"carry_{stage}"] = fitted.get("carry", 0.0)
        values[f"thresh_hi_{stage}"] = threshold + comparator_offset
        values[f"thresh_lo_{stage}"] = -threshold + comparator_offset
        values[f"noise_{stage}"] = 0.0 if noise is None else noise[stage]
    values["flash_low"] = -2 * threshold + comparator_offset
    values["flash_mid"] = comparator_offset
    values["flash_high"] = 2 * threshold + comparator_offset
    if tracking is not None:
        for name in ("delay0", "delay1", "delay2"):
            values[name] = tracking[name]
    return values


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is {value}")
            handle.write(f"{name} {value:.9g}\n")


def compile_model(folder):
    binary = os.path.join(folder, "model_run.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, name, params_path, samples):
    """Codes of the model and logic for (vin, slope) samples, one a clock."""
    binary = compile_model(folder)
    stimulus = os.path.join(folder, f"{name}.stimulus")
    codes_path = os.path.join(folder, f"{name}.codes")
    with open(stimulus, "w") as handle:
        for level, slope in samples:
            handle.write(f"{level:.9g} {slope:.9g}\n")
    print(f"running the model: {name}, {len(samples)} samples", flush=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params_path}",
                             f"+stimulus={stimulus}", f"+codes={codes_path}"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "model_run:" not in result.stdout or "fatal" in result.stdout.lower():
        raise MeasureError(f"model run {name} failed: {result.stdout.strip()} {result.stderr.strip()}")
    with open(codes_path) as handle:
        lines = handle.read().split()
    try:
        codes = [int(line) for line in lines]
    except ValueError:
        raise MeasureError(f"model run {name} wrote a code that is not a number") from None
    codes = codes[LATENCY_LINES:LATENCY_LINES + len(samples)]
    if len(codes) != len(samples):
        raise MeasureError(f"model run {name} gave {len(codes)} codes for {len(samples)} samples")
    return codes
