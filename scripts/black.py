"""Black level of one column before and after the production trim, on transistors.

A dark pixel is read at 27 C and 3.3 V at the middle code. The trim code is the one that moves
vclamp by the measured error in 1 mV steps. The same pixel is then read at the run's temperature
and supply with that code. Both reads use the run's mismatch sample, since both decks load the same
header with the same seed. With TRIM_SEARCH=full the code comes from a binary search on transistors
at 27 C and 3.3 V instead.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = 2.000
MIDDLE = 32
STEP_MV = 1.0
DARK = 2.1
TRIM_TEMP = 27
TRIM_VDD = 3.3
READ = re.compile(r"^\s*black_out\s*=\s*(\S+)", re.M)


class SimulationFailed(Exception):
    pass


def read_level(log):
    """cds_out of the dark read from an ngspice log; any error, failed or repeated measure fails."""
    if re.search(r"(?mi)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small", log):
        raise SimulationFailed("ngspice reported an error or a failed measure")
    found = READ.findall(log)
    if len(found) != 1:
        raise SimulationFailed(f"expected one black_out, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationFailed(f"black_out is not a number: {found[0]}") from None


def trim_code(error_mv):
    """The code that cancels an error, with vclamp rising 1 mV a code, within 0 to 63."""
    return max(0, min(63, MIDDLE - round(error_mv / STEP_MV)))


def deck(code, trim_point):
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(6))
    lines = [f"black read at code {code}", f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    if trim_point:
        lines += [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    lines += [
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f".param vrst={DARK} vsig={DARK}",
        f".param {bits}",
        f'.include "{ROOT}/benches/readout_phases.inc"',
        f'.include "{ROOT}/benches/readout.inc"',
        ".tran 2n 1300n",
        ".meas tran black_out find v(cds_out) at=1295n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(code, trim_point, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck(code, trim_point))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return read_level(log)


def search(folder):
    """Binary search from the top bit: keep a bit where the level is still at or below target."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if simulate(trial, True, folder, f"search{bit}") <= TARGET:
            code = trial
    return code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        untrimmed = (simulate(MIDDLE, True, folder, "untrimmed") - TARGET) * 1e3
        if os.environ.get("TRIM_SEARCH") == "full":
            code = search(folder)
            print(f"search_code = {code}")
        else:
            code = trim_code(untrimmed)
        trimmed = (simulate(code, False, folder, "trimmed") - TARGET) * 1e3
    except (SimulationFailed, subprocess.TimeoutExpired, KeyError) as error:
        print(f"Error: {error}")
        return 1
    print(f"untrimmed_signed_mv = {untrimmed:.4f}")
    print(f"untrimmed_err_mv = {abs(untrimmed):.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_signed_mv = {trimmed:.4f}")
    print(f"trimmed_err_mv = {abs(trimmed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
