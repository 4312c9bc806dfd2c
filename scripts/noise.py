"""Input-referred noise of one CDS readout from the noise bench's .noise spectra and kT/C terms."""

import argparse
import math
from collections import Counter
import os
import re
import sys
from pathlib import Path

import numpy as np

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
PROBED = {f"trim{bit}": f"xtrim.xls{bit}.xm7" for bit in range(5)} | {"trim5": "xtrim.xls5.xm9"}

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

# inp with its reset and every read switch open: |Y| / w at the sweep's low end stays under this share
# of a hold capacitor, which a closed read switch would add (a closed reset adds its conductance)
ISOLATED = 0.5

# the reads that the inp reset comes before, and the hold capacitor that each joins to inp
READS = {"reset": "hold_reset_f", "signal": "hold_signal_f"}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

GAUSS_X, GAUSS_W = (column[:, None] for column in np.polynomial.legendre.leggauss(5))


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


def read_table(path, names=None):
    """A wrdata file (wr_vecnames, wr_singlescale): its vector names and a row of numbers a point, the
    frequencies first; a complex vector fills two columns under its name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0][:1] != ["frequency"] or (names and lines[0] != names):
        raise BadInput(f"{path}: first line is not {' '.join(names or ['frequency ...'])}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise BadInput(f"{path}:{number}: {len(fields)} fields, not {len(lines[0])}")
    try:
        data = np.array(lines[1:], dtype=float).reshape(len(lines) - 1, len(lines[0]))
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    frequencies = data[:, 0]
    if len(frequencies) < 2 or not (np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise BadInput(f"{path}: frequencies must be positive and rising, at two points or more")
    return lines[0], data


def read_spectra(path):
    """The .noise plot's frequencies and {vector: density}."""
    names, data = read_table(path)
    spectra = {name: data[:, column] for column, name in enumerate(names) if column and name != "frequency"}
    if len(spectra) != len([name for name in names if name != "frequency"]):
        raise BadInput(f"{path}: a vector is written twice")
    return data[:, 0], spectra


def read_complex(path, names, frequencies=None):
    """Complex vectors of a wrdata file, finite, on the given frequencies if any."""
    _, data = read_table(path, ["frequency"] + [name for name in names for _ in "ri"])
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: not every value is a finite number")
    if frequencies is not None and (len(data) != len(frequencies) or
                                    np.any(np.abs(data[:, 0] - frequencies) > 1e-9 * np.asarray(frequencies))):
        raise BadInput(f"{path}: {len(data)} points that are not the noise plot's {len(frequencies)} frequencies")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]


def read_transfer(path, frequencies):
    """The clamp's transfer H1 on the noise plot's frequencies."""
    transfer = read_complex(path, ["transfer"], frequencies)[1][0]
    if not abs(transfer[0] - 1) <= HELD:
        raise BadInput(f"{path}: H1 is {transfer[0]:.4f} at {frequencies[0]:g} Hz, not 1, "
                       "so the clamp did not hold cds_out")
    return transfer


def segment_integrals(frequencies, densities, interval=0.0, transfer=None):
    """The integral of S W over each segment between two points, W = |1 - H1 exp(-j 2 pi f T)|^2 (1 where
    H1 is none), with S and H1 linear in f on the segment; S is one spectrum or an array of them. W is
    4 sin^2(pi f T) where H1 is 1. Gauss-Legendre where W turns over slowly in a segment, and above that a
    closed form: W is 1 + |H1|^2 - 2 (Re H1 cos + Im H1 sin), with S, S |H1|^2, S Re H1 and S Im H1 linear."""
    f = np.asarray(frequencies, dtype=float)
    h = np.zeros(len(f), complex) if transfer is None else np.asarray(transfer, dtype=complex)
    low, high, width = f[:-1], f[1:], np.diff(f)
    omega = 2 * math.pi * interval
    at = (low + high) / 2 + width / 2 * GAUSS_X
    shares = width / 2 * GAUSS_W * np.abs(1 - (h[:-1] + (h[1:] - h[:-1]) * (1 + GAUSS_X) / 2)
                                          * np.exp(-1j * omega * at)) ** 2
    ends = [np.sum(shares * (1 - GAUSS_X) / 2, axis=0), np.sum(shares * (1 + GAUSS_X) / 2, axis=0)]
    fast = omega * width >= 0.5
    if fast.any():
        start, end = omega * low, omega * high
        cosine_swing = (np.cos(end) - np.cos(start)) / (width * omega ** 2)
        sine_swing = (np.sin(end) - np.sin(start)) / (width * omega ** 2)
        cosine = (-np.sin(start) / omega - cosine_swing, np.sin(end) / omega + cosine_swing)
        sine = (np.cos(start) / omega - sine_swing, -np.cos(end) / omega + sine_swing)
        for side, (ends_h, c, s) in enumerate(zip((h[:-1], h[1:]), cosine, sine)):
            closed = (1 + np.abs(ends_h) ** 2) * width / 2 - 2 * (ends_h.real * c + ends_h.imag * s)
            ends[side] = np.where(fast, closed, ends[side])
    densities = np.asarray(densities, dtype=float)
    return ends[0] * densities[..., :-1] + ends[1] * densities[..., 1:]


