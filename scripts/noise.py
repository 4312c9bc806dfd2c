"""Input-referred noise of one CDS readout from the noise bench's .noise spectra and kT/C terms."""

import argparse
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

# nmos switches with a transfer probe across them in the bench, the trim level shifters' at code 32
PROBED = {
    "read": "xread.xn",
    "s5": "xbuffer.xs5.xn",
    "s6": "xbuffer.xs6.xn",
    "enable": "xbuffer.xota.xm6",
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


def cds_weight(frequency, interval):
    return 4 * math.sin(math.pi * frequency * interval) ** 2


GAUSS = [(-0.9061798459386640, 0.2369268850561891), (-0.5384693101056831, 0.4786286704993665),
         (0.0, 0.5688888888888889), (0.5384693101056831, 0.4786286704993665),
         (0.9061798459386640, 0.2369268850561891)]


def segment_weights(frequencies, interval):
    """For each segment between two points, the weights of its ends in the integral of S 4 sin^2(pi f T)
    with S linear in f on the segment."""
    omega = 2 * math.pi * interval
    weights = []
    for low, high in zip(frequencies, frequencies[1:]):
        width = high - low
        if omega * width < 0.5:
            middle, half = (high + low) / 2, width / 2
            shares = [half * weight * cds_weight(middle + half * x, interval) for x, weight in GAUSS]
            weights.append((sum(share * (1 - x) / 2 for share, (x, _) in zip(shares, GAUSS)),
                            sum(share * (1 + x) / 2 for share, (x, _) in zip(shares, GAUSS))))
            continue

        # closed form, since 4 sin^2 turns over many times within a segment up here
        start, end = omega * low, omega * high
        swing = 2 * (math.cos(start) - math.cos(end)) / (width * omega ** 2)
        weights.append((width + 2 * math.sin(start) / omega - swing, width - 2 * math.sin(end) / omega + swing))
    return weights


def cds_weights(frequencies, interval):
    """Weights w_k, so that sum w_k S_k is the CDS-weighted integral of S."""
    weights = [0.0] * len(frequencies)
    for k, (low, high) in enumerate(segment_weights(frequencies, interval)):
        weights[k] += low
        weights[k + 1] += high
    return weights


def weighted_integral(weights, densities):
    return sum(w * s for w, s in zip(weights, densities))


def band_integrals(frequencies, densities, interval, edges):
    """CDS-weighted integral in each band between edges, by the segments whose middles lie in it."""
    bands = [0.0] * (len(edges) + 1)
    for k, (low, high) in enumerate(segment_weights(frequencies, interval)):
        middle = (frequencies[k] + frequencies[k + 1]) / 2
        bands[sum(middle > edge for edge in edges)] += low * densities[k] + high * densities[k + 1]
    return bands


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


def group_of(device):
    kind, path = split_device(device)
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


def largest(shares):
    return max(shares, key=lambda name: shares[name])


def corrected_spectra(frequencies, spectra, values, weights):
    """Each device generator's density at the output, with 4kT/Ron in place of a negative or nan
    nmos switch channel, and notes on what was replaced."""
    leaves = components(spectra)
    for point, column in enumerate(zip(*(spectra[name] for name in leaves))):
        total = spectra["onoise_spectrum"][point]
        if all(math.isfinite(x) for x in column) and not abs(sum(column) - total) <= 1e-6 * abs(total) + 1e-40:
            raise BadInput(f"the device spectra do not add up to onoise_spectrum at {frequencies[point]:g} Hz")

    probes = {}
    for name, (device, generator) in leaves.items():
        if device.lower().startswith("rprobe_") and generator == "thermal":
            probe = device.lower()[len("rprobe_"):]
            if probe not in PROBED:
                raise BadInput(f"probe rprobe_{probe} has no switch assigned to it")
            transfer = spectra[name]
            if not all(math.isfinite(x) and x >= 0 for x in transfer):
                raise BadInput(f"the probe across {PROBED[probe]} gives no usable transfer")
            ohms = need(values, "probe_ohms")
            conductance = need(values, f"gds_{probe}")
            probes[PROBED[probe]] = ([x * ohms * conductance for x in transfer], 1 / conductance)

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


def estimate(frequencies, spectra, values):
    """Input-referred variances by group and by device, read-path variances by band, and notes."""
    interval = need(values, "interval")
    kelvin = need(values, "kelvin")
    gain = need(values, "gain")
    divider = need(values, "divider")
    hold = need(values, "hold_f")
    sampling = need(values, "sampling_f")
    if "onoise_spectrum" not in spectra:
        raise BadInput("onoise_spectrum is missing from the noise plot")

    weights = cds_weights(frequencies, interval)
    corrected, notes = corrected_spectra(frequencies, spectra, values, weights)

    shares = {group: 0.0 for group in GROUPS}
    devices = {}
    for device, density in corrected.values():
        value = weighted_integral(weights, density) / gain ** 2
        shares[group_of(device)] += value
        devices[device] = devices.get(device, 0.0) + value
    shares["ktc"] = 2 * BOLTZMANN * kelvin / hold + BOLTZMANN * kelvin * divider / sampling / gain ** 2

    read = [sum(column) for column in zip(*(density for _, density in corrected.values()))]
    bands = [value / gain ** 2 for value in band_integrals(frequencies, read, interval, BANDS)]
    return shares, devices, bands, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="noise spectra, default noise.raw in $SIGNOFF_DIR")
    parser.add_argument("--values", help="bench values, default noise_values.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_values(args.values or folder / "noise_values.txt")
        frequencies, spectra = read_raw(args.raw or folder / "noise.raw")
        shares, devices, bands, notes = estimate(frequencies, spectra, values)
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
    print(f"gain = {values['gain']:.5f}")
    print(f"interval_ns = {values['interval'] * 1e9:.2f}")
    for group in GROUPS:
        if group == "other" and not shares[group]:
            continue
        print(f"{group}_uv = {math.sqrt(shares[group]) * 1e6:.2f}")
        print(f"{group}_pct = {100 * shares[group] / total:.1f}")
    print(f"read_uv = {math.sqrt(total - shares['ktc']) * 1e6:.2f}")
    print(f"noise_uv = {math.sqrt(total) * 1e6:.2f}")
    print("estimate: .noise weighted by the CDS transfer 4 sin^2(pi f T), plus kT/C, "
          "since ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
