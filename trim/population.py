"""The trim's yield over a large mismatch population, on the model.

The black bench's runs in RUN_FOLDER give, for each mismatch sample, the untrimmed black level at
27 C and 3.3 V and the trimmed level at each temperature and supply. Their spread sets a normal
population: the untrimmed offset, and for each condition the drift of the trimmed level from its
value at 27 C and 3.3 V. Each drawn part is trimmed by the production search on the model, and
counts toward the yield when it stays within the limit at every condition. Drifts are drawn
independently for each condition, which spreads a part's worst case wider than correlated drifts.
The points of one sample must agree on the code (--codes checks only that).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import search

FOLDER = re.compile(r"^tt_temp_([0-9.]+)_vdd_([0-9.]+)_sample_(\d+)$")
LIMIT_MV = 2.5
STRETCH_MV = 1.5


class MissingRun(Exception):
    pass


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise MissingRun(f"expected one {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MissingRun(f"{name} is not a number: {found[0]}") from None


def read_runs(folder):
    """{(temp, vdd): {sample: (untrimmed_mv, trimmed_mv)}} from the black bench's run folders."""
    runs = {}
    for path in sorted(Path(folder).glob("spec/black/*/command.log")):
        match = FOLDER.match(path.parent.name)
        if not match:
            continue
        text = path.read_text()
        condition = (float(match[1]), float(match[2]))
        runs.setdefault(condition, {})[int(match[3])] = (figure(text, "untrimmed_signed_mv"),
                                                        figure(text, "trimmed_signed_mv"))
    if (27.0, 3.3) not in runs or len(runs) < 2:
        raise MissingRun(f"no black runs at 27 C, 3.3 V and another condition under {folder}/spec/black")
    return runs


def codes(folder):
    """{sample: code} over the black bench's runs; the points of one sample must agree, since each
    run finds its own trim from its own untrimmed read at 27 C and 3.3 V."""
    found = {}
    for path in sorted(Path(folder).glob("spec/black/*/command.log")):
        match = FOLDER.match(path.parent.name)
        if not match:
            continue
        code = figure(path.read_text(), "trim_code")
        sample = int(match[3])
        found.setdefault(sample, {})[path.parent.name] = code
    if not found:
        raise MissingRun(f"no black runs under {folder}/spec/black")
    for sample, points in sorted(found.items()):
        if len(set(points.values())) != 1:
            listed = ", ".join(f"{name} {code:g}" for name, code in sorted(points.items()))
            raise MissingRun(f"the points of sample {sample} disagree on the trim code: {listed}")
    return {sample: int(next(iter(points.values()))) for sample, points in found.items()}, \
        sum(len(points) for points in found.values())


def spread(runs):
    """Mean and deviation of the untrimmed offset and of each condition's drift, in mV."""
    home = runs[(27.0, 3.3)]
    untrimmed = np.array([home[sample][0] for sample in sorted(home)])
    drifts = {}
    for condition, samples in sorted(runs.items()):
        shared = sorted(set(samples) & set(home))
        if len(shared) < 3:
            raise MissingRun(f"{condition} shares fewer than 3 samples with 27 C, 3.3 V")
        drift = np.array([samples[sample][1] - home[sample][1] for sample in shared])
        drifts[condition] = (float(drift.mean()), float(drift.std(ddof=1)))
    return (float(untrimmed.mean()), float(untrimmed.std(ddof=1))), drifts


def population(offset, drifts, count, seed):
    """Worst trimmed level of each drawn part over the conditions, in mV, and the out-of-range count."""
    generator = np.random.default_rng(seed)
    untrimmed = generator.normal(offset[0], offset[1], count)
    worst = np.zeros(count)
    out_of_range = 0
    residual = np.empty(count)
    for index, level in enumerate(untrimmed):
        try:
            code = search.search(search.seeded(search.TARGET + level * 1e-3)).code
        except search.TrimOutOfRange as error:
            code, out_of_range = error.code, out_of_range + 1
        residual[index] = level + (code - search.MIDDLE) * search.STEP * 1e3
    for mean, deviation in drifts.values():
        worst = np.maximum(worst, np.abs(residual + generator.normal(mean, deviation, count)))
    return worst, out_of_range


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run")
    parser.add_argument("--count", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--codes", action="store_true", help="only check that each sample's points agree on the code")
    args = parser.parse_args(argv)
    if args.codes:
        try:
            found, points = codes(args.run)
        except (MissingRun, OSError) as error:
            print(f"Error: {error}")
            return 1
        print(f"trim codes agree over {points} black runs: " +
              ", ".join(f"sample {sample} code {code}" for sample, code in sorted(found.items())))
        return 0
    try:
        offset, drifts = spread(read_runs(args.run))
    except (MissingRun, OSError) as error:
        print(f"Error: {error}")
        return 1
    worst, out_of_range = population(offset, drifts, args.count, args.seed)
    print(f"untrimmed offset: mean {offset[0]:+.3f} mV, deviation {offset[1]:.3f} mV")
    for (temp, vdd), (mean, deviation) in drifts.items():
        print(f"drift at {temp:g} C, {vdd:g} V: mean {mean:+.3f} mV, deviation {deviation:.3f} mV")
    print(f"parts drawn = {args.count} (seed {args.seed}), out of the code's range = {out_of_range}")
    print(f"yield within {LIMIT_MV} mV = {np.mean(worst <= LIMIT_MV) * 100:.3f} %")
    print(f"yield within {STRETCH_MV} mV = {np.mean(worst <= STRETCH_MV) * 100:.3f} %")
    print(f"worst part = {worst.max():.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
