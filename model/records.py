"""Records too long for CI, on the model: the full transfer curve at 1 mV steps and its best-fit INL.

The run folder holds a model bench's run folders (build/signoff/dauntless_bus after a whole signoff
run, or a signoff sim folder); each corner's model_parameters.json gives one curve.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import channel
from .parameters import Parameters

RESET = 2.2
LEVELS = np.round(np.arange(1.2, 2.2005, 0.001), 4)


class MissingRun(Exception):
    pass


def inl_mv(levels, outputs):
    """Largest distance from the least-squares line, in mV."""
    slope, intercept = np.polyfit(levels, outputs, 1)
    return float(np.max(np.abs(outputs - (slope * levels + intercept))) * 1e3)


def transfer(parameters):
    return channel.cds_out(RESET, LEVELS, 32, parameters)


def parameter_files(folder):
    files = sorted(Path(folder).glob("spec/model/*/model_parameters.json"))
    if not files:
        raise MissingRun(f"no model bench run under {folder}/spec/model")
    return files


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().split("\n\n")[1].strip())
        return 2
    try:
        files = parameter_files(argv[0])
        rows = []
        for path in files:
            try:
                parameters = Parameters.from_dict(json.loads(path.read_text()))
            except (ValueError, TypeError, KeyError) as error:
                raise MissingRun(f"{path} is not a parameter table: {error}") from None
            outputs = transfer(parameters)
            rows.append((path.parent.name, inl_mv(LEVELS, outputs), channel.gain(parameters),
                         (outputs[-1] - 2.0) * 1e3))
    except MissingRun as error:
        print(f"Error: {error}")
        return 1
    print(f"transfer at {len(LEVELS)} levels from {LEVELS[0]} to {LEVELS[-1]} V, reset {RESET} V, code 32 (model)")
    print("corner  inl_mv  gain  black_mv")
    for corner, inl, gain, black in rows:
        print(f"{corner}  {inl:.3f}  {gain:.5f}  {black:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
