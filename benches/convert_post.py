#!/usr/bin/env python3
"""Code error of a convert run, from the codes its deck printed."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, code_errors, level_codes, parse_codes, valid_peak  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if len(sys.argv) < 2 else sys.argv[1]
    try:
        with open(log) as handle:
            text = handle.read()
        codes = parse_codes(text)
        errors = code_errors(codes)
        peak = valid_peak(text)
    except (OSError, MeasureError) as problem:
        print(f"convert_post: {problem}", file=sys.stderr)
        return 1
    for index, (want, code, error) in enumerate(zip(level_codes(), codes, errors)):
        print(f"level {index:2d}  ideal {want:3d}  code {code:3d}  error {error:+d}")
    # the sweep ends long before the 128 clocks that hold valid low
    if peak > 0.5:
        print(f"convert_post: valid rose within the sweep (peak {peak})", file=sys.stderr)
        return 1
    print("valid stays low through the sweep")
    print(f"code_error_lsb = {max(abs(error) for error in errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
