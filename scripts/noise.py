"""Input-referred noise of one CDS readout from the noise bench's .noise spectra and kT/C terms."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23

GROUPS = {
    "pair": "OTA pair",
    "mirror": "mirror",
    "tail_bias": "tail and bias",
    "switches": "switches",
    "resistors": "resistors (Rz and others)",
    "bus_sense": "bus and sense line",
    "other": "other devices",
    "ktc": "kT/C terms",
}

# nmos switches with a transfer probe across them in the bench, the trim level shifters' at code 32;
# the read switch's own name depends on whether the column is drawn, see read_switch
PROBED = {
    "trim0": "xtrim.xls0.xm7",
    "trim1": "xtrim.xls1.xm7",
    "trim2": "xtrim.xls2.xm7",
    "trim3": "xtrim.xls3.xm7",
    "trim4": "xtrim.xls4.xm7",
    "trim5": "xtrim.xls5.xm9",
}

# unprobed negative channel figures are taken as zero while together below this share of the variance
NEGLIGIBLE = 1e-3

BANDS = [100e6, 1e9]

# far and cds_out may move this much between the clamp open (.noise) and closed (its transfer)
OPERATING_POINT = 1e-3

# the token must be set and the read switch closed in the bench's operating point
TOKEN = 0.9
READ_DROP = 1e-3

# the .noise run's own gain from the signal capacitor may differ this much from the ac run's
GAIN_MATCH = 0.01

# the ac run takes the gain here, above the poles of the bench's level resistors on the holds and cds_out
GAIN_FREQUENCY = 10e3

# a clamp that holds cds_out leaves the far end's whole voltage on Cs at the sweep's low end
HELD = 0.01

# the clamp's corner is where the share of the far end's voltage left on Cs falls through this
CORNER = 1 / math.sqrt(2)

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BadInput(Exception):
    pass


def read_values(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise BadInput(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise BadInput(f"{path}:{number}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {match[1]} is {match[2]}")
        if match[1] in values:
            raise BadInput(f"{path}:{number}: {match[1]} is given twice")
        values[match[1]] = value
    return values


def need(values, name):
    if name not in values:
        raise BadInput(f"{name} is missing from the bench's values")
    if values[name] <= 0:
        raise BadInput(f"{name} must be positive, not {values[name]:g}")
    return values[name]


def read_raw(path):
    """Spectra of an ascii ngspice raw file: frequencies and {name: densities}."""
    lines = Path(path).read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise BadInput(f"{path}: no Variables section, so not an ascii raw file")
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise BadInput(f"{path}: plot is '{header.get('Plotname')}', not the noise spectral densities")
    if header.get("Flags") != "real":
        raise BadInput(f"{path}: flags '{header.get('Flags')}', not real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BadInput(f"{path}: no readable variable and point counts") from None

    names = []
    kinds = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise BadInput(f"{path}: garbled variable line: {line.strip()}")
        names.append(fields[1])
        kinds.append(fields[2])
    if len(names) != count or lines[index + 1 + count:index + 2 + count] != ["Values:"]:
        raise BadInput(f"{path}: variable list does not match its count of {count}")
    if names[0] != "frequency":
        raise BadInput(f"{path}: first variable is {names[0]}, not frequency")
    for name, kind in zip(names[1:], kinds[1:]):
        if name == "inoise_spectrum" and kind == "current^2-density":
            continue
        if kind != "voltage^2-density":
            raise BadInput(f"{path}: {name} is {kind}, not voltage^2-density (set sqrnoise)")

    tokens = []
    for line in lines[index + 2 + count:]:
        fields = line.split()
        if not fields:
            continue
        point, first = divmod(len(tokens), count)
        if (fields[0] != str(point) or len(fields) != 2) if first == 0 else len(fields) != 1:
            raise BadInput(f"{path}: garbled value line for point {point}: {line.strip()}")
        tokens.append(fields[-1])
    if len(tokens) != count * points:
        raise BadInput(f"{path}: {len(tokens)} values, not {count} x {points}")
    try:
        numbers = [float(token) for token in tokens]
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None

    frequencies = numbers[0::count]
    if not all(math.isfinite(f) and f > 0 for f in frequencies) or any(
            b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BadInput(f"{path}: frequencies must be positive and rising")
    if len(frequencies) < 2:
        raise BadInput(f"{path}: fewer than two frequencies")
    return frequencies, {name: numbers[column::count] for column, name in enumerate(names) if column}


def read_transfer(path, frequencies):
    """The clamp's transfer H1 from its wrdata file, on the noise plot's frequencies."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "transfer", "transfer"]:
        raise BadInput(f"{path}: first line is not 'frequency transfer transfer'")
    if len(lines) - 1 != len(frequencies):
        raise BadInput(f"{path}: {len(lines) - 1} points, not the noise plot's {len(frequencies)}")
    transfer = []
    for number, (fields, frequency) in enumerate(zip(lines[1:], frequencies), 2):
        try:
            at, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise BadInput(f"{path}:{number}: not three numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(x) for x in (at, real, imaginary)):
            raise BadInput(f"{path}:{number}: not a finite number: {' '.join(fields)}")
        if abs(at - frequency) > 1e-9 * frequency:
            raise BadInput(f"{path}:{number}: {at:g} Hz where the noise plot has {frequency:g} Hz")
        transfer.append(complex(real, imaginary))
    if not abs(transfer[0] - 1) <= HELD:
        raise BadInput(f"{path}: H1 is {transfer[0]:.4f} at {frequencies[0]:g} Hz, not 1, "
                       "so the clamp did not hold cds_out")
    return transfer


def cds_weight(frequency, interval, transfer):
    """|1 - H1 exp(-j 2 pi f T)|^2, which is 4 sin^2(pi f T) where H1 is 1."""
    return abs(1 - transfer * cmath.exp(-2j * math.pi * frequency * interval)) ** 2


GAUSS = [(-0.9061798459386640, 0.2369268850561891), (-0.5384693101056831, 0.4786286704993665),
         (0.0, 0.5688888888888889), (0.5384693101056831, 0.4786286704993665),
         (0.9061798459386640, 0.2369268850561891)]


def segment_weights(frequencies, interval, transfer):
    """For each segment between two points, the weights of its ends in the integral of S W(f),
    W = |1 - H1 exp(-j 2 pi f T)|^2, with S and H1 linear in f on the segment."""
    omega = 2 * math.pi * interval
    weights = []
    for k, (low, high) in enumerate(zip(frequencies, frequencies[1:])):
        width = high - low
        first, last = transfer[k], transfer[k + 1]
        if omega * width < 0.5:
            middle, half = (high + low) / 2, width / 2
            points = [(middle + half * x, first + (last - first) * (1 + x) / 2) for x, _ in GAUSS]
            shares = [half * weight * cds_weight(f, interval, h) for (f, h), (_, weight) in zip(points, GAUSS)]
            weights.append((sum(share * (1 - x) / 2 for share, (x, _) in zip(shares, GAUSS)),
                            sum(share * (1 + x) / 2 for share, (x, _) in zip(shares, GAUSS))))
            continue

        # closed form, since W turns over many times within a segment up here. W is split into
        # 1 + |H1|^2 - 2 (Re H1 cos + Im H1 sin), and S, S |H1|^2, S Re H1 and S Im H1 are taken as linear.
        start, end = omega * low, omega * high
        cosine_swing = (math.cos(end) - math.cos(start)) / (width * omega ** 2)
        sine_swing = (math.sin(end) - math.sin(start)) / (width * omega ** 2)
        cosine = (-math.sin(start) / omega - cosine_swing, math.sin(end) / omega + cosine_swing)
        sine = (math.cos(start) / omega - sine_swing, -math.cos(end) / omega + sine_swing)
        weights.append(tuple((1 + abs(h) ** 2) * width / 2 - 2 * (h.real * c + h.imag * s)
                             for h, c, s in zip((first, last), cosine, sine)))
    return weights


def cds_weights(frequencies, interval, transfer):
    """Weights w_k, so that sum w_k S_k is the CDS-weighted integral of S."""
    weights = [0.0] * len(frequencies)
    for k, (low, high) in enumerate(segment_weights(frequencies, interval, transfer)):
        weights[k] += low
        weights[k + 1] += high
    return weights


def weighted_integral(weights, densities):
    return sum(w * s for w, s in zip(weights, densities))


def band_integrals(frequencies, densities, interval, transfer, edges):
    """CDS-weighted integral in each band between edges, by the segments whose middles lie in it."""
    bands = [0.0] * (len(edges) + 1)
    for k, (low, high) in enumerate(segment_weights(frequencies, interval, transfer)):
        middle = (frequencies[k] + frequencies[k + 1]) / 2
        bands[sum(middle > edge for edge in edges)] += low * densities[k] + high * densities[k + 1]
    return bands


def clamp_corner(frequencies, transfer):
    """Where |H1| first falls through CORNER, interpolated in log f and log |H1|, or None."""
    points = list(zip(frequencies, (abs(h) for h in transfer)))
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= CORNER > below:
            if below <= 0:
                return high
            share = math.log(above / CORNER) / math.log(above / below)
            return low * (high / low) ** share
    return None


def components(spectra):
    """Leaf vectors of the noise plot: {leaf name: (device, generator)}."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = set()
    for name in names:
        for cut in range(len("onoise") + 1, len(name)):
            if name[cut] in "._" and name[:cut] in spectra:
                parents.add(name[:cut])
    leaves = {}
    for name in names:
        if name in parents:
            continue
        owner = next((name[:cut] for cut in range(len(name) - 1, len("onoise"), -1)
                      if name[cut] in "._" and name[:cut] in parents), None)
        if owner is None:
            raise BadInput(f"{name} belongs to no device in the noise plot")
        leaves[name] = (owner[len("onoise") + 1:], name[len(owner) + 1:])
    if not leaves:
        raise BadInput("the noise plot holds no device spectra (run .noise with a points-per-summary of 1)")
    return leaves


def split_device(device):
    """Kind letter and instance path: m.xbuffer.xota.xm1.msky130_... is ('m', 'xbuffer.xota.xm1')."""
    kind = device[0].lower()
    path = (device[2:] if device[1:2] == "." else device).lower()
    if kind == "m" and "." in path:
        path = path.rsplit(".", 1)[0]
    return kind, path


LOGIC = ("xtoken.", "xshift.", "xdecode.")


def group_of(device, drawn=None):
    kind, path = split_device(device)
    if drawn and path in drawn:
        return drawn[path]
    if path.startswith("xcol."):
        path = path[len("xcol."):]
    if path.startswith(LOGIC):
        return "other"
    if path.startswith("xbus."):
        return "bus_sense"
    if path in ("xbuffer.xota.xm1", "xbuffer.xota.xm2"):
        return "pair"
    if path in ("xbuffer.xota.xm3", "xbuffer.xota.xm4"):
        return "mirror"
    if path.startswith(("xbuffer.xota.", "xbias.")):
        return "tail_bias"
    if kind == "r":
        return "resistors"
    if kind == "m":
        return "switches"
    return "other"


def cell_lines(text, cell):
    """Instance lines placed straight into a cell, as lists of fields."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
            found = found or inside
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and fields[0][0] in "xX":
            lines.append(fields)
    if not found:
        raise BadInput(f"the netlist holds no subcircuit {cell}")
    return lines


def fet_nets(fields, cell):
    nets = [field.lower() for field in fields[1:] if "=" not in field]
    model = nets.pop()
    if "fet" in model and len(nets) != 4:
        raise BadInput(f"{fields[0]} in {cell} has {len(nets)} terminals, not 4")
    return nets, model


# nets whose devices carry the signal; everything else in the column is logic
ANALOG = {"inp", "inn", "in", "out", "bus", "sense", "refn"}


def analog(net):
    return net in ANALOG or net.startswith(("hold_", "xsample_"))


def drawn_groups(text, cell="column", instance="xcol"):
    """Groups of the kit devices placed straight into a cell, keyed by their instance path, from the
    nets they touch. A netlist extracted from the layout renames every device (X0, X1 and so on)
    and keeps the net names, with the buffer's inner nets as xbuffer_out, xbuffer_xota_d1,
    xbuffer_xota_tail and xbuffer_xota_gate in the column (without the prefix in the buffer alone)."""
    groups = {}
    for fields in cell_lines(text, cell):
        nets, model = fet_nets(fields, cell)
        nets = [net[len("xbuffer_"):] if net.startswith("xbuffer_") else net for net in nets]
        path = f"{instance}.{fields[0].lower()}"
        if "fet" in model:
            drain, gate, source, _ = nets
            channel = (drain, source)
            if drain == gate == source:
                groups[path] = "other"
            elif gate in ("inp", "inn") and "xota_tail" in channel:
                groups[path] = "pair"
            elif "pfet" in model and gate == "xota_d1":
                groups[path] = "mirror"
            elif "xota_gate" in nets or (gate in ("en", "enb") and ("xota_tail" in channel or "nbias" in channel)):
                groups[path] = "tail_bias"
            elif any(analog(net) for net in channel):
                groups[path] = "switches"
            else:
                groups[path] = "other"
        elif "res" in model:
            groups[path] = "resistors"
    return groups


def read_switch(text, cell="column", instance="xcol"):
    """Instance path of the nmos that reads the signal capacitor onto inp: a kit device between
    hold_so and inp in a drawn column, or the nmos of the tgate_read placed there in the schematic."""
    found = []
    for fields in cell_lines(text, cell):
        nets, model = fet_nets(fields, cell)
        if "nfet" in model and {nets[0], nets[2]} == {"hold_so", "inp"}:
            found.append(f"{instance}.{fields[0].lower()}")
        elif model == "tgate_read" and set(nets[:2]) == {"hold_so", "inp"}:
            found.append(f"{instance}.{fields[0].lower()}.xn")
    if len(found) != 1:
        raise BadInput(f"{len(found)} nmos read switches between hold_so and inp in {cell}, not 1")
    return found[0]


def largest(shares):
    return max(shares, key=lambda name: shares[name])


def corrected_spectra(frequencies, spectra, values, weights, read="xcol.xread_so.xn"):
    """Each device generator's density at the output, with 4kT/Ron in place of a negative or nan
    nmos switch channel, and notes on what was replaced."""
    leaves = components(spectra)
    for point, column in enumerate(zip(*(spectra[name] for name in leaves))):
        total = spectra["onoise_spectrum"][point]
        if all(math.isfinite(x) for x in column) and not abs(sum(column) - total) <= 1e-6 * abs(total) + 1e-40:
            raise BadInput(f"the device spectra do not add up to onoise_spectrum at {frequencies[point]:g} Hz")

    probed = {"read": read, **PROBED}
    probes = {}
    for name, (device, generator) in leaves.items():
        if device.lower().startswith("rprobe_") and generator == "thermal":
            probe = device.lower()[len("rprobe_"):]
            if probe not in probed:
                raise BadInput(f"probe rprobe_{probe} has no switch assigned to it")
            transfer = spectra[name]
            if not all(math.isfinite(x) and x >= 0 for x in transfer):
                raise BadInput(f"the probe across {probed[probe]} gives no usable transfer")
            ohms = need(values, "probe_ohms")
            conductance = need(values, f"gds_{probe}")
            probes[probed[probe]] = ([x * ohms * conductance for x in transfer], 1 / conductance)

    corrected = {}
    notes = []
    unprobed = {}
    for name, (device, generator) in leaves.items():
        if device.lower().startswith("rprobe_"):
            continue
        density = spectra[name]
        kind, path = split_device(device)
        channel = kind == "m" and generator == "id" and "nfet" in device.lower()
        if all(math.isfinite(x) and x >= 0 for x in density):
            corrected[name] = density
            if channel and path in probes:
                ideal, ohms = probes[path]
                ratio = weighted_integral(weights, density) / weighted_integral(weights, ideal)
                notes.append(f"{path}: kit channel noise positive, kept ({ratio:.2f} of 4kT/Ron, "
                             f"Ron {ohms / 1e3:.3f} kohm)")
            continue
        if not channel:
            raise BadInput(f"{name} is negative or not a number, and is no nmos channel")
        if path in probes:
            ideal, ohms = probes[path]
            corrected[name] = ideal
            fault = "negative" if all(math.isfinite(x) for x in density) else "nan"
            notes.append(f"{path}: kit channel noise {fault}, replaced by 4kT/Ron, Ron {ohms / 1e3:.3f} kohm")
        elif all(math.isfinite(x) for x in density):
            unprobed[path] = abs(weighted_integral(weights, density))
        else:
            raise BadInput(f"{name} is not a number, and the bench has no probe across {path}")

    if unprobed:
        share = sum(unprobed.values()) / sum(weighted_integral(weights, d) for d in corrected.values())
        kinds = {}
        for path in unprobed:
            pattern = re.sub(r"\d+", "*", path)
            kinds[pattern] = kinds.get(pattern, 0) + 1
        names = ", ".join(f"{path} ({count})" for path, count in sorted(kinds.items()))
        if share > NEGLIGIBLE:
            raise BadInput(f"negative channel noise of {share:.1e} of the total from nmos devices without a probe: "
                           f"{names}")
        notes.append(f"{len(unprobed)} nmos channels without a probe negative in the kit, "
                     f"{share:.1e} of the total in magnitude, taken as zero: {names}")
    return {name: (leaves[name][0], density) for name, density in corrected.items()}, notes


def check_operating_point(values):
    for node in ("far", "out"):
        moved = need(values, f"{node}_closed") - need(values, f"{node}_open")
        if not abs(moved) <= OPERATING_POINT:
            raise BadInput(f"{node} moves by {moved * 1e3:.3f} mV when the clamp closes, "
                           f"more than {OPERATING_POINT * 1e3:g} mV")


def check_readout(frequencies, spectra, values):
    """The bench's slot b: the token set, the read switch closed, and the .noise run reading the
    signal capacitor with the same gain as the ac run, whose operating point it repeats."""
    token = need(values, "token")
    if not token >= TOKEN:
        raise BadInput(f"the token is at {token:.3f} of dvdd, so column 1 is not selected")
    drop = need(values, "hold") - need(values, "inp")
    if not abs(drop) <= READ_DROP:
        raise BadInput(f"hold_so and inp differ by {drop * 1e3:.3f} mV, so the read switch is open")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in spectra:
            raise BadInput(f"{name} is missing from the noise plot")
    usable = [(f, output, source) for f, output, source in
              zip(frequencies, spectra["onoise_spectrum"], spectra["inoise_spectrum"])
              if math.isfinite(output) and math.isfinite(source) and output > 0 and source > 0
              and f >= GAIN_FREQUENCY * (1 - 1e-9)]
    if not usable:
        raise BadInput(f"no frequency from {GAIN_FREQUENCY:g} Hz up gives a usable transfer from the noise source")
    frequency, output, source = usable[0]
    # the source is a current into the signal capacitor, so the level it makes is I / (j w C)
    gain = math.sqrt(output / source) * 2 * math.pi * frequency * need(values, "hold_signal_f")
    if not abs(gain / need(values, "gain") - 1) <= GAIN_MATCH:
        raise BadInput(f"the .noise run reads the signal capacitor with a gain of {gain:.4f}, "
                       f"the ac run with {values['gain']:.4f}")


def estimate(frequencies, spectra, values, clamp, drawn=None, read="xcol.xread_so.xn"):
    """Input-referred variances by group and by device, read-path variances by band, and notes."""
    check_operating_point(values)
    check_readout(frequencies, spectra, values)
    interval = need(values, "interval")
    kelvin = need(values, "kelvin")
    gain = need(values, "gain")
    divider = need(values, "divider")
    holds = [need(values, "hold_reset_f"), need(values, "hold_signal_f")]
    sampling = need(values, "sampling_f")

    weights = cds_weights(frequencies, interval, clamp)
    corrected, notes = corrected_spectra(frequencies, spectra, values, weights, read)

    shares = {group: 0.0 for group in GROUPS}
    devices = {}
    for device, density in corrected.values():
        value = weighted_integral(weights, density) / gain ** 2
        shares[group_of(device, drawn)] += value
        devices[device] = devices.get(device, 0.0) + value
    shares["ktc"] = sum(BOLTZMANN * kelvin / hold for hold in holds) + BOLTZMANN * kelvin * divider / sampling / gain ** 2

    read = [sum(column) for column in zip(*(density for _, density in corrected.values()))]
    bands = [value / gain ** 2 for value in band_integrals(frequencies, read, interval, clamp, BANDS)]
    return shares, devices, bands, notes


def weighted_spectrum(frequencies, spectra, values, clamp, drawn=None, read="xcol.xread_so.xn"):
    """Input-referred read-path density by group, weighted by the CDS transfer and averaged over each
    segment between two points: [(middle, width, {group: density})], whose densities times widths add
    up to the read path's variance."""
    interval = need(values, "interval")
    gain = need(values, "gain")
    segments = segment_weights(frequencies, interval, clamp)
    weights = cds_weights(frequencies, interval, clamp)
    corrected, _ = corrected_spectra(frequencies, spectra, values, weights, read)
    rows = []
    for k, (low, high) in enumerate(segments):
        width = frequencies[k + 1] - frequencies[k]
        densities = {group: 0.0 for group in GROUPS if group != "ktc"}
        for device, density in corrected.values():
            share = (low * density[k] + high * density[k + 1]) / width / gain ** 2
            densities[group_of(device, drawn)] += share
        rows.append((math.sqrt(frequencies[k] * frequencies[k + 1]), width, densities))
    return rows


def write_spectrum(path, rows):
    groups = list(rows[0][2])
    lines = [" ".join(["frequency_hz", "width_hz", "read", *groups])]
    for middle, width, densities in rows:
        numbers = [middle, width, sum(densities.values()), *(densities[group] for group in groups)]
        lines.append(" ".join(f"{number:.6e}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="noise spectra, default noise.raw in $SIGNOFF_DIR")
    parser.add_argument("--values", help="bench values, default noise_values.txt in $SIGNOFF_DIR")
    parser.add_argument("--transfer", help="the clamp's transfer H1, default clamp_transfer.txt in $SIGNOFF_DIR")
    parser.add_argument("--netlist", help="the cells as simulated, default cells.spice in $SIGNOFF_DIR")
    parser.add_argument("--spectrum", help="write the CDS-weighted read-path spectrum, in V^2/Hz at the input, here")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_values(args.values or folder / "noise_values.txt")
        frequencies, spectra = read_raw(args.raw or folder / "noise.raw")
        clamp = read_transfer(args.transfer or folder / "clamp_transfer.txt", frequencies)
        netlist = Path(args.netlist or folder / "cells.spice").read_text()
        drawn = drawn_groups(netlist)
        read = read_switch(netlist)
        shares, devices, bands, notes = estimate(frequencies, spectra, values, clamp, drawn, read)
        if args.spectrum:
            write_spectrum(args.spectrum, weighted_spectrum(frequencies, spectra, values, clamp, drawn, read))
    except (BadInput, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1

    total = sum(shares.values())
    for note in notes:
        print(note)
    top = sorted(devices, key=devices.get, reverse=True)[:5]
    print("largest devices: " + ", ".join(f"{split_device(d)[1]} {math.sqrt(devices[d]) * 1e6:.1f} uV" for d in top))
    print("read path by band: " + ", ".join(f"{label} {math.sqrt(max(value, 0)) * 1e6:.1f} uV" for label, value in
                                            zip(["below 100 MHz", "100 MHz to 1 GHz", "above 1 GHz"], bands)))
    print(f"largest group: {GROUPS[largest(shares)]}")
    corner = clamp_corner(frequencies, clamp)
    if corner is None:
        print(f"clamp corner: |H1| stays above {CORNER:.3f} up to {frequencies[-1]:g} Hz")
    else:
        print(f"clamp_corner_mhz = {corner / 1e6:.2f}")
    print(f"gain = {values['gain']:.5f}")
    print(f"interval_ns = {values['interval'] * 1e9:.2f}")
    for group in GROUPS:
        if group == "other" and not shares[group]:
            continue
        print(f"{group}_uv = {math.sqrt(shares[group]) * 1e6:.2f}")
        print(f"{group}_pct = {100 * shares[group] / total:.1f}")
    print(f"read_uv = {math.sqrt(total - shares['ktc']) * 1e6:.2f}")
    print(f"noise_uv = {math.sqrt(total) * 1e6:.2f}")
    print("estimate: .noise weighted by the CDS transfer |1 - H1 exp(-j 2 pi f T)|^2, H1 from an AC run "
          "with the clamp closed, plus kT/C, since ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
