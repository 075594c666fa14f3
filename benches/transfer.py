"""Transfer measurements of the over-range and mismatch records and the convert bench"""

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


# Transitions of a slow ramp

def ramp(step, margin):
    """Inputs of a uniform ramp from `margin` volts below the range to as far above it."""
    # start half a step off the LSB grid, so that no sample sits on an ideal transition
    count = int(round((2 * FULL_SCALE + 2 * margin) / step))
    start = -FULL_SCALE - margin + step / 2
    return [start + n * step for n in range(count)]


def ramp_transitions(volts, codes):
    """Level of each transition into codes 1 to 255, in volts, from codes of a uniform ramp.

    A transition lies where the count of codes below it runs out, as in code density,
    so it is placed to half a step.
    """
    if len(volts) != len(codes):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} ramp samples")
    if len(volts) < 2:
        raise MeasureError("a ramp needs two samples")
    for value in volts:
        if not math.isfinite(value):
            raise MeasureError(f"ramp input {value} is not finite")
    step = (volts[-1] - volts[0]) / (len(volts) - 1)
    if step <= 0:
        raise MeasureError("the ramp does not rise")
    for index in range(1, len(volts)):
        if abs(volts[index] - volts[index - 1] - step) > 1e-6 * step:
            raise MeasureError(f"the ramp does not rise evenly at sample {index}")

    # count each code
    counts = [0] * CODES
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"{code!r} is not a code")
        counts[code] += 1
    missing = [code for code in range(CODES) if counts[code] == 0]
    if missing:
        raise MeasureError(f"codes never seen on the ramp: {missing}")

    transitions, below = [], 0
    for code in range(1, CODES):
        below += counts[code - 1]
        transitions.append(volts[0] - step / 2 + below * step)
    return transitions


def transition_fit(transitions):
    """Offset in LSB at 0 V and gain error in percent from the transitions, and the INL of
    transitions 1 to 255 and DNL of codes 1 to 254 after both are removed, in LSB.

    Ideal transition k is at (k - 128) LSB. A least-squares line of transition on k gives
    the converter's gain and offset, and the INL is the residual of each transition.
    """
    if len(transitions) != CODES - 1:
        raise MeasureError(f"{len(transitions)} transitions for {CODES - 1}")
    for value in transitions:
        if not math.isfinite(value):
            raise MeasureError(f"transition {value} is not finite")
    ideal = [code - CODES // 2 for code in range(1, CODES)]
    levels = [value / LSB for value in transitions]

    # line of transition on ideal level
    count = len(levels)
    mean_ideal = sum(ideal) / count
    mean_level = sum(levels) / count
    spread = sum((x - mean_ideal) ** 2 for x in ideal)
    slope = sum((x - mean_ideal) * (y - mean_level) for x, y in zip(ideal, levels)) / spread
    if slope <= 0:
        raise MeasureError(f"the transitions fall with the code (slope {slope:.4g})")
    intercept = mean_level - slope * mean_ideal

    # converter's gain and offset, then what remains
    gain = 1 / slope
    offset = -intercept * gain
    inl = [gain * y + offset - x for x, y in zip(ideal, levels)]
    dnl = [gain * (levels[k + 1] - levels[k]) - 1 for k in range(count - 1)]
    return offset, (gain - 1) * 100, inl, dnl


def fit_resolution(step):
    """Bounds on the error of each figure of transition_fit when every transition is
    off by up to half a ramp step: transition, offset and INL in LSB, gain error in
    percent, DNL in LSB. They hold for a gain near 1.
    """
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"ramp step {step} is not positive")
    half = step / 2 / LSB
    ideal = [code - CODES // 2 for code in range(1, CODES)]
    slope = half * sum(abs(x) for x in ideal) / sum(x * x for x in ideal)
    largest = max(abs(x) for x in ideal)
    return {"transition": half, "offset": half, "gain": 100 * slope,
            "inl": 2 * half + largest * slope, "dnl": 2 * half + slope}
