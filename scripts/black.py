"""Black level of one column before and after the production trim, on transistors.

A dark pixel (2.1 V, set where the Makefile makes build/black_phases.inc) is read at 27 C and
3.3 V at the middle code, through the sequencer's own lines for one column. That read seeds the
model's black level against code, and the production trim's binary search runs on the model. The
code it finds is applied and the same pixel is read at the run's temperature and supply. Every
read runs in one ngspice session, driven through a pipe, so all share the run's mismatch sample.
With TRIM_SEARCH=full the binary search reads the transistors at 27 C and 3.3 V instead.

A part is trimmed once, as on the test floor: the first run of a mismatch sample reads it at 27 C
and 3.3 V, runs the search and keeps the read and the code in the bench's folder of this sign-off
run (part_<key>.json, the key made by part_key); the sample's runs at the other temperatures and
supplies apply that code. The read does not depend on the run's own temperature and supply: it
sets both itself, and the deck's vdd parameter reaches only the two supplies that it alters.
"""

import fcntl
import hashlib
import json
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


# header lines that set the run's own temperature and supply, or only name it
POINT_LINE = re.compile(r"(?i)^\s*(\*|\.temp\b|\.param\s+vdd\s*=)")
INCLUDE = re.compile(r'(?mi)^\s*\.include\s+"?([^"\s]+)"?')


class BadPart(Exception):
    pass


def included(path, seen=None):
    """Every file that a deck reaches through .include, itself first; a missing one fails."""
    path = Path(path).resolve()
    seen = [] if seen is None else seen
    if path in seen:
        return seen
    if not path.is_file():
        raise BadPart(f"{path} is included and missing")
    seen.append(path)
    for name in INCLUDE.findall(path.read_text()):
        included(path.parent / name, seen)
    return seen


def part_key(header, files):
    """The part a run reads at the trim's temperature and supply: its header without comments, .temp
    and .param vdd lines, and the text of every other file of the deck, hashed."""
    digest = hashlib.sha256()
    kept = [line.strip() for line in header.splitlines() if line.strip() and not POINT_LINE.match(line)]
    digest.update("\n".join(kept).encode())
    for path in files:
        digest.update(b"\0" + Path(path).read_bytes())
    return digest.hexdigest()[:20]


def load_part(path):
    """untrimmed level (V), code and out-of-range flag that an earlier run of the part kept."""
    try:
        record = json.loads(Path(path).read_text())
        untrimmed, code, out_of_range = trim.checked(record["untrimmed"]), record["code"], record["out_of_range"]
    except (OSError, ValueError, KeyError, TypeError, trim.BadReading) as error:
        raise BadPart(f"{path} is not a trim record: {error}") from None
    if not isinstance(code, int) or not 0 <= code < trim.CODES or out_of_range not in (0, 1):
        raise BadPart(f"{path} holds code {code!r} and out_of_range {out_of_range!r}")
    return untrimmed, code, out_of_range, str(record.get("found_by", "?"))


def keep_part(path, untrimmed, code, out_of_range, found_by):
    part = Path(path)
    spare = part.with_suffix(".tmp")
    spare.write_text(json.dumps({"untrimmed": untrimmed, "code": code, "out_of_range": out_of_range,
                                 "found_by": found_by}) + "\n")
    os.replace(spare, part)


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


def trim_of_part(session, folder):
    """The part's trim: kept by an earlier run of the same part in this sign-off run, or found now
    and kept. A run that finds the part's trim under way waits for it."""
    # the header names the kit's files, which are hashed by name; the netlist includes nothing
    files = [Path(os.environ["SIGNOFF_NETLIST"])]
    for name in DECK_FILES:
        files += included(ROOT / name)
    key = part_key(Path(os.environ["SIGNOFF_HEADER"]).read_text(), files)
    part = folder.parent / f"part_{key}.json"
    with open(part.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if part.exists():
            untrimmed, code, out_of_range, found_by = load_part(part)
            print(f"trim of this part found by the run {found_by} (untrimmed read and code kept in {part.name})")
            if out_of_range:
                print(f"Error: the black level of this part lies outside the code's range; the code stays at its end stop {code}")
            return untrimmed, code, out_of_range
        untrimmed, code, out_of_range = find_trim(session, False)
        keep_part(part, untrimmed, code, out_of_range, folder.name)
        return untrimmed, code, out_of_range


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    session = None
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        full_search = os.environ.get("TRIM_SEARCH") == "full"
        path = folder / "black.sp"
        path.write_text(deck())
        session = Session(folder, path)
        if full_search:
            untrimmed, code, out_of_range = find_trim(session, True)
        else:
            untrimmed, code, out_of_range = trim_of_part(session, folder)
        trimmed = session.read(code, temp, vdd, "trimmed_out")
    except (SimulationFailed, BadPart, trim.BadReading, KeyError, ValueError, OSError) as error:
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
