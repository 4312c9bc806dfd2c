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


if __name__ == "__main__":
    unittest.main()
