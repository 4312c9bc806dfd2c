"""The sequencer's lines around one read, taken from the include that scripts/phases.py writes.

The block benches of the model repeat one read slot back to back. They take the slot's edges
from the sequencer's own trace, relative to the bus enable's rise in the first read, so that
the blocks see the phases that rtl/seq.sv makes.
"""

import re
from pathlib import Path

SLOT_NS = 400
PWL = re.compile(r"^v(\w+)\s+\w+\s+0\s+pwl\((.*)\)\s*$")


class BadPhases(Exception):
    pass


def highs(text):
    """Each line's high intervals in ns, from the include's PWL sources ({hi} is high)."""
    lines = {}
    for row in text.splitlines():
        match = PWL.match(row.strip())
        if not match or match[1] == "pga":
            continue
        tokens = match[2].split()
        if len(tokens) % 2:
            raise BadPhases(f"odd PWL of {match[1]}")
        intervals, start, level = [], None, False
        for time_text, value in zip(tokens[::2], tokens[1::2]):
            if not time_text.endswith("n"):
                raise BadPhases(f"{match[1]}: time {time_text} is not in ns")
            time = float(time_text[:-1])
            high = value == "{hi}"
            if value not in ("0", "{hi}"):
                raise BadPhases(f"{match[1]}: level {value}")
            if high and not level:
                start = time
            elif level and not high:
                intervals.append((start, time))
            level = high
        if level:
            intervals.append((start, float("inf")))
        lines[match[1]] = intervals
    if "busen_o" not in lines or not lines["busen_o"]:
        raise BadPhases("the include has no bus enable for column 1")
    return lines


def read_slot(text):
    """The high intervals of the read lines around the first read, relative to busen_o's rise.

    The window runs from the pre-selection slot's start to the read slot's end (-400 to +400 ns).
    """
    lines = highs(text)
    zero = lines["busen_o"][0][0]
    window = {}
    for name in ("inprst_o", "rdrst_o", "busen_o", "rdsig_o", "clamp", "ovalid"):
        kept = [(max(begin - zero, -SLOT_NS), min(end - zero, SLOT_NS)) for begin, end in lines.get(name, [])
                if end > zero - SLOT_NS and begin < zero + SLOT_NS]
        if not kept:
            raise BadPhases(f"{name} is never high around the first read")
        window[name] = kept
    return window


def load(path):
    try:
        return read_slot(Path(path).read_text())
    except OSError as error:
        raise BadPhases(f"can't read {path}: {error}") from None


def pwl(intervals, edge_ns=1):
    """A PWL between 0 and {hi} with the given high intervals, sorted and apart."""
    points = ["0n 0"]
    last = 0.0
    for begin, end in sorted(intervals):
        if begin <= last + edge_ns:
            raise BadPhases(f"intervals overlap or touch at {begin} ns")
        points += [f"{begin - edge_ns:g}n 0", f"{begin:g}n {{hi}}", f"{end - edge_ns:g}n {{hi}}", f"{end:g}n 0"]
        last = end
    return "pwl(" + " ".join(points) + ")"
