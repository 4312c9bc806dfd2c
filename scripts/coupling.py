"""Extracted coupling capacitance into each hold node of a column slice, in fF.

Reads the C elements of one subcircuit (default column) of an extracted netlist and sums them
between net pairs. The rows are each bootstrap's boosted gate and boost capacitor plates, then the
hold nodes themselves. Every net named in the table must occur in the subcircuit, or the script
fails, since an unlabelled net comes back from extraction under a made-up name.
"""

import argparse
import re
import sys
from pathlib import Path

BANKS = ("ro", "so", "re", "se")
HOLDS = tuple(f"hold_{bank}" for bank in BANKS)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


class BadNetlist(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(path):
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BadNetlist(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read(path, cell="column"):
    """Nets of the subcircuit and its capacitance between each pair, in F."""
    nets = set()
    pairs = {}
    inside = found = False
    for number, line in statements(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise BadNetlist(f"{path}:{number}: .subckt inside {cell}")
            if len(tokens) > 1 and tokens[1] == cell:
                if found:
                    raise BadNetlist(f"{path}:{number}: {cell} is defined twice")
                inside = found = True
                nets.update(token for token in tokens[2:] if "=" not in token)
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if keyword.startswith("."):
            continue
        fields = [token for token in tokens if "=" not in token]
        kind = keyword[0]
        if kind == "x":
            nets.update(fields[1:-1])
        else:
            nets.update(fields[1:1 + TERMINALS.get(kind, 2)])
        if kind != "c":
            continue
        if len(fields) != 4:
            raise BadNetlist(f"{path}:{number}: not 'C name net net value': {line.strip()}")
        try:
            farad = value(fields[3])
        except ValueError:
            raise BadNetlist(f"{path}:{number}: {fields[3]} is not a capacitance") from None
        key = frozenset(fields[1:3])
        pairs[key] = pairs.get(key, 0.0) + farad
    if not found:
        raise BadNetlist(f"{path}: no subcircuit {cell}")
    if inside:
        raise BadNetlist(f"{path}: {cell} has no .ends")
    return nets, pairs


def table(nets, pairs):
    rows = [f"xsample_{bank}_{net}" for bank in BANKS for net in ("g", "top", "bot")] + list(HOLDS)
    missing = [net for net in rows if net not in nets]
    if missing:
        raise BadNetlist(f"nets missing from the netlist: {', '.join(missing)}")
    return {row: {hold: None if row == hold else pairs.get(frozenset((row, hold)), 0.0) for hold in HOLDS}
            for row in rows}


def worst(couplings):
    """Largest coupling from a bootstrap net into a hold node: (farad, net, hold)."""
    return max((farad, row, hold) for row, line in couplings.items() if row.startswith("xsample_")
               for hold, farad in line.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="column")
    args = parser.parse_args(argv)
    try:
        couplings = table(*read(args.netlist, args.cell))
    except (BadNetlist, OSError, UnicodeDecodeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<16}" + "".join(f"{hold:>10}" for hold in HOLDS))
    for row, line in couplings.items():
        cells = ("-" if farad is None else f"{farad * 1e15:.3f}" for farad in line.values())
        print(f"{row:<16}" + "".join(f"{cell:>10}" for cell in cells))
    farad, row, hold = worst(couplings)
    print(f"bootstrap_hold_max_ff = {farad * 1e15:.4f}")
    print(f"bootstrap_hold_max_pair = {row} {hold}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
