"""Black level of one column before and after the production trim, on transistors.

A dark pixel (2.1 V, set where the Makefile makes build/black_phases.inc) is read at 27 C and
3.3 V at the middle code, through the sequencer's own lines for one column. The trim code is the one that moves
vclamp by the measured error in 1 mV steps. The same pixel is then read at the run's temperature
and supply with that code. Both reads run in one ngspice session, so they share the run's mismatch
sample. With TRIM_SEARCH=full the code comes from a binary search on transistors at 27 C and 3.3 V
instead.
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
TRIM_TEMP = 27
TRIM_VDD = 3.3


class SimulationFailed(Exception):
    pass


def read_level(log, name="black_out"):
    return value(log, name)


def trim_code(error_mv):
    """The code that cancels an error, with vclamp rising 1 mV a code, within 0 to 63."""
    return max(0, min(63, MIDDLE - round(error_mv / STEP_MV)))


def set_bits_from(vector):
    """Control lines that split an ngspice vector holding a code into the six parameters."""
    lines = []
    for bit in range(6):
        lines.append(f"let bit{bit} = floor({vector}/{2 ** bit}) - 2*floor({vector}/{2 ** (bit + 1)})")
        lines.append(f"let volts{bit} = bit{bit}*{os.environ['SIGNOFF_VLOGIC']}")
        lines.append(f"alter vtrim{bit} dc = $&volts{bit}")
    return lines


def read_at(temp, vdd, name):
    # sources and temperature change in place, so the circuit is not parsed again
    threshold = float(os.environ["SIGNOFF_VLOGIC"]) / 2
    return [f"alter vavdd dc = {vdd}", f"alter vbias_supply dc = {vdd}", f"option temp = {temp}",
            "tran 10n $read_stop 0 20n",
            f"meas tran {name} find v(cds_out) when v(ovalid)={threshold:g} fall=1"]


def deck(temp, vdd, full_search):
    lines = [
        "black level of one column, untrimmed and trimmed",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        # a looser time-step tolerance than the analog default of 7: it moved no read by more than
        # 0.02 mV at tt and saves a quarter of the run (design notes, run times)
        ".options trtol=15",
        f'.include "{ROOT}/build/black_phases.inc"',
        f'.include "{ROOT}/benches/readout.inc"',
        ".control",
        *read_at(TRIM_TEMP, TRIM_VDD, "untrimmed_out"),
    ]
    if full_search:
        # keep each bit, from the top, while the level stays at or below target; a shell variable
        # carries the code across the plots that each read makes
        lines.append("set codevar = 0")
        for bit in reversed(range(6)):
            lines += [f"let trial = $codevar + {2 ** bit}", *set_bits_from("trial"),
                      *read_at(TRIM_TEMP, TRIM_VDD, f"search{bit}_out"),
                      f"let trial = $codevar + {2 ** bit}",
                      f"if search{bit}_out le {TARGET}", 'set codevar = "$&trial"', "end"]
        lines.append("let code = $codevar")
    else:
        lines += [f"let code = {MIDDLE} - floor((untrimmed_out - {TARGET})*1000/{STEP_MV} + 0.5)",
                  "if code lt 0", "let code = 0", "end", "if code gt 63", "let code = 63", "end"]
    lines += ["print code", *set_bits_from("code"), *read_at(temp, vdd, "trimmed_out"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def value(log, name):
    """One 'name = number' of an ngspice log; any error, failed or repeated measure fails."""
    if re.search(r"(?mi)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small", log):
        raise SimulationFailed("ngspice reported an error or a failed measure")
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationFailed(f"expected one {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationFailed(f"{name} is not a number: {found[0]}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        full_search = os.environ.get("TRIM_SEARCH") == "full"
        path = folder / "black.sp"
        path.write_text(deck(temp, vdd, full_search))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (folder / "black.log").write_text(log)
        if done.returncode != 0:
            raise SimulationFailed(f"ngspice exited with {done.returncode}; see {folder}/black.log")
        untrimmed = (value(log, "untrimmed_out") - TARGET) * 1e3
        code = value(log, "code")
        trimmed = (value(log, "trimmed_out") - TARGET) * 1e3
        if not full_search and code != trim_code(untrimmed):
            raise SimulationFailed(f"ngspice chose code {code:g}, the rule gives {trim_code(untrimmed)}")
    except (SimulationFailed, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    print(f"untrimmed_signed_mv = {untrimmed:.4f}")
    print(f"untrimmed_err_mv = {abs(untrimmed):.4f}")
    print(f"{'search_code' if full_search else 'trim_code'} = {code:g}")
    print(f"trimmed_signed_mv = {trimmed:.4f}")
    print(f"trimmed_err_mv = {abs(trimmed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
