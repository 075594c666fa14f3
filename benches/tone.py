"""Sine fit of a coherently sampled tone"""

import math
import re

from measure import MeasureError, parse_fields

HARMONICS = tuple(range(2, 10))
LEAST_POINTS = 16
# a record whose cycle count is off an integer by more than this leaks the tone into every bin
COHERENCE = 1e-6

TONE_LINE = re.compile(r"^tone\s+(\d+)\s+(.*)$")
TONE_KEYS = ("t", "source", "slope", "code")


def coherent_cycles(frequency, rate, points):
    """Whole tone periods in a record of `points` samples, which must visit `points` phases."""
    if points < LEAST_POINTS:
        raise MeasureError(f"{points} points, fewer than {LEAST_POINTS}")
    cycles = frequency * points / rate
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE * max(1, whole):
        raise MeasureError(f"{cycles:.6f} periods in {points} points is not coherent")
    if not 0 < whole < points / 2:
        raise MeasureError(f"{whole} periods in {points} points is outside the first Nyquist zone")
    if math.gcd(whole, points) != 1:
        raise MeasureError(f"{whole} periods in {points} points repeat {math.gcd(whole, points)} times")
    return whole


def folded_bin(harmonic, cycles, points):
    """Bin of a harmonic of the tone in bin `cycles`, folded into the first Nyquist zone."""
    position = harmonic * cycles % points
    return min(position, points - position)


class ToneFit:
    """Offset, cosine and sine terms of a tone at a known bin, and what they leave."""

    def __init__(self, values, cycles):
        points = len(values)
        if points < LEAST_POINTS:
            raise MeasureError(f"{points} points, fewer than {LEAST_POINTS}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"{value!r} is not a sample")
        self.cycles = coherent_cycles(cycles, points, points)
        self.points = points

        # solve the normal equations of offset, cosine and sine
        angles = [2 * math.pi * self.cycles * n / points for n in range(points)]
        rows = [(1.0, math.cos(angle), math.sin(angle)) for angle in angles]
        matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
        vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(3)]
        self.offset, self.cosine, self.sine = solve3(matrix, vector)
        self.residual = [value - (self.offset + self.cosine * c + self.sine * s)
                         for value, (_, c, s) in zip(values, rows)]

    @property
    def amplitude(self):
        return math.hypot(self.cosine, self.sine)

    @property
    def phase(self):
        """Phase in radians of amplitude * sin(2 pi cycles n / points + phase)."""
        return math.atan2(self.cosine, self.sine)

    @property
    def residual_power(self):
        return sum(value * value for value in self.residual) / self.points

    @property
    def residual_rms(self):
        return math.sqrt(self.residual_power)

    def sinad_db(self):
        signal = self.amplitude ** 2 / 2
        if signal <= 0 or self.residual_power <= 0:
            raise MeasureError("no tone or no residual to compare")
        return 10 * math.log10(signal / self.residual_power)

    def enob(self):
        return (self.sinad_db() - 1.76) / 6.02

    def bin_share(self, index):
        """Share of the residual power in one bin of the first Nyquist zone."""
        total = sum(value * value for value in self.residual)
        if total <= 0:
            raise MeasureError("the residual is zero")
        real = sum(value * math.cos(2 * math.pi * index * n / self.points) for n, value in enumerate(self.residual))
        imaginary = sum(value * math.sin(2 * math.pi * index * n / self.points)
                        for n, value in enumerate(self.residual))
        power = (real * real + imaginary * imaginary) / self.points
        # a bin below Nyquist holds its mirror image as well
        if 0 < index < self.points / 2:
            power *= 2
        return power / total

    def harmonics(self):
        """Folded bin and share of the residual power of harmonics 2 to 9."""
        found = {}
        for harmonic in HARMONICS:
            index = folded_bin(harmonic, self.cycles, self.points)
            found[harmonic] = (index, self.bin_share(index))
        return found


def solve3(matrix, vector):
    """Gaussian elimination with partial pivoting of a small system."""
    size = len(vector)
    matrix = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise MeasureError("the sine fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for r in range(size):
            if r != column:
                scale = matrix[r][column] / matrix[column][column]
                matrix[r] = [a - scale * b for a, b in zip(matrix[r], matrix[column])]
    return [matrix[i][size] / matrix[i][i] for i in range(size)]


def fit_codes(codes, cycles):
    """Sine fit of converter codes, each an integer from 0 to 255."""
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
            raise MeasureError(f"{code!r} is not a code")
    return ToneFit(codes, cycles)


def parse_tone_lines(text):
    """Samples of the tone bench, from its 'tone K t=.. source=.. slope=.. code=..' lines."""
    samples = {}
    for line in text.splitlines():
        if not line.startswith("tone "):
            continue
        match = TONE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable tone line: {line!r}")
        fields = parse_fields(line.strip(), TONE_KEYS)
        index = int(match.group(1))
        if index in samples:
            raise MeasureError(f"tone sample {index} appears twice")
        code = fields["code"]
        if code != round(code) or not 0 <= code <= 255:
            raise MeasureError(f"tone sample {index} has code {code}")
        fields["code"] = int(code)
        samples[index] = fields
    if not samples or sorted(samples) != list(range(len(samples))):
        raise MeasureError("tone samples missing")
    return [samples[k] for k in range(len(samples))]
