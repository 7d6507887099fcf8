"""INL and DNL of a 10-bit sweep, by the endpoint line."""

import math
from pathlib import Path

BITS = 10
CODES = 1 << BITS
SEGMENT = 32


class SweepError(ValueError):
    """A sweep that is truncated, garbled or not monotonic in code."""


def read_sweep(path, codes=None):
    """Read 'code volts' lines (ngspice wrdata) into {code: volts}.

    With codes=None every code 0..1023 must be present exactly once; otherwise exactly the given codes.
    """
    text = Path(path).read_text()
    sweep = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected 'code volts', got {line!r}")
        try:
            code_value, volts = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        code = round(code_value)
        if abs(code_value - code) > 1e-6 or not math.isfinite(volts):
            raise SweepError(f"{path}:{number}: bad point {line!r}")
        if code in sweep:
            raise SweepError(f"{path}:{number}: code {code} repeated")
        sweep[code] = volts
    expected = set(range(CODES)) if codes is None else set(codes)
    if set(sweep) != expected:
        missing = sorted(expected - set(sweep))[:5]
        extra = sorted(set(sweep) - expected)[:5]
        raise SweepError(f"{path}: {len(sweep)} codes, missing {missing}, unexpected {extra}")
    return sweep


def lsb_of(sweep):
    """Endpoint LSB from codes 0 and 1023."""
    if 0 not in sweep or CODES - 1 not in sweep:
        raise SweepError("the sweep lacks an end code")
    lsb = (sweep[CODES - 1] - sweep[0]) / (CODES - 1)
    if not lsb > 0:
        raise SweepError(f"endpoint LSB {lsb} is not positive")
    return lsb


def inl(sweep):
    """INL in LSB of every code against the endpoint line."""
    lsb = lsb_of(sweep)
    return {code: (volts - sweep[0] - code * lsb) / lsb for code, volts in sweep.items()}


def dnl(sweep):
    """DNL in LSB of every step code-1 to code that the sweep holds."""
    lsb = lsb_of(sweep)
    return {code: (sweep[code] - sweep[code - 1]) / lsb - 1.0
            for code in sorted(sweep) if code - 1 in sweep}


def boundary_codes():
    """The codes either side of each coarse boundary, and both ends."""
    codes = {0, CODES - 1}
    for segment in range(1, CODES // SEGMENT):
        codes.update((SEGMENT * segment - 1, SEGMENT * segment))
    return sorted(codes)


def boundary_dnl(sweep):
    """DNL at each coarse boundary, keyed by the first code of the upper segment."""
    steps = dnl(sweep)
    return {SEGMENT * segment: steps[SEGMENT * segment] for segment in range(1, CODES // SEGMENT)}


def worst(values):
    """(key, value) of the largest magnitude; the first such key wins a tie."""
    if not values:
        raise SweepError("nothing to pick from")
    best = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise SweepError(f"{key}: value {value}")
        if best is None or abs(value) > abs(best[1]):
            best = (key, value)
    return best
