#!/usr/bin/env python3
"""Codes of an over-range run against the clipped ideal transfer"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
from measure import MeasureError, parse_codes  # noqa: E402
from transfer import level_errors, worst_clip_error, worst_follower_error  # noqa: E402
from overrange_levels import level_volts  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if len(sys.argv) < 2 else sys.argv[1]
    volts = level_volts()
    try:
        with open(log) as handle:
            codes = parse_codes(handle.read())
        errors = level_errors(volts, codes)
        clip = worst_clip_error(volts, codes)
        follower = worst_follower_error(volts, codes)
    except (OSError, MeasureError) as problem:
        print(f"overrange_post: {problem}", file=sys.stderr)
        return 1

    # list every level, then the two figures
    for index, (level, (code, ideal, error)) in enumerate(zip(volts, errors)):
        print(f"level {index:2d}  vin {level:+.6f}  ideal {ideal:3d}  code {code:3d}  error {error:+d}")
    print(f"clip_error_lsb = {clip}")
    print(f"follower_error_lsb = {follower}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
