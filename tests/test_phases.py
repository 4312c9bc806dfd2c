import re
import shutil
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import phases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def row(time, line=0, **high):
    values = " ".join(f"{name}={high.get(name, 0)}" for name in phases.OUTPUTS)
    return f"{time} line={line} {values}"


def edges_of(text):
    """Each source's PWL as a list of (time_ns, level) where the level changes."""
    found = {}
    for match in re.finditer(r"^v(\w+) \w+ 0 pwl\((.*)\)$", text, re.M):
        tokens = match[2].split()
        points = [(float(tokens[index][:-1]), tokens[index + 1]) for index in range(0, len(tokens), 2)]
        found[match[1]] = [(time, level) for (time, level), (_, before) in zip(points[1:], points)
                           if level != before]
    return found


class Parse(unittest.TestCase):
    def test_known_trace(self):
        events, starts = phases.parse((CASES / "phases_short.txt").read_text())
        self.assertEqual(starts, [450])
        self.assertEqual([time for time, _ in events], [100, 250, 900, 1700])
        self.assertEqual(events[2][1]["samp_ro"], 1)
        self.assertEqual(events[3][1]["samp_ro"], 0)

    def test_unknown_after_start_fails(self):
        text = "\n".join([row(100), row(300).replace("bank=0", "bank=x")])
        with self.assertRaises(phases.BadTrace):
            phases.parse(text)

    def test_garbled_fails(self):
        with self.assertRaises(phases.BadTrace):
            phases.parse((CASES / "phases_garbled.txt").read_text())

    def test_missing_output_fails(self):
        with self.assertRaises(phases.BadTrace):
            phases.parse(row(100).replace(" ovalid=0", ""))

    def test_empty_fails(self):
        with self.assertRaises(phases.BadTrace):
            phases.parse("")


class Squeeze(unittest.TestCase):
    def test_long_quiet_span_is_cut(self):
        # all low from 1001 to 5000: 3999 ns shrink to 200, so 5000 moves to 1201
        events = [(0, dict(dict.fromkeys(phases.OUTPUTS, 0), samp_ro=1)), (1000, dict.fromkeys(phases.OUTPUTS, 0)),
                  (5000, dict(dict.fromkeys(phases.OUTPUTS, 0), samp_ro=1))]
        spans = phases.cuts(events, [], 6000)
        self.assertEqual(spans, [(1001, 5000)])
        self.assertEqual(phases.squeeze(5000, spans), 1201)
        self.assertEqual(phases.squeeze(900, spans), 900)

    def test_active_span_is_kept(self):
        # samp_ro high from 100 to 900: a long span, but a line is high, so nothing is cut
        events = [(0, dict.fromkeys(phases.OUTPUTS, 0)), (100, dict(dict.fromkeys(phases.OUTPUTS, 0), samp_ro=1)),
                  (900, dict.fromkeys(phases.OUTPUTS, 0))]
        spans = phases.cuts(events, [], 1000)
        self.assertEqual(spans, [])
        self.assertEqual(phases.squeeze(900, spans), 900)

    def test_pga_edge_keeps_its_span(self):
        events = [(0, dict.fromkeys(phases.OUTPUTS, 0)), (3000, dict(dict.fromkeys(phases.OUTPUTS, 0), samp_ro=1))]
        spans = phases.cuts(events, [1500], 4000)
        self.assertEqual(phases.squeeze(1500, spans), 201)
        self.assertEqual(phases.squeeze(3000, spans), 201 + 20 + 200)

    def test_edge_inside_a_span_fails(self):
        with self.assertRaises(phases.BadTrace):
            phases.squeeze(2000, [(1001, 5000)])


class Pga(unittest.TestCase):
    def test_moves_follow_the_timing_table(self):
        # line at 450: edge 0 at 500, reset hold edge at cycle 6 (1700), signal hold at cycle 10
        self.assertEqual(phases.pga_moves([450]), [(1720, 2520)])
        # a line exactly on an edge is seen on the next one
        self.assertEqual(phases.pga_moves([500]), [(1920, 2720)])


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing")
class AgainstTheSequencer(unittest.TestCase):
    """The generated sources, with each cut span put back, change exactly where seq.sv's outputs do."""

    def check(self, pixels):
        trace = phases.trace(1, len(pixels) + 1)
        events, starts = phases.parse(trace)
        text, stop = phases.sources(events, starts, pixels)
        samples = phases.falls(events, "ovalid")
        last = samples[-1] + phases.AFTER_LAST_NS
        kept = [(time, values) for time, values in events if time <= last]
        moves = [time for pair in phases.pga_moves(starts) for time in pair if time < last]
        spans = phases.cuts(kept, moves, last)
        self.assertEqual(stop, phases.squeeze(last, spans))
        found = edges_of(text)
        for name in phases.OUTPUTS:
            expected, level = [], 0
            for time, values in kept:
                if values[name] != level:
                    expected.append((phases.squeeze(time, spans) + phases.LOGIC_EDGE_NS,
                                     "{hi}" if values[name] else "0"))
                    level = values[name]
            self.assertEqual(found[name], expected, name)
        # the bench samples as often as the sequencer raises ovalid, once a pixel
        self.assertEqual(len(samples), len(pixels))
        for begin, end in spans:
            for time, values in kept:
                if begin < time < end:
                    self.fail(f"an edge at {time} ns was cut")

    def test_one_dark_pixel(self):
        self.check([(2.1, 2.1)])

    def test_three_pixels(self):
        self.check([(2.2, 1.2), (2.2, 1.7), (2.05, 2.05)])

    def test_pixel_count_must_match_the_reads(self):
        events, starts = phases.parse(phases.trace(1, 2))
        with self.assertRaises(phases.BadTrace):
            phases.sources(events, starts, [(2.1, 2.1), (2.2, 1.2)])

    def test_pga_levels_follow_the_pixels(self):
        # reset, then signal after the reset hold edge, then the last line repeats the pixel
        events, starts = phases.parse(phases.trace(1, 2))
        text, _ = phases.sources(events, starts, [(2.2, 1.2)])
        levels = [float(level) for level in re.search(r"^vpga pga 0 pwl\((.*)\)$", text, re.M)[1].split()[1::2]]
        self.assertEqual(levels[:3], [2.2, 2.2, 1.2])
        self.assertEqual(levels[3:5], [1.2, 2.2])

    def test_sampling_phases_never_touch(self):
        # the signal sample turns on one clock after the reset sample turns off
        events, _ = phases.parse(phases.trace(1, 2))
        on = {name: [time for (time, values), (_, before) in zip(events[1:], events)
                     if values[name] and not before[name]] for name in ("samp_ro", "samp_so", "samp_re", "samp_se")}
        off = {name: phases.falls(events, name) for name in on}
        self.assertEqual(on["samp_so"][0] - off["samp_ro"][0], phases.CLOCK_NS)
        self.assertEqual(on["samp_se"][0] - off["samp_re"][0], phases.CLOCK_NS)


if __name__ == "__main__":
    unittest.main()
