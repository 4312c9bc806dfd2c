"""Best-fit line through a bench's readings, and the worst reading off it.

The bench writes one file of `name = number` lines: `count = N`, then `x1` .. `xN` (the pixel's
Vsig - Vrst at the input) and `y1` .. `yN` (cds_out as sampled). Every reading must be there and
be a number, or the measurement fails. With --count N the readings are taken from an ngspice log
instead, where only the lines that start with x1 .. xN or y1 .. yN count.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BadReadings(Exception):
    pass


def read(path, count=None):
    values = {}
    text = Path(path).read_text()
    if count is not None:
        if re.search(r"(?mi)^.*\b[xy]\d+\b.*failed!?$", text):
            raise BadReadings(f"{path}: a reading's measure failed")
        wanted = re.compile(rf"^\s*[xy]({'|'.join(str(index) for index in range(1, count + 1))})\s*=")
        text = "\n".join([f"count = {count}"] + [line.split(" at=")[0] for line in text.splitlines() if wanted.match(line)])
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BadReadings(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise BadReadings(f"{path}:{number}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise BadReadings(f"{path}:{number}: {match[1]} is {match[2]}")
        if match[1].lower() in values:
            raise BadReadings(f"{path}:{number}: {match[1]} is given twice")
        values[match[1].lower()] = value
    if "count" not in values:
        raise BadReadings(f"{path}: no count")
    count = values["count"]
    if count != int(count) or count < 3:
        raise BadReadings(f"{path}: count must be a whole number of three or more, not {count:g}")
    points = []
    for index in range(1, int(count) + 1):
        missing = [name for name in (f"x{index}", f"y{index}") if name not in values]
        if missing:
            raise BadReadings(f"{path}: {', '.join(missing)} missing")
        points.append((values[f"x{index}"], values[f"y{index}"]))
    return points


def fit(points):
    """Least-squares line y = offset + gain x, and each point's residual."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BadReadings("every x is the same, so no line can be fitted")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - gain * mean_x
    return offset, gain, [y - (offset + gain * x) for x, y in points]


def worst(residuals):
    return max(residuals, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=["frame", "inl"])
    parser.add_argument("readings", nargs="?", help="default: readings.txt, or run.log with --count, in $SIGNOFF_DIR")
    parser.add_argument("--count", type=int, help="take this many readings from an ngspice log")
    args = parser.parse_intermixed_args(argv)
    default = "run.log" if args.count else "readings.txt"
    path = args.readings or Path(os.environ.get("SIGNOFF_DIR", ".")) / default
    try:
        offset, gain, residuals = fit(read(path, args.count))
    except (BadReadings, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1
    if args.mode == "frame":
        print(f"frame_err_mv = {abs(worst(residuals)) * 1e3:.4f}")
        print(f"frame_gain = {gain:.5f}")
        print(f"frame_offset_v = {offset:.5f}")
    else:
        if gain == 0:
            print("Error: the gain is zero, so nothing refers to the input")
            return 1
        print(f"inl_mv = {abs(worst(residuals)) / abs(gain) * 1e3:.4f}")
        print(f"inl_gain = {gain:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
