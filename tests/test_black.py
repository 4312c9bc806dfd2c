import sys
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


class PartOfTheFloor:
    """A mismatch sample whose black level moves with code, temperature and supply, read by its
    trim and trimmed reads as the bench reads them."""

    def __init__(self, untrimmed_mv):
        self.untrimmed_mv = untrimmed_mv
        self.reads = []

    def read(self, code, temp, vdd, name):
        self.reads.append((code, temp, vdd, name))
        drift_mv = 0.02 * (temp - 27) - 1.5 * (vdd - 3.3)
        return 2.0 + (self.untrimmed_mv + drift_mv + (code - 32) * 1.0) * 1e-3


class OwnTrim(unittest.TestCase):
    def test_two_points_of_one_sample_agree_on_the_code(self):
        cold = black.measure(PartOfTheFloor(1.67), 0, 3.0)
        hot = black.measure(PartOfTheFloor(1.67), 70, 3.6)
        self.assertEqual(cold[1], hot[1])
        self.assertEqual(cold[1], 30)
        self.assertAlmostEqual(cold[0], hot[0])

    def test_trim_read_at_27_c_and_3v3_and_trimmed_at_the_point(self):
        part = PartOfTheFloor(-2.4)
        untrimmed, code, out_of_range, trimmed = black.measure(part, 70, 3.0)
        self.assertEqual(part.reads[0], (32, 27, 3.3, "untrimmed_out"))
        self.assertEqual(part.reads[-1], (34, 70, 3.0, "trimmed_out"))
        self.assertEqual((code, out_of_range), (34, 0))
        self.assertAlmostEqual((trimmed - 2.0) * 1e3, -2.4 + 0.86 + 0.45 + 2.0, places=6)

    def test_samples_apart_find_codes_apart(self):
        self.assertEqual(black.measure(PartOfTheFloor(3.2), 27, 3.3)[1], 29)
        self.assertEqual(black.measure(PartOfTheFloor(-3.2), 27, 3.3)[1], 35)

    def test_out_of_range_ends_at_the_stop(self):
        untrimmed, code, out_of_range, _ = black.measure(PartOfTheFloor(40.0), 27, 3.3)
        self.assertEqual((code, out_of_range), (0, 1))


if __name__ == "__main__":
    unittest.main()
