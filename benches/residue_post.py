#!/usr/bin/env python3
"""Residue error of a residue run, from the records its deck printed."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, parse_residues, residue_error_lsb  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log") if len(sys.argv) < 2 else sys.argv[1]
    try:
        with open(log) as handle:
            records = parse_residues(handle.read())
        errors = [residue_error_lsb(record) for record in records]
    except (OSError, MeasureError) as problem:
        print(f"residue_post: {problem}", file=sys.stderr)
        return 1
    for record, error in zip(records, errors):
        print(f"vin {record['vin'] * 1e3:+8.2f} mV  residue {record['vres'] * 1e3:+8.2f} mV  error {error:+.3f} LSB")
    print(f"error_lsb = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
