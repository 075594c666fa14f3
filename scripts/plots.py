#!/usr/bin/env python3
"""Datasheet plots: model spectrum, DNL and INL, stage 1 residue settling."""

import math
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import spectrum  # noqa: E402

OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
SETTLING_CORNER = "tt"


def run(command):
    print("running " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def model_run():
    """Model bench at typical; returns its run folder."""
    out = os.path.join(OUT, "model")
    run(["signoff", "sim", "signoff/teapipe.toml", "model", "--corner", "tt", "--out", out])
    return os.path.join(out, "spec", "model", "tt")


def plot_spectrum(folder):
    with open(os.path.join(folder, "sndr.codes.txt")) as handle:
        codes = [int(line) for line in handle if line.strip()]
    powers = spectrum(codes)
    peak = max(powers[1:])
    bins = range(1, len(powers))
    levels = [10 * math.log10(max(powers[k], 1e-20) / peak) for k in bins]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([k / len(codes) for k in bins], levels, linewidth=0.8)
    axes.set_xlabel("Frequency (fraction of fs)")
    axes.set_ylabel("Power (dB below the tone)")
    axes.set_ylim(-110, 5)
    axes.set_title("Model output spectrum, 511/1024 of fs, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "model_spectrum.png"))


def plot_linearity(folder):
    codes, dnl, inl = [], [], []
    with open(os.path.join(folder, "linearity.txt")) as handle:
        for line in handle:
            code, step, integral = line.split()
            codes.append(int(code))
            dnl.append(float(step))
            inl.append(float(integral))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(codes, dnl, linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    top.set_title("Model DNL and INL from code density, tt")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "model_linearity.png"))


def plot_settling():
    """Stage 1's residue through its amplify phases, from the residue bench's own deck."""
    out = os.path.join(OUT, "residue")
    run(["signoff", "sim", "signoff/teapipe.toml", "residue", "--corner", SETTLING_CORNER, "--out", out])
    folder = os.path.join(out, "spec", "residue", SETTLING_CORNER)
    decks = [name for name in os.listdir(folder) if name.endswith(".sp") or name.endswith(".cir")]
    if len(decks) != 1:
        raise SystemExit(f"plots: expected one deck in {folder}, found {decks}")
    with open(os.path.join(folder, decks[0])) as handle:
        deck = handle.read()
    data = os.path.join(folder, "settling.txt")
    line = f"wrdata {data} v(xadc.res1p)-v(xadc.res1n) v(xadc.p2a)\n"
    deck = re.sub(r"^tran .*$", lambda match: match.group(0) + "\n" + line, deck, count=1, flags=re.MULTILINE)
    with open(os.path.join(folder, "settling.sp"), "w") as handle:
        handle.write(deck)
    run(["ngspice", "-b", os.path.join(folder, "settling.sp")])
    times, residue, phase = [], [], []
    with open(data) as handle:
        for line in handle:
            fields = line.split()
            times.append(float(fields[0]) * 1e9)
            residue.append(float(fields[1]))
            phase.append(float(fields[3]))
    start, stop = times[-1] - 1000, times[-1]
    chosen = [k for k, t in enumerate(times) if start <= t <= stop]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([times[k] for k in chosen], [residue[k] for k in chosen], linewidth=0.8, label="residue 1")
    axes.plot([times[k] for k in chosen], [phase[k] / 2 for k in chosen], linewidth=0.6, label="p2a / 2")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Volts")
    axes.set_title(f"Stage 1 residue near both thresholds, extracted core, {SETTLING_CORNER}")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "residue_settling.png"))


def main():
    os.makedirs(OUT, exist_ok=True)
    folder = model_run()
    print("plotting the spectrum", flush=True)
    plot_spectrum(folder)
    print("plotting DNL and INL", flush=True)
    plot_linearity(folder)
    print("plotting the residue settling", flush=True)
    plot_settling()
    return 0


if __name__ == "__main__":
    sys.exit(main())
