#!/usr/bin/env python3
"""Write benches/levels.inc, the 32-level input sweep of the convert benches."""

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


def pwl_points():
    # times in clock periods after the warm-up, so one file serves both rates
    points = ["0 0"]
    for k, code in enumerate(level_codes()):
        start = f"{{(warm+{k})*tclk+{SETTLE_NS}n}}"
        ramp = f"{{(warm+{k})*tclk+{SETTLE_NS + EDGE_NS}n}}"
        previous = 0.0 if k == 0 else level_volts(level_codes()[k - 1])
        points.append(f"{start} {previous:.6f}")
        points.append(f"{ramp} {level_volts(code):.6f}")
    return points


def main():
    out = sys.stdout if len(sys.argv) < 2 else open(sys.argv[1], "w")
    out.write("* 32-level sweep, written by scripts/levels.py\n")
    out.write("* level k is sampled on clk falling edge warm+k+1, on the centre of its code\n")
    out.write("vlevel level 0 pwl(\n")
    for point in pwl_points():
        out.write(f"+ {point}\n")
    out.write("+ )\n")


if __name__ == "__main__":
    main()
