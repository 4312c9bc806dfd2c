"""The production trim of the black level: a binary search on the 6-bit clamp code.

The black level rises by one step (nominally 1 mV, (REFP - REFN)/64) for each code. Each bit is
tried from the top and kept while the level stays at or below the target plus half a step, so the
search ends on the code nearest the target. A level that no code reaches ends at code 0 or 63
and raises TrimOutOfRange, which carries that code.
"""

import math
from dataclasses import dataclass, field

BITS = 6
CODES = 2 ** BITS
MIDDLE = CODES // 2
TARGET = 2.000
STEP = 0.001
# on the test floor each step takes the mean of 16 dark pixels, so the read noise of about 0.26 mV
# rms falls to 65 uV against the half-step decision band
READS_PER_STEP = 16
# a dark read outside this window is not a black level of this channel
PLAUSIBLE = (1.5, 2.5)


class BadReading(Exception):
    pass


class TrimOutOfRange(Exception):
    def __init__(self, code, level):
        side = "above" if code == 0 else "below"
        super().__init__(f"black level {level:.4f} V stays {side} the target at the end code {code}")
        self.code = code
        self.level = level


@dataclass
class Result:
    code: int
    level: float
    reads: list = field(default_factory=list)


def checked(level):
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
        raise BadReading(f"the reading {level!r} is not a number")
    if not PLAUSIBLE[0] <= level <= PLAUSIBLE[1]:
        raise BadReading(f"the reading {level:.4f} V lies outside {PLAUSIBLE[0]} to {PLAUSIBLE[1]} V")
    return float(level)


def search(read, target=TARGET, step=STEP):
    """The code whose black level is nearest the target; read(code) returns the level in volts."""
    reads = []

    def level_at(code):
        level = checked(read(code))
        reads.append((code, level))
        return level

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if level_at(trial) <= target + step / 2:
            code = trial
    known = dict(reads)
    level = known[code] if code in known else level_at(code)
    if code == CODES - 1 and level < target - step / 2:
        raise TrimOutOfRange(code, level)
    if code == 0 and level > target + step / 2:
        raise TrimOutOfRange(code, level)
    return Result(code=code, level=level, reads=reads)


def averaged(read_pixel, count=READS_PER_STEP):
    """A reader for search(): the mean of count dark pixels read at the code."""
    if count < 1:
        raise ValueError("a step needs at least one read")
    return lambda code: sum(checked(read_pixel(code)) for _ in range(count)) / count


def seeded(untrimmed, refn=1.968, refp=2.032, read_code=MIDDLE):
    """The model's black level against code, seeded by one dark read at read_code:
    black(code) = untrimmed + (code - read_code) (REFP - REFN) / 64."""
    checked(untrimmed)
    return lambda code: untrimmed + (code - read_code) * (refp - refn) / CODES
