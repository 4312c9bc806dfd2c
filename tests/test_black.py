import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import black  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class ReadLevel(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(black.read_level((CASES / "black_good.log").read_text()), 2.0074)

    def test_failed_measure(self):
        with self.assertRaises(black.SimulationFailed):
            black.read_level((CASES / "black_failed.log").read_text())

    def test_garbled(self):
        with self.assertRaises(black.SimulationFailed):
            black.read_level((CASES / "black_garbled.log").read_text())

    def test_error_line(self):
        with self.assertRaises(black.SimulationFailed):
            black.read_level((CASES / "black_error.log").read_text())

    def test_missing(self):
        with self.assertRaises(black.SimulationFailed):
            black.read_level("Doing analysis at TEMP = 27\n")


HEADER = """* tt temp=0 vdd=3.0 sample 1
.param mismatch_factor=1
.include /kit/corners/tt.spice
.option seed=1 reltol=1e-4
.temp 0
.param vdd=3.0
.param vlogic=1.8
"""


class PartKey(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(".subckt a x\n.ends\n")

    def key(self, header):
        return black.part_key(header, [self.netlist])

    def test_own_temperature_and_supply_do_not_count(self):
        other = HEADER.replace("* tt temp=0 vdd=3.0", "* tt temp=70 vdd=3.6").replace(".temp 0", ".temp 70")
        self.assertEqual(self.key(HEADER), self.key(other.replace("vdd=3.0", "vdd=3.6")))

    def test_seed_corner_and_logic_supply_count(self):
        for old, new in ((".option seed=1", ".option seed=2"), ("corners/tt.spice", "corners/ss.spice"),
                         ("vlogic=1.8", "vlogic=1.62"), ("mismatch_factor=1", "mismatch_factor=0")):
            self.assertNotEqual(self.key(HEADER), self.key(HEADER.replace(old, new)), new)

    def test_netlist_counts(self):
        before = self.key(HEADER)
        self.netlist.write_text(".subckt a x y\n.ends\n")
        self.assertNotEqual(before, self.key(HEADER))

    def test_included_files_and_a_missing_one(self):
        (self.folder / "top.inc").write_text('.include sub/leaf.inc\n.include "sub/leaf.inc"\n')
        (self.folder / "sub").mkdir()
        (self.folder / "sub" / "leaf.inc").write_text("r1 a b 1k\n")
        found = black.included(self.folder / "top.inc")
        self.assertEqual([path.name for path in found], ["top.inc", "leaf.inc"])
        (self.folder / "sub" / "leaf.inc").unlink()
        with self.assertRaises(black.BadPart):
            black.included(self.folder / "top.inc")


class PartRecord(unittest.TestCase):
    def setUp(self):
        self.path = Path(tempfile.mkdtemp()) / "part_x.json"

    def test_round_trip(self):
        black.keep_part(self.path, 2.0016, 30, 0, "tt_temp_0_vdd_3.0_sample_1")
        self.assertEqual(black.load_part(self.path), (2.0016, 30, 0, "tt_temp_0_vdd_3.0_sample_1"))

    def test_missing(self):
        with self.assertRaises(black.BadPart):
            black.load_part(self.path)

    def test_garbled(self):
        for text in ("{not json", json.dumps({"untrimmed": 2.0, "code": 30}),
                     json.dumps({"untrimmed": "x", "code": 30, "out_of_range": 0}),
                     json.dumps({"untrimmed": 2.0, "code": 64, "out_of_range": 0}),
                     json.dumps({"untrimmed": 2.0, "code": 30.0, "out_of_range": 0}),
                     json.dumps({"untrimmed": 2.0, "code": 30, "out_of_range": 2})):
            self.path.write_text(text)
            with self.assertRaises(black.BadPart, msg=text):
                black.load_part(self.path)


if __name__ == "__main__":
    unittest.main()
