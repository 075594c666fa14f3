#!/usr/bin/env python3
"""Valid flag and codes of the long run that lets valid rise on transistors."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, level_codes  # noqa: E402

# reset is released at clock 2, and valid rises on the 128th rising clk edge after that
EXPECTED_CLOCK = 2.5 + 127
RISE_LINE = re.compile(r"^valid rises at clock (\S+)$")
SAMPLE_LINE = re.compile(r"^sample (\d+) code (\S+) valid (\S+)$")


def read(text):
    rises, samples = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("valid rises"):
            match = RISE_LINE.match(line)
            if not match:
                raise MeasureError(f"unreadable line: {line!r}")
            rises.append(float(match.group(1)))
        elif line.startswith("sample"):
            match = SAMPLE_LINE.match(line)
            if not match:
                raise MeasureError(f"unreadable line: {line!r}")
            samples[int(match.group(1))] = (round(float(match.group(2))), float(match.group(3)))
    if len(rises) != 1 or sorted(samples) != list(range(8)):
        raise MeasureError("valid rise or samples missing")
    return rises[0], [samples[k] for k in range(8)]


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if len(sys.argv) < 2 else sys.argv[1]
    try:
        with open(log) as handle:
            rise, samples = read(handle.read())
    except (OSError, MeasureError) as problem:
        print(f"valid_post: {problem}", file=sys.stderr)
        return 1
    errors = 0
    if abs(rise - EXPECTED_CLOCK) > 0.1:
        print(f"valid rose at clock {rise:.2f}, expected {EXPECTED_CLOCK:.2f}")
        errors += 1
    worst = 0
    for k, ((code, valid), want) in enumerate(zip(samples, level_codes())):
        print(f"level {k}  ideal {want:3d}  code {code:3d}  valid {valid:.2f}")
        worst = max(worst, abs(code - want))
        if valid < 0.5:
            errors += 1
    print(f"valid_errors = {errors}")
    print(f"code_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
