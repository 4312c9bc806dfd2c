"""The sequencer's testbench and reset test in Icarus, at 4 and at 128 columns.

Both top modules of benches/seq_check.sv are built around rtl/seq.sv and the kit's Verilog
flip-flops, and run once for each column count. The figures are the totals over both counts:
failures (the testbench's failed checks) and unknown_outputs (unknown or floating outputs in the
reset test's window). A run that fails, or a log whose figures are missing, repeated or not counts,
is an error.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/seq_check.sv"
KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
COLUMNS = (4, 128)


class BenchFailed(Exception):
    pass


def count(text, name):
    """The one 'name = N' of a log, N a count."""
    found = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
    if len(found) != 1:
        raise BenchFailed(f"expected one {name}, found {len(found)}")
    if not re.fullmatch(r"\s*\d+\s*", found[0]):
        raise BenchFailed(f"{name} is not a count: {found[0].strip()}")
    return int(found[0])


def read_check(text):
    """Failed checks of one testbench log, which must have sampled something."""
    if count(text, "samples") == 0:
        raise BenchFailed("the testbench took no sample")
    return count(text, "failures")


def read_reset(text):
    """Unknown outputs of one reset test log. The outputs must have been unknown before reset,
    or the test did not start from unknown registers."""
    if count(text, "samples") == 0:
        raise BenchFailed("the reset test took no sample")
    if count(text, "unknown_before_reset") == 0:
        raise BenchFailed("no output was unknown before reset")
    return count(text, "unknown_outputs")


def totals(check_logs, reset_logs):
    if not check_logs or not reset_logs:
        raise BenchFailed("a bench has no log")
    return sum(read_check(text) for text in check_logs), sum(read_reset(text) for text in reset_logs)


def run(top, columns, folder, kit):
    program = folder / f"{top}{columns}.vvp"
    log = folder / f"{top}{columns}.log"
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", f"-P{top}.COLUMNS={columns}",
                            "-s", top, "-o", str(program), str(BENCH), str(ROOT / "rtl/seq.sv"),
                            "-l", str(kit / "primitives.v"), "-l", str(kit / "sky130_fd_sc_hd.v")],
                           capture_output=True, text=True)
    (folder / f"{top}{columns}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchFailed(f"iverilog exited with {build.returncode} for {top} at {columns} columns; see {log.parent}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchFailed(f"vvp exited with {done.returncode} for {top} at {columns} columns; see {log}")
    return done.stdout


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "icarus"
    else:
        folder = ROOT / "build/seq"
    try:
        if "PDK_ROOT" not in os.environ:
            raise BenchFailed("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT
        if not (kit / "sky130_fd_sc_hd.v").is_file():
            raise BenchFailed(f"the kit's Verilog models are not in {kit}")
        folder.mkdir(parents=True, exist_ok=True)
        check_logs = [run("seq_check", columns, folder, kit) for columns in COLUMNS]
        reset_logs = [run("seq_reset", columns, folder, kit) for columns in COLUMNS]
        failures, unknown = totals(check_logs, reset_logs)
    except (BenchFailed, OSError) as error:
        print(f"Error: {error}")
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
