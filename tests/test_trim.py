import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import search  # noqa: E402


class KnownOffsets(unittest.TestCase):
    def test_high_level_lowers_the_code(self):
        # 7.4 mV above target: seven codes down
        self.assertEqual(search.search(search.seeded(2.0074)).code, 25)

    def test_low_level_raises_the_code(self):
        self.assertEqual(search.search(search.seeded(1.9926)).code, 39)

    def test_on_target(self):
        self.assertEqual(search.search(search.seeded(2.0003)).code, 32)

    def test_six_reads(self):
        self.assertEqual(len(search.search(search.seeded(2.0111)).reads), 6)

    def test_nearest_with_a_wider_step(self):
        # 1.5 mV a code: from 2.010 V at code 32, code 25 gives 1.9995 V and code 26 2.001 V
        result = search.search(lambda code: 2.010 + (code - 32) * 0.0015)
        self.assertEqual(result.code, 25)
        self.assertAlmostEqual(result.level, 1.9995)


class Averaging(unittest.TestCase):
    def test_mean_of_reads(self):
        # reads alternate 0.6 mV either side of the line, so their mean is on it
        reads = iter([2.0080, 2.0068] * 100)
        result = search.search(search.averaged(lambda code: next(reads) + (code - 32) * 0.001, 16))
        self.assertEqual(result.code, 25)

    def test_a_bad_read_fails_the_step(self):
        reads = iter([2.0074] * 5 + [math.nan])
        with self.assertRaises(search.BadReading):
            search.search(search.averaged(lambda code: next(reads), 16))


class EndStops(unittest.TestCase):
    def test_last_code_inside(self):
        self.assertEqual(search.search(search.seeded(2.031)).code, 1)
        self.assertEqual(search.search(search.seeded(1.969)).code, 63)

    def test_too_high(self):
        with self.assertRaises(search.TrimOutOfRange) as caught:
            search.search(search.seeded(2.033))
        self.assertEqual(caught.exception.code, 0)

    def test_too_low(self):
        with self.assertRaises(search.TrimOutOfRange) as caught:
            search.search(search.seeded(1.960))
        self.assertEqual(caught.exception.code, 63)


class BadReadings(unittest.TestCase):
    def test_missing(self):
        with self.assertRaises(search.BadReading):
            search.search(lambda code: None)

    def test_garbled(self):
        for reading in ("2.0", math.nan, math.inf, True):
            with self.assertRaises(search.BadReading):
                search.search(lambda code, reading=reading: reading)

    def test_not_a_black_level(self):
        with self.assertRaises(search.BadReading):
            search.search(lambda code: 0.0)
        with self.assertRaises(search.BadReading):
            search.seeded(3.3)


if __name__ == "__main__":
    unittest.main()
