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


def parse_fields(line, keys):
    """The 'key=value' numbers after a record line's index; every key in keys must be there."""
    fields = {}
    for item in line.split()[2:]:
        key, _, value = item.partition("=")
        try:
            fields[key] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable value in {line!r}") from None
        if not math.isfinite(fields[key]):
            raise MeasureError(f"{key} is not finite in {line!r}")
    missing = [key for key in keys if key not in fields]
    if missing:
        raise MeasureError(f"line lacks {missing}: {line!r}")
    return fields


def parse_residues(text):
    """Records of the 'residue K vin=.. vres=.. hi=.. lo=.. vref=.. vdd=..' lines."""
    records = []
    for line in text.splitlines():
        if not line.startswith("residue"):
            continue
        match = RESIDUE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable residue line: {line!r}")
        records.append(parse_fields(line.strip(), RESIDUE_KEYS))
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


# Spectrum and linearity of the model's codes

def spectrum(values):
    """Power of each DFT bin up to Nyquist, by a radix-2 FFT."""
    size = len(values)
    if size < 8 or size & (size - 1):
        raise MeasureError(f"{size} points is not a power of two of at least 8")
    data = [complex(value) for value in values]
    bits = size.bit_length() - 1
    data = [data[int(format(k, f"0{bits}b")[::-1], 2)] for k in range(size)]
    span = 2
    while span <= size:
        step = complex(math.cos(-2 * math.pi / span), math.sin(-2 * math.pi / span))
        for start in range(0, size, span):
            twiddle = 1.0
            for k in range(span // 2):
                even, odd = data[start + k], data[start + k + span // 2] * twiddle
                data[start + k], data[start + k + span // 2] = even + odd, even - odd
                twiddle *= step
        span *= 2
    return [abs(data[k]) ** 2 for k in range(size // 2 + 1)]


def sndr_db(codes, tone_bin):
    """SNDR of a coherently sampled tone: the tone's bin against every other bin but DC."""
    for code in codes:
        if not isinstance(code, int) or not 0 <= code <= 255:
            raise MeasureError(f"{code!r} is not a code")
    powers = spectrum(codes)
    if not 0 < tone_bin < len(codes) // 2:
        raise MeasureError(f"tone bin {tone_bin} outside the spectrum")
    signal = powers[tone_bin]
    rest = sum(powers[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("no signal or no noise in the spectrum")
    return 10 * math.log10(signal / rest)


def code_density(codes):
    """DNL and INL of codes 1 to 254 from a slow uniform ramp, in LSB."""
    counts = [0] * 256
    for code in codes:
        if not isinstance(code, int) or not 0 <= code <= 255:
            raise MeasureError(f"{code!r} is not a code")
        counts[code] += 1
    inner = counts[1:255]
    mean = sum(inner) / len(inner)
    if mean < 4:
        raise MeasureError(f"{mean:.1f} samples a code is too few for code density")
    dnl = [count / mean - 1 for count in inner]
    inl, total = [], 0.0
    for value in dnl:
        total += value
        inl.append(total - value / 2)
    return dnl, inl


def valid_peak(text):
    """Highest level of the valid flag in a converter run, from its 'valid peak X' line."""
    peaks = []
    for line in text.splitlines():
        if line.startswith("valid peak"):
            try:
                peaks.append(float(line.split()[2]))
            except (IndexError, ValueError):
                raise MeasureError(f"unreadable valid line: {line!r}") from None
    if len(peaks) != 1 or not math.isfinite(peaks[0]):
        raise MeasureError("valid peak missing or repeated")
    return peaks[0]
