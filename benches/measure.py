"""Measurements of the convert and residue benches."""

import math
import re

LSB = 1.2 / 256
LEVELS = 32

SAMPLE_LINE = re.compile(r"^sample\s+(\d+)\s+code\s+(\S+)\s*$")
RESIDUE_LINE = re.compile(r"^residue\s+(\d+)\s+(.*)$")
RESIDUE_KEYS = ("vin", "vres", "hi", "lo", "vref", "vdd")


class MeasureError(Exception):
    """Raised for a missing, garbled or incomplete bench output."""


def level_codes():
    return [round(255 * k / (LEVELS - 1)) for k in range(LEVELS)]


def parse_codes(text):
    """Codes of the 32 levels, from the 'sample K code C' lines of a run log."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable sample line: {line!r}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable code in {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"sample {index} is not finite")
        code = round(value)
        # dac_bridge levels are exact, so anything off an integer is a broken read
        if abs(value - code) > 0.01 or not 0 <= code <= 255:
            raise MeasureError(f"sample {index} reads {value}, not a code")
        if index in codes:
            raise MeasureError(f"sample {index} appears twice")
        codes[index] = code
    missing = [k for k in range(LEVELS) if k not in codes]
    if missing:
        raise MeasureError(f"samples missing: {missing}")
    return [codes[k] for k in range(LEVELS)]


def code_errors(codes):
    """Signed error of each code against the centre code of its level."""
    ideal = level_codes()
    if len(codes) != len(ideal):
        raise MeasureError(f"{len(codes)} codes for {len(ideal)} levels")
    return [code - want for code, want in zip(codes, ideal)]


def worst_code_error(codes):
    return max(abs(error) for error in code_errors(codes))


def parse_residues(text):
    """Records of the 'residue K vin=.. vres=.. hi=.. lo=.. vref=.. vdd=..' lines."""
    records = []
    for line in text.splitlines():
        if not line.startswith("residue"):
            continue
        match = RESIDUE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable residue line: {line!r}")
        fields = {}
        for item in match.group(2).split():
            key, _, value = item.partition("=")
            try:
                fields[key] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable value in {line!r}") from None
            if not math.isfinite(fields[key]):
                raise MeasureError(f"{key} is not finite in {line!r}")
        missing = [key for key in RESIDUE_KEYS if key not in fields]
        if missing:
            raise MeasureError(f"residue line lacks {missing}: {line!r}")
        records.append(fields)
    if not records:
        raise MeasureError("no residue lines")
    return records


def latched_decision(record):
    """Stage decision from the DAC controls that the comparators drove."""
    high = record["hi"] > record["vdd"] / 2
    low = record["lo"] > record["vdd"] / 2
    if high and low:
        raise MeasureError(f"both DAC controls high: {record}")
    return 1 if high else -1 if low else 0


def residue_error_lsb(record):
    """Residue error referred to the input, in LSB, signed."""
    decision = latched_decision(record)
    ideal = 2 * record["vin"] - decision * record["vref"]
    return (record["vres"] - ideal) / 2 / LSB


def worst_residue_error(records):
    return max(abs(residue_error_lsb(record)) for record in records)