def integral(frequencies, density, interval, transfer):
    return float(segment_integrals(frequencies, density, interval, transfer).sum())


def clamp_corner(frequencies, transfer):
    """Where |H1| first falls through CORNER, interpolated in log f and log |H1|, or None."""
    points = list(zip(frequencies, np.abs(transfer)))
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= CORNER > below:
            if below <= 0:
                return high
            return low * (high / low) ** (math.log(above / CORNER) / math.log(above / below))
    return None


def reset_capacitance(frequencies, admittance, conductance):
    """The capacitance C for which kT C is the variance of the charge that the reset switch leaves on inp
    as it opens. The switch's noise current (4kTg) reaches the node's own admittance Y in the share
    Y / (g + Y), so the charge has a density of 4 kT g |Y / (g + Y)|^2 / w^2, and C is its integral over
    kT. That is C wherever Y = j w C; Y comes from the bench's sweep, and above it is its top's
    capacitance. Below the sweep the density is 4 C^2 / g: over its lowest 1 kHz, a few parts in 1e9 of C."""
    omega = 2 * math.pi * np.asarray(frequencies)
    density = 4 * conductance * np.abs(admittance / (conductance + admittance)) ** 2 / omega ** 2
    top = admittance[-1].imag / omega[-1]
    above = 2 * top / math.pi * (math.pi / 2 - math.atan(omega[-1] * top / conductance))
    return integral(frequencies, density, 0.0, None) + above


def ktc_terms(values, inp):
    """Input-referred variances of the kT/C terms. The hold capacitors' two samples. The clamp's sample
    on cds_out, whose capacitance is Cs over its share at cds_out, referred by G. The inp reset before
    each read: its charge q (variance kT C_inp) joins the hold capacitor's C_hold V on the shared node,
    so it reads as a held level q / C_hold, whatever the sharing and the bootstrapped gate capacitance
    do to the node's voltage; the two resets are apart, so their variances add."""
    kt = BOLTZMANN * need(values, "kelvin")
    return {
        "hold": sum(kt / need(values, hold) for hold in READS.values()),
        "clamp": kt * need(values, "divider") / need(values, "sampling_f") / need(values, "gain") ** 2,
        "inp": sum(kt * inp[read] / need(values, hold) ** 2 for read, hold in READS.items()),
    }


def inp_capacitances(frequencies, admittances, values):
    """The noise-equivalent capacitance of inp before each read, checked to stand alone."""
    conductance = need(values, "gds_inp_reset")
    capacitances = {}
    for (read, hold), admittance in zip(READS.items(), admittances):
        alone = abs(admittance[0]) / (2 * math.pi * frequencies[0])
        if not alone <= ISOLATED * need(values, hold):
            raise BadInput(f"inp before the {read} read shows {alone * 1e12:.3f} pF at {frequencies[0]:g} Hz, "
                           "so a read or the reset switch is closed")
        capacitances[read] = reset_capacitance(frequencies, admittance, conductance)
    return capacitances


