"""Sequencer lines and PGA output as ngspice sources, for benches that read column 1 alone.

The sequencer runs in Icarus on the frame's clock (benches/seq_phases.sv prints each change of
its outputs) for one line per pixel plus one that reads the last. Every output becomes a PWL
source with 1 ns edges behind 50 ohm. The PGA output follows the README's timing table: a line's
reset level until 20 ns after the reset hold edge, then its signal level until 20 ns after the
signal hold edge, with 20 ns edges. A span in which every output but rst_n is low and nothing
moves is cut to IDLE_NS, so the bench does not simulate an empty line; every edge keeps its order
and its distance to the edges beside it.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ["rst_n", "tok_d", "tok_clk", "busen_o", "busen_e", "inprst_o", "inprst_e", "rdrst_o",
           "rdrst_e", "rdsig_o", "rdsig_e", "bank", "clamp", "samp_ro", "samp_so", "samp_re",
           "samp_se", "ovalid"]
# lines that keep their own node name in readout.inc; the others reach the phase driver as s_NAME
DIRECT = {"rst_n", "tok_d", "tok_clk", "ovalid"}
CLOCK_NS = 200
FIRST_EDGE_NS = 100
LOGIC_EDGE_NS = 1
PGA_EDGE_NS = 20
PGA_DELAY_NS = 20
IDLE_NS = 200
AFTER_LAST_NS = 10


class BadTrace(Exception):
    pass


def parse(text):
    """The outputs' changes as (time_ns, {name: 0 or 1}), and the times at which line rises."""
    states, line_starts, line = {}, [], "0"
    pattern = re.compile(r"^\s*(\d+)\s+(.*)$")
    for number, text_line in enumerate(text.splitlines(), 1):
        if not text_line.strip() or "$finish" in text_line:
            continue
        match = pattern.match(text_line)
        if not match:
            raise BadTrace(f"line {number}: not a trace line: {text_line.strip()}")
        values = dict(item.split("=", 1) for item in match[2].split() if "=" in item)
        now = values.pop("line", None)
        if now not in ("0", "1") or sorted(values) != sorted(OUTPUTS):
            raise BadTrace(f"line {number}: expected line and the outputs {', '.join(OUTPUTS)}")
        if now == "1" and line != "1":
            line_starts.append(int(match[1]))
        line = now
        states[int(match[1])] = values
    if not states:
        raise BadTrace("the trace holds no output")
    events, last = [], None
    for time in sorted(states):
        values = {}
        for name in OUTPUTS:
            value = states[time][name]
            if value not in ("0", "1"):
                # flip-flops are unknown until the first clock edge under reset; later it fails
                if last is None and value in ("x", "z"):
                    value = "0"
                else:
                    raise BadTrace(f"{name} is {value} at {time} ns")
            values[name] = int(value)
        if values != last:
            events.append((time, values))
            last = values
    return events, line_starts


def falls(events, name):
    times, level = [], 0
    for time, values in events:
        if level and not values[name]:
            times.append(time)
        level = values[name]
    return times


