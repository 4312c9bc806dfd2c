"""Black level of one column before and after the production trim, on transistors.

A part is trimmed once on the test floor, at 27 C and 3.3 V, so each run reads its own mismatch
sample there first (a dark pixel of 2.1 V at the middle code), runs the production search on the
model seeded by that read, and reads the same pixel at its own temperature and supply with the
code found. Both reads run in one ngspice session, driven through a pipe, and the sample's fixed
seed gives every run of a sample the same code. TRIM_SEARCH=full searches on the transistors.

The trim read sets its own temperature and supply, and the deck's vdd parameter reaches only the
two supplies that it alters, so the read does not depend on the run's own point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from trim import search as trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 3.3
ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small")


class SimulationFailed(Exception):
    pass


def value(log, name):
    """One 'name = number' of an ngspice log; any error, failed or repeated measure fails."""
    if ERROR.search(log):
        raise SimulationFailed("ngspice reported an error or a failed measure")
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationFailed(f"expected one {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationFailed(f"{name} is not a number: {found[0]}") from None


def read_level(log, name="black_out"):
    return value(log, name)


def code_lines(code):
    """Control lines that set the six trim sources to a code."""
    high = float(os.environ["SIGNOFF_VLOGIC"])
    return [f"alter vtrim{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(6)]


def read_lines(temp, vdd, name):
    # sources and temperature change in place, so the circuit is not parsed again
    threshold = float(os.environ["SIGNOFF_VLOGIC"]) / 2
    return [f"alter vavdd dc = {vdd}", f"alter vbias_supply dc = {vdd}", f"option temp = {temp}",
            "tran 10n $read_stop 0 20n",
            f"meas tran {name} find v(cds_out) when v(ovalid)={threshold:g} fall=1"]


DECK_FILES = ("build/black_phases.inc", "benches/readout.inc")


def deck():
    return "\n".join([
        "black level of one column, untrimmed and trimmed",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        # the default time-step tolerance of 7: at 15 three of ten mismatch samples read up to
        # 0.31 mV off (design notes, black at the default tolerance)
        *(f'.include "{ROOT}/{name}"' for name in DECK_FILES),
        ".end",
    ]) + "\n"


class Session:
    """ngspice in pipe mode: each batch of commands ends with a marker, and its output is read up
    to that marker; the whole transcript is kept in the run's log."""

    def __init__(self, folder, path, timeout=1800):
        self.log = open(folder / "black.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.timeout = timeout

    def run(self, commands):
        self.count += 1
        marker = f"batch{self.count}done"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationFailed(f"ngspice ended before {marker}; see black.log")
        return "".join(lines)

    def read(self, code, temp, vdd, name):
        return value(self.run([*code_lines(code), *read_lines(temp, vdd, name)]), name)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def find_trim(session, full_search):
    """The untrimmed read at the middle code, the code the search ends on, and 1 if it is out of
    range, all at 27 C and 3.3 V."""
    untrimmed = session.read(trim.MIDDLE, TRIM_TEMP, TRIM_VDD, "untrimmed_out")
    if full_search:
        reads = iter(range(1, 64))
        read = lambda code: session.read(code, TRIM_TEMP, TRIM_VDD, f"search{next(reads)}_out")  # noqa: E731
    else:
        read = trim.seeded(untrimmed)
    try:
        return untrimmed, trim.search(read).code, 0
    except trim.TrimOutOfRange as error:
        print(f"Error: {error}; the code stays at its end stop")
        return untrimmed, error.code, 1


def measure(session, temp, vdd, full_search=False):
    """The run's own trim at 27 C and 3.3 V, then the trimmed read at the run's point."""
    untrimmed, code, out_of_range = find_trim(session, full_search)
    return untrimmed, code, out_of_range, session.read(code, temp, vdd, "trimmed_out")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    session = None
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        full_search = os.environ.get("TRIM_SEARCH") == "full"
        path = folder / "black.sp"
        path.write_text(deck())
        session = Session(folder, path)
        untrimmed, code, out_of_range, trimmed = measure(session, temp, vdd, full_search)
    except (SimulationFailed, trim.BadReading, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1
    finally:
        if session:
            session.close()
    print(f"untrimmed_signed_mv = {(untrimmed - trim.TARGET) * 1e3:.4f}")
    print(f"untrimmed_err_mv = {abs(untrimmed - trim.TARGET) * 1e3:.4f}")
    print(f"{'search_code' if full_search else 'trim_code'} = {code}")
    print(f"trim_out_of_range = {out_of_range}")
    print(f"trimmed_signed_mv = {(trimmed - trim.TARGET) * 1e3:.4f}")
    print(f"trimmed_err_mv = {abs(trimmed - trim.TARGET) * 1e3:.4f}")
    return 1 if out_of_range else 0


if __name__ == "__main__":
    sys.exit(main())
