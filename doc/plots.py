"""The datasheet's plots, drawn from the outputs of a signoff run."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linefit  # noqa: E402
import noise  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# the steps of benches/settle.inc: each edge's start and the time its final value is read
EDGES = {"rising": (400e-9, 795e-9), "falling": (800e-9, 1195e-9)}
LOOPS = {"dual": "settle_dual.txt", "single": "settle_single.txt"}
SETTLE_CORNERS = ["tt", "ss_hot"]
SETTLED_MV = 1.0

INL_COUNT = 11

BLACK_LIMIT_MV = 2.5
BLACK_STRETCH_MV = 1.5
BLACK_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)"
                          r"(?:_sample_(?P<sample>[0-9]+))?$")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

SPECTRUM = "weighted_spectrum.txt"

PLOTS = ["settle", "inl", "black", "noise"]


class BadRun(Exception):
    pass


def corner_order(name):
    return (CORNERS.index(name), name) if name in CORNERS else (len(CORNERS), name)


def runs(folder, bench):
    """The run folders of one bench, by name."""
    path = Path(folder) / "spec" / bench
    found = sorted(entry for entry in path.glob("*") if entry.is_dir()) if path.is_dir() else []
    if not found:
        raise BadRun(f"{path}: no runs of the {bench} bench")
    return {entry.name: entry for entry in found}


# settle

def read_wrdata(path):
    """Time and voltage columns of an ngspice wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadRun(f"{path}: {error.strerror}") from None
    times, volts = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, volt = (float(field) for field in fields)
        except ValueError:
            raise BadRun(f"{path}:{number}: not a time and a voltage: {line.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise BadRun(f"{path}:{number}: not a finite number: {line.strip()}")
        if times and time < times[-1]:
            raise BadRun(f"{path}:{number}: time runs backwards")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise BadRun(f"{path}: fewer than two points")
    return times, volts


def value_at(times, volts, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            before, after = times[index - 1], times[index]
            if after == before:
                return volts[index]
            share = (at - before) / (after - before)
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise BadRun(f"the run ends at {times[-1] * 1e9:g} ns, before {at * 1e9:g} ns")


def settle_error(times, volts, start, final_at):
    """Time after the step (ns) and the error against the final value (mV), from start to final_at."""
    if times[0] > start:
        raise BadRun(f"the run starts at {times[0] * 1e9:g} ns, after the step at {start * 1e9:g} ns")
    final = value_at(times, volts, final_at)
    after, error = [], []
    for time, volt in zip(times, volts):
        if start <= time <= final_at:
            after.append((time - start) * 1e9)
            error.append((volt - final) * 1e3)
    return after, error


def read_settle(folder):
    found = runs(folder, "model")
    curves = {}
    for corner in SETTLE_CORNERS:
        if corner not in found:
            raise BadRun(f"{Path(folder) / 'spec' / 'model' / corner}: no run of the model bench at {corner}")
        for loop, name in LOOPS.items():
            path = found[corner] / name
            times, volts = read_wrdata(path)
            for edge, (start, final_at) in EDGES.items():
                try:
                    curves[corner, loop, edge] = settle_error(times, volts, start, final_at)
                except BadRun as error:
                    raise BadRun(f"{path}: {error}") from None
    return curves


# inl

def read_inl(folder):
    """Each corner's signal (Vrst - Vsig, V) and input-referred deviation from the best-fit line (mV)."""
    levels = {}
    for corner in sorted(runs(folder, "inl"), key=corner_order):
        path = Path(folder) / "spec" / "inl" / corner / "run.log"
        try:
            points = linefit.read(path, INL_COUNT)
            _, gain, residuals = linefit.fit(points)
        except linefit.BadReadings as error:
            raise BadRun(str(error)) from None
        except OSError as error:
            raise BadRun(f"{path}: {error.strerror}") from None
        if gain == 0:
            raise BadRun(f"{path}: zero gain")
        levels[corner] = [(-x, residual / gain * 1e3) for (x, _), residual in zip(points, residuals)]
    return levels


# black

def read_figures(path, names):
    """Named 'name = number' lines of a log, each exactly once; an error line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadRun(f"{path}: {error.strerror}") from None
    if re.search(r"(?mi)^\s*error\b", text):
        raise BadRun(f"{path}: the run reported an error")
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise BadRun(f"{path}: {match[1]} is given twice")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise BadRun(f"{path}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(figures[match[1]]):
            raise BadRun(f"{path}: {match[1]} is {match[2]}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BadRun(f"{path}: no {', '.join(missing)}")
    return figures


def read_black(folder):
    """One point per run: temperature, supply, sample, untrimmed and trimmed level (mV)."""
    points = []
    for name, path in runs(folder, "black").items():
        match = BLACK_FOLDER.match(name)
        if not match:
            raise BadRun(f"{path}: no temperature and supply in the run's name")
        figures = read_figures(path / "command.log", ["untrimmed_signed_mv", "trimmed_signed_mv"])
        points.append({"corner": match["corner"], "temp": float(match["temp"]), "vdd": float(match["vdd"]),
                       "sample": int(match["sample"] or 0),
                       "untrimmed": figures["untrimmed_signed_mv"], "trimmed": figures["trimmed_signed_mv"]})
    corners = sorted({point["corner"] for point in points})
    if len(corners) != 1:
        raise BadRun(f"{Path(folder) / 'spec' / 'black'}: runs at {', '.join(corners)}, not at one corner")
    return points


# noise

def read_spectrum(path):
    """Frequencies and {column: input-referred density in V^2/Hz} of noise.py's weighted spectrum."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BadRun(f"{path}: {error.strerror}") from None
    if not lines or lines[0][:3] != ["frequency_hz", "width_hz", "read"]:
        raise BadRun(f"{path}: first line is not 'frequency_hz width_hz read ...'")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BadRun(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BadRun(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(x) and x >= 0 for x in row) or row[0] <= 0:
            raise BadRun(f"{path}:{number}: a negative or non-finite value")
        if rows and row[0] <= rows[-1][0]:
            raise BadRun(f"{path}:{number}: frequencies do not rise")
        rows.append(row)
    if len(rows) < 2:
        raise BadRun(f"{path}: fewer than two frequencies")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return columns.pop("frequency_hz"), {name: values for name, values in columns.items() if name != "width_hz"}


def read_noise(folder):
    typical = [path for name, path in runs(folder, "noise").items() if name == "tt" or name.startswith("tt_")]
    if len(typical) != 1:
        raise BadRun(f"{Path(folder) / 'spec' / 'noise'}: {len(typical)} runs at tt, not one")
    return read_spectrum(typical[0] / SPECTRUM)


READERS = {"settle": read_settle, "inl": read_inl, "black": read_black, "noise": read_noise}


# drawing

def figure(columns=1, widths=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(1, columns, figsize=(6.4, 4.0), dpi=100, sharey=True,
                        gridspec_kw={"width_ratios": widths} if widths else None)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)


def draw_settle(curves, path):
    fig, axes = figure(2)
    colors = {"dual": "tab:blue", "single": "tab:orange"}
    styles = {"tt": "-", "ss_hot": "--"}
    for axis, edge in zip(axes, EDGES):
        for (corner, loop, curve_edge), (after, error) in curves.items():
            if curve_edge == edge:
                axis.semilogy(after, [abs(value) for value in error], styles[corner], color=colors[loop],
                              linewidth=1, label=f"{loop} loop, {corner}")
        axis.axhline(SETTLED_MV, color="black", linestyle=":", linewidth=1)
        axis.set_xlabel(f"time after the {edge} step (ns)")
        axis.set_ylim(1e-3, 2e3)
        axis.set_xlim(0, (EDGES[edge][1] - EDGES[edge][0]) * 1e9)
    axes[0].set_ylabel("|error| at the far end (mV)")
    axes[1].legend(loc="upper right")
    save(fig, path)


def draw_inl(levels, path):
    fig, axis = figure()
    for corner, points in levels.items():
        axis.plot([x for x, _ in points], [y for _, y in points], "o-", markersize=3, linewidth=1, label=corner)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("signal, Vrst - Vsig (V)")
    axis.set_ylabel("deviation from the best-fit line, at the input (mV)")
    axis.legend()
    save(fig, path)


def draw_black(points, path):
    fig, (before, after) = figure(2, widths=[1, 4])
    supplies = sorted({point["vdd"] for point in points})
    colors = dict(zip(supplies, ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:brown"]))
    step = 3.0
    offsets = {vdd: (index - (len(supplies) - 1) / 2) * step for index, vdd in enumerate(supplies)}

    # every run takes its untrimmed read at 27 C and 3.3 V, so a sample's reads fall on one marker
    before.plot([0] * len(points), [point["untrimmed"] for point in points], "o", color="gray", markersize=4,
                fillstyle="none")
    before.set_xticks([0])
    before.set_xticklabels(["27 C, 3.3 V"])
    before.set_xlim(-1, 1)
    before.set_xlabel("untrimmed")
    before.set_ylabel("black level against 2.000 V (mV)")

    for vdd in supplies:
        chosen = [point for point in points if point["vdd"] == vdd]
        after.plot([point["temp"] + offsets[vdd] for point in chosen], [point["trimmed"] for point in chosen],
                   "o", color=colors[vdd], markersize=4, fillstyle="none", label=f"{vdd:.1f} V")
    temperatures = sorted({point["temp"] for point in points})
    after.set_xticks(temperatures)
    after.set_xlim(min(temperatures) - 8, max(temperatures) + 8)
    after.set_xlabel("trimmed, temperature (C)")
    after.legend(loc="lower center", ncol=len(supplies), title="AVDD")

    for axis in (before, after):
        for level, style in ((BLACK_LIMIT_MV, "--"), (BLACK_STRETCH_MV, ":")):
            axis.axhline(level, color="black", linestyle=style, linewidth=1)
            axis.axhline(-level, color="black", linestyle=style, linewidth=1)
    after.text(min(temperatures) - 7, BLACK_LIMIT_MV, "limit", va="bottom")
    after.text(min(temperatures) - 7, BLACK_STRETCH_MV, "stretch", va="bottom")
    before.set_ylim(-4.2, 3.2)
    save(fig, path)


def draw_noise(spectrum, path):
    frequencies, densities = spectrum
    fig, axis = figure()
    axis.loglog(frequencies, [math.sqrt(x) * 1e9 for x in densities["read"]], color="black", linewidth=1.5,
                label="read path")
    peak = max(densities["read"])
    for group, values in densities.items():
        # groups that never reach a percent of the total's peak are left out to keep the legend short
        if group == "read" or max(values) < 1e-2 * peak:
            continue
        axis.loglog(frequencies, [math.sqrt(x) * 1e9 for x in values], linewidth=1,
                    label=noise.GROUPS.get(group, group))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("CDS-weighted noise at the input (nV/sqrt(Hz))")
    axis.set_ylim(bottom=1e-2 * math.sqrt(peak) * 1e9)
    axis.legend(loc="upper right")
    save(fig, path)


DRAWERS = {"settle": draw_settle, "inl": draw_inl, "black": draw_black, "noise": draw_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/dauntless_bus")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    chosen = args.plots or PLOTS

    # read everything first, so that a missing run leaves no plot drawn
    data = {}
    try:
        if not Path(args.run).is_dir():
            raise BadRun(f"{args.run}: no such folder")
        for name in chosen:
            data[name] = READERS[name](args.run)
    except BadRun as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        DRAWERS[name](data[name], out / f"{name}.png")
        print(out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