def pga_moves(line_starts):
    """For each line, the start of the PGA's move to the signal level and back to reset."""
    moves = []
    for start in line_starts:
        edge0 = FIRST_EDGE_NS + CLOCK_NS * ((start - FIRST_EDGE_NS) // CLOCK_NS + 1)
        moves.append((edge0 + 6 * CLOCK_NS + PGA_DELAY_NS, edge0 + 10 * CLOCK_NS + PGA_DELAY_NS))
    return moves


def cuts(events, edges, stop):
    """Spans (begin, end) to shorten: every output but rst_n low, and no edge inside."""
    times = sorted(set(edges) | {time for time, _ in events} | {stop})
    quiet = {time: not any(values[name] for name in OUTPUTS if name != "rst_n") for time, values in events}
    spans, state = [], True
    for here, after in zip(times, times[1:]):
        state = quiet.get(here, state)
        begin = here + (PGA_EDGE_NS if here in edges else LOGIC_EDGE_NS)
        if state and after - begin > IDLE_NS:
            spans.append((begin, after))
    return spans


def squeeze(time, spans):
    """A time on the bench's axis, after each span before it is cut to IDLE_NS."""
    shift = 0
    for begin, end in spans:
        if time >= end:
            shift += end - begin - IDLE_NS
        elif time > begin:
            raise BadTrace(f"an edge at {time} ns lies in a cut span")
    return time - shift


def pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def sources(events, line_starts, pixels):
    """The include's text, and the bench's stop time in ns."""
    if len(line_starts) != len(pixels) + 1:
        raise BadTrace(f"{len(line_starts)} lines for {len(pixels)} pixels, expected one more")
    samples = falls(events, "ovalid")
    if len(samples) != len(pixels):
        raise BadTrace(f"ovalid falls {len(samples)} times for {len(pixels)} pixels")
    stop = samples[-1] + AFTER_LAST_NS
    events = [(time, values) for time, values in events if time <= stop]
    moves = pga_moves(line_starts)
    edges = [time for pair in moves for time in pair if time < stop]
    spans = cuts(events, edges, stop)

    lines = [f"* sequencer lines, {IDLE_NS} ns kept of each span where every line is low", ".param hi={vlogic}"]
    for name in OUTPUTS:
        points, level = [(0, "0")], 0
        for time, values in events:
            if values[name] != level:
                at = squeeze(time, spans)
                points += [(at, "{hi}" if level else "0"), (at + LOGIC_EDGE_NS, "{hi}" if values[name] else "0")]
                level = values[name]
        node = name if name in DIRECT else f"s_{name}"
        lines += [f"v{name} {name}_src 0 pwl({pwl(points)})", f"r{name} {name}_src {node} 50"]

    # the last line has no pixel of its own and repeats the one before
    levels = pixels + pixels[-1:]
    points = [(0, levels[0][0])]
    for index, (to_signal, to_reset) in enumerate(moves):
        reset, signal = levels[index]
        following = levels[index + 1][0] if index + 1 < len(levels) else reset
        for time, before, after in ((to_signal, reset, signal), (to_reset, signal, following)):
            if time < stop:
                at = squeeze(time, spans)
                points += [(at, before), (at + PGA_EDGE_NS, after)]
    lines += ["* pga output through 1 kohm", f"vpga pga 0 pwl({pwl(points)})", "rpga pga in 1k"]
    lines += [".param " + " ".join(f"reset{index}={reset} signal{index}={signal}"
                                   for index, (reset, signal) in enumerate(pixels, 1))]
    return "\n".join(lines) + "\n", squeeze(stop, spans)


def trace(columns, lines):
    program = ROOT / "build" / f"seq_phases{columns}.vvp"
    program.parent.mkdir(exist_ok=True)
    subprocess.run(["iverilog", "-g2012", f"-Pseq_phases.COLUMNS={columns}", "-o", str(program),
                    str(ROOT / "benches/seq_phases.sv"), str(ROOT / "rtl/seq.sv")], check=True)
    period = (6 + columns) * 2 * CLOCK_NS
    done = subprocess.run(["vvp", "-n", str(program), f"+lines={lines}", f"+period={period}",
                           f"+stop={(lines + 1) * period + 1000}"], capture_output=True, text=True, check=True)
    return done.stdout


def pixel(text):
    reset, signal = (float(value) for value in text.split(":"))
    return reset, signal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("output")
    parser.add_argument("pixels", nargs="+", type=pixel, help="RESET:SIGNAL in volts, one for each line")
    parser.add_argument("--columns", type=int, default=1)
    parser.add_argument("--tran", action="store_true", help="end with a .tran line up to the last sample")
    args = parser.parse_args(argv)
    try:
        events, starts = parse(trace(args.columns, len(args.pixels) + 1))
        text, stop = sources(events, starts, args.pixels)
    except (BadTrace, subprocess.CalledProcessError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if args.tran:
        text += f".tran 10n {stop:g}n 0 20n\n"
    else:
        text += f".control\nset read_stop = {stop:g}n\n.endc\n"
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
