"""Transfer measurements of the over-range and mismatch records"""

import math

from measure import LSB, MeasureError, level_codes

FULL_SCALE = 0.6
CODES = 256


def is_over(volts):
    return abs(volts) > FULL_SCALE


def ideal_code(volts):
    """Code of the ideal transfer, clipped to the code range."""
    if not math.isfinite(volts):
        raise MeasureError(f"level {volts} is not finite")
    code = math.floor((volts + FULL_SCALE) / LSB)
    return min(max(code, 0), CODES - 1)


def level_errors(volts, codes):
    """Code, ideal code and signed error of each level."""
    if len(volts) != len(codes):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} levels")
    results = []
    for level, code in zip(volts, codes):
        ideal = ideal_code(level)
        results.append((code, ideal, code - ideal))
    return results


def worst_clip_error(volts, codes):
    """Largest error of an over-range level against its clipped code."""
    errors = [abs(error) for level, (_, _, error) in zip(volts, level_errors(volts, codes))
              if is_over(level)]
    if not errors:
        raise MeasureError("no level is over the range")
    return max(errors)


def worst_follower_error(volts, codes):
    """Largest error of an in-range level that follows an over-range one."""
    errors = level_errors(volts, codes)
    followers = [abs(errors[k][2]) for k in range(1, len(volts))
                 if is_over(volts[k - 1]) and not is_over(volts[k])]
    if not followers:
        raise MeasureError("no in-range level follows an over-range one")
    return max(followers)


def sweep_volts():
    """Input of each level of the 32-level sweep, on the centre of its code."""
    return [(code + 0.5) * LSB - FULL_SCALE for code in level_codes()]


def line_fit(codes, volts=None):
    """Offset in LSB at 0 V and gain error in percent, from a least-squares line of code on input.

    Levels whose ideal code is 0 or 255 are left out, because a code clipped there would
    bend the line.
    """
    volts = sweep_volts() if volts is None else volts
    if len(volts) != len(codes):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} levels")
    for value in list(volts) + list(codes):
        if not math.isfinite(value):
            raise MeasureError(f"{value} is not finite")
    pairs = [(level / LSB, code) for level, code in zip(volts, codes)
             if 0 < ideal_code(level) < CODES - 1]
    if len(pairs) < 2:
        raise MeasureError("a line needs two levels inside the range")
    count = len(pairs)
    mean_input = sum(x for x, _ in pairs) / count
    mean_code = sum(c for _, c in pairs) / count
    spread = sum((x - mean_input) ** 2 for x, _ in pairs)
    if spread == 0:
        raise MeasureError("every level is the same")
    slope = sum((x - mean_input) * (c - mean_code) for x, c in pairs) / spread

    # the ideal line passes code 127.5 at 0 V with one code per LSB
    offset = mean_code - slope * mean_input - (CODES - 1) / 2
    return offset, (slope - 1) * 100
