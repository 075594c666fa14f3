#!/usr/bin/env python3
"""Write tests/cases/levels.inc, the 32-level input sweep of the convert benches."""

import sys

LSB = 1.2 / 256
LEVELS = 32
EDGE_NS = 1.0
# the level changes this long after the previous sampling edge
SETTLE_NS = 20.0


def level_codes():
    return [round(255 * k / (LEVELS - 1)) for k in range(LEVELS)]


def level_volts(code):
    return (code + 0.5) * LSB - 0.6


# Levels off the code centres that the convert bench fits the model's stage
# transfers to: five in the last clocks of the warm-up and four after the sweep.
WARM_FIT_LEVELS = [-0.55, 0.47, -0.31, 0.22, -0.08]
TAIL_FIT_LEVELS = [0.53, -0.42, 0.33, -0.19]


def pwl_steps(volts, before=(), after=()):
    """PWL points that step to each level in turn, a clock period apart."""
    # times in clock periods after the warm-up, so one file serves both rates
    points = ["0 0"]
    previous = 0.0
    volts = list(before) + list(volts) + list(after)
    for index, level in enumerate(volts):
        k = index - len(before)
        points.append(f"{{(warm{k:+d})*tclk+{SETTLE_NS}n}} {previous:.6f}")
        points.append(f"{{(warm{k:+d})*tclk+{SETTLE_NS + EDGE_NS}n}} {level:.6f}")
        previous = level
    return points


def write_source(out, title, volts, before=(), after=()):
    out.write(f"* {title}\n")
    out.write("* level k is sampled on clk falling edge warm+k+1\n")
    out.write("vlevel level 0 pwl(\n")
    for point in pwl_steps(volts, before, after):
        out.write(f"+ {point}\n")
    out.write("+ )\n")


def main():
    out = sys.stdout if len(sys.argv) < 2 else open(sys.argv[1], "w")
    write_source(out, "32-level sweep on the centre of each code, written by scripts/levels.py",
                 [level_volts(code) for code in level_codes()], WARM_FIT_LEVELS, TAIL_FIT_LEVELS)


if __name__ == "__main__":
    main()