def components(spectra):
    """Leaf vectors of the noise plot: {leaf name: (device, generator)}."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name[:cut] for name in names for cut in range(len("onoise") + 1, len(name))
               if name[cut] in "._" and name[:cut] in spectra}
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
    path = path.removeprefix("xcol.")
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
    return {"r": "resistors", "m": "switches"}.get(kind, "other")


def cell_lines(text, cell):
    """Instance lines placed straight into a cell, as lists of fields."""
    lines, inside, found = [], False, False
    for fields in (line.split() for line in text.splitlines()):
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == cell
            found = found or inside
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "xX":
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
        nets = [net.removeprefix("xbuffer_") for net in nets]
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


def corrected_spectra(frequencies, spectra, values, interval, clamp, read="xcol.xread_so.xn"):
    """Each device generator's density at the output, with 4kT/Ron in place of a negative or nan
    nmos switch channel, and notes on what was replaced."""
    leaves = components(spectra)
    parts = np.array([spectra[name] for name in leaves])
    total = spectra["onoise_spectrum"]
    finite = np.all(np.isfinite(parts), axis=0)
    apart = finite & ~(np.abs(parts.sum(axis=0) - total) <= 1e-6 * np.abs(total) + 1e-40)
    if apart.any():
        raise BadInput(f"the device spectra do not add up to onoise_spectrum at {frequencies[apart][0]:g} Hz")

    def weighted(density):
        return integral(frequencies, density, interval, clamp)

    probed = {"read": read, **PROBED}
    probes = {}
    for name, (device, generator) in leaves.items():
        probe = device.lower().removeprefix("rprobe_")
        if probe == device.lower() or generator != "thermal":
            continue
        if probe not in probed:
            raise BadInput(f"probe rprobe_{probe} has no switch assigned to it")
        if not np.all(np.isfinite(spectra[name]) & (spectra[name] >= 0)):
            raise BadInput(f"the probe across {probed[probe]} gives no usable transfer")
        conductance = need(values, f"gds_{probe}")
        probes[probed[probe]] = (spectra[name] * need(values, "probe_ohms") * conductance, 1 / conductance)

    corrected, notes, unprobed = {}, [], {}
    for name, (device, generator) in leaves.items():
        if device.lower().startswith("rprobe_"):
            continue
        density = spectra[name]
        kind, path = split_device(device)
        channel = kind == "m" and generator == "id" and "nfet" in device.lower()
        if np.all(np.isfinite(density) & (density >= 0)):
            corrected[name] = (device, density)
            if channel and path in probes:
                ideal, ohms = probes[path]
                notes.append(f"{path}: kit channel noise positive, kept ({weighted(density) / weighted(ideal):.2f} "
                             f"of 4kT/Ron, Ron {ohms / 1e3:.3f} kohm)")
        elif not channel:
            raise BadInput(f"{name} is negative or not a number, and is no nmos channel")
        elif path in probes:
            ideal, ohms = probes[path]
            corrected[name] = (device, ideal)
            fault = "negative" if np.all(np.isfinite(density)) else "nan"
            notes.append(f"{path}: kit channel noise {fault}, replaced by 4kT/Ron, Ron {ohms / 1e3:.3f} kohm")
        elif np.all(np.isfinite(density)):
            unprobed[path] = abs(weighted(density))
        else:
            raise BadInput(f"{name} is not a number, and the bench has no probe across {path}")

    if unprobed:
        share = sum(unprobed.values()) / sum(weighted(density) for _, density in corrected.values())
        kinds = Counter(re.sub(r"\d+", "*", path) for path in unprobed)
        names = ", ".join(f"{path} ({count})" for path, count in sorted(kinds.items()))
        if share > NEGLIGIBLE:
            raise BadInput(f"negative channel noise of {share:.1e} of the total from nmos devices without a probe: "
                           f"{names}")
        notes.append(f"{len(unprobed)} nmos channels without a probe negative in the kit, "
                     f"{share:.1e} of the total in magnitude, taken as zero: {names}")
    return list(corrected.values()), notes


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
    output, source = spectra["onoise_spectrum"], spectra["inoise_spectrum"]
    usable = np.flatnonzero(np.isfinite(output) & np.isfinite(source) & (output > 0) & (source > 0)
                            & (frequencies >= GAIN_FREQUENCY * (1 - 1e-9)))
    if not len(usable):
        raise BadInput(f"no frequency from {GAIN_FREQUENCY:g} Hz up gives a usable transfer from the noise source")
    first = usable[0]
    # the source is a current into the signal capacitor, so the level it makes is I / (j w C)
    gain = math.sqrt(output[first] / source[first]) * 2 * math.pi * frequencies[first] * need(values, "hold_signal_f")
    if not abs(gain / need(values, "gain") - 1) <= GAIN_MATCH:
        raise BadInput(f"the .noise run reads the signal capacitor with a gain of {gain:.4f}, "
                       f"the ac run with {values['gain']:.4f}")


def estimate(frequencies, spectra, values, clamp, inp, drawn=None, read="xcol.xread_so.xn"):
    """Input-referred variances by group (shares), by device, by band of the read path and by kT/C term,
    the read path's variance by group and segment (segments), and notes. inp: the noise-equivalent
    capacitance of inp before each read."""
    check_operating_point(values)
    check_readout(frequencies, spectra, values)
    interval, gain = need(values, "interval"), need(values, "gain")
    corrected, notes = corrected_spectra(frequencies, spectra, values, interval, clamp, read)

    variances = segment_integrals(frequencies, [density for _, density in corrected], interval, clamp) / gain ** 2
    segments = {group: np.zeros(len(frequencies) - 1) for group in GROUPS if group != "ktc"}
    devices = {}
    for (device, _), variance in zip(corrected, variances):
        segments[group_of(device, drawn)] += variance
        devices[device] = devices.get(device, 0.0) + float(variance.sum())
    ktc = ktc_terms(values, inp)
    shares = {group: float(variance.sum()) for group, variance in segments.items()} | {"ktc": sum(ktc.values())}

    read_path = sum(segments.values())
    middles = (frequencies[:-1] + frequencies[1:]) / 2
    band = np.searchsorted(BANDS, middles, side="left")
    bands = [float(read_path[band == k].sum()) for k in range(len(BANDS) + 1)]
    return {"shares": shares, "devices": devices, "bands": bands, "ktc": ktc, "segments": segments, "notes": notes}


def write_spectrum(path, frequencies, segments):
    """The read path's CDS-weighted input-referred density by group, averaged over each segment between
    two points, whose densities times widths add up to the read path's variance."""
    widths = np.diff(frequencies)
    columns = [np.sqrt(frequencies[:-1] * frequencies[1:]), widths, sum(segments.values()) / widths,
               *(variance / widths for variance in segments.values())]
    lines = [" ".join(["frequency_hz", "width_hz", "read", *segments])]
    lines += [" ".join(f"{number:.6e}" for number in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectra", help="the .noise plot by wrdata, default noise_spectra.txt in $SIGNOFF_DIR")
    parser.add_argument("--values", help="bench values, default noise_values.txt in $SIGNOFF_DIR")
    parser.add_argument("--transfer", help="the clamp's transfer H1, default clamp_transfer.txt in $SIGNOFF_DIR")
    parser.add_argument("--admittance", help="inp's admittance before each read, default inp_admittance.txt in "
                                             "$SIGNOFF_DIR")
    parser.add_argument("--netlist", help="the cells as simulated, default cells.spice in $SIGNOFF_DIR")
    parser.add_argument("--spectrum", help="write the CDS-weighted read-path spectrum, in V^2/Hz at the input, here")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_values(args.values or folder / "noise_values.txt")
        frequencies, spectra = read_spectra(args.spectra or folder / "noise_spectra.txt")
        clamp = read_transfer(args.transfer or folder / "clamp_transfer.txt", frequencies)
        sweep, admittances = read_complex(args.admittance or folder / "inp_admittance.txt", list(READS))
        inp = inp_capacitances(sweep, admittances, values)
        netlist = Path(args.netlist or folder / "cells.spice").read_text()
        result = estimate(frequencies, spectra, values, clamp, inp, drawn_groups(netlist), read_switch(netlist))
        if args.spectrum:
            write_spectrum(args.spectrum, frequencies, result["segments"])
    except (BadInput, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1

    shares, devices = result["shares"], result["devices"]
    total = sum(shares.values())
    top = sorted(devices, key=devices.get, reverse=True)[:5]
    capacitance = admittances[1].imag / (2 * math.pi * sweep)
    corner = clamp_corner(frequencies, clamp)
    print("\n".join(result["notes"] + [
        "largest devices: " + ", ".join(f"{split_device(d)[1]} {math.sqrt(devices[d]) * 1e6:.1f} uV" for d in top),
        "read path by band: " + ", ".join(f"{label} {math.sqrt(max(value, 0)) * 1e6:.1f} uV" for label, value in
                                          zip(["below 100 MHz", "100 MHz to 1 GHz", "above 1 GHz"], result["bands"])),
        f"inp as its reset opens before the signal read: {capacitance.min() * 1e15:.1f} fF at least, "
        f"{capacitance[-1] * 1e15:.1f} fF at {sweep[-1]:g} Hz; reset switch {1e-3 / values['gds_inp_reset']:.3f} kohm",
        f"largest group: {GROUPS[largest(shares)]}",
        f"clamp corner: |H1| stays above {CORNER:.3f} up to {frequencies[-1]:g} Hz" if corner is None else
        f"clamp_corner_mhz = {corner / 1e6:.2f}",
        f"gain = {values['gain']:.5f}",
        f"interval_ns = {values['interval'] * 1e9:.2f}"]))
    for read in READS:
        print(f"inp_{read}_ff = {inp[read] * 1e15:.1f}")
    for group in GROUPS:
        if group == "ktc":
            for term, variance in result["ktc"].items():
                print(f"{term}_ktc_uv = {math.sqrt(variance) * 1e6:.2f}")
        if group != "other" or shares[group]:
            print(f"{group}_uv = {math.sqrt(shares[group]) * 1e6:.2f}\n{group}_pct = {100 * shares[group] / total:.1f}")
    print(f"read_uv = {math.sqrt(total - shares['ktc']) * 1e6:.2f}")
    print(f"noise_uv = {math.sqrt(total) * 1e6:.2f}")
    print("estimate: .noise weighted by the CDS transfer |1 - H1 exp(-j 2 pi f T)|^2, H1 from an AC run "
          "with the clamp closed, plus kT/C, since ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
