#!/usr/bin/env python3
"""Level list of the over-range bench"""

import sys

from levels import level_volts as code_volts, write_source

OVER_RANGE = [0.65, -0.65, 0.7, -0.7]
MID_SCALE = 128
# codes just past the stage 1 thresholds at +-150 mV
ABOVE_THRESHOLD = 160
BELOW_THRESHOLD = 95
# codes near the far end, so the residue swings fully between the samples
NEAR_BOTTOM = 8
NEAR_TOP = 247


# follower kinds, each after every over-range level in turn
FOLLOWERS = [
    ("mid-scale", lambda over: MID_SCALE),
    ("above the upper threshold", lambda over: ABOVE_THRESHOLD),
    ("below the lower threshold", lambda over: BELOW_THRESHOLD),
    ("far end, opposite the over-range side", lambda over: NEAR_BOTTOM if over > 0 else NEAR_TOP),
]


def levels():
    """Input of each level and, for a follower, the name of its kind."""
    listed = []
    for kind, code in FOLLOWERS:
        for over in OVER_RANGE:
            listed += [(over, None), (round(code_volts(code(over)), 6), kind)]
    return listed


def level_volts():
    return [volts for volts, _ in levels()]


def main():
    print(f"writing {len(level_volts())} over-range levels", file=sys.stderr)
    out = sys.stdout if len(sys.argv) < 2 else open(sys.argv[1], "w")
    write_source(out, "Over-range levels, written by scripts/overrange_levels.py", level_volts())


if __name__ == "__main__":
    main()
