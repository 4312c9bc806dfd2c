import io
import contextlib
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linefit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def figures(*args):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = linefit.main(list(args))
    values = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return code, values


class KnownAnswer(unittest.TestCase):
    # a 3 mV outlier at x = -0.4 keeps 1 - 1/6 - 0.01/0.7 of itself after the fit
    def test_frame_outlier(self):
        code, values = figures("frame", str(CASES / "line_outlier.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["frame_err_mv"], 2.4571, places=3)
        self.assertAlmostEqual(values["frame_gain"], 0.9, delta=0.003)

    def test_inl_refers_to_input(self):
        code, values = figures("inl", str(CASES / "line_outlier.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["inl_mv"], 2.4571 / values["inl_gain"], places=3)
        self.assertGreater(values["inl_mv"], 2.6)

    def test_sign_of_gain(self):
        points = [(x, 2.0 - 0.9 * x) for x in (0.0, -0.5, -1.0)]
        offset, gain, residuals = linefit.fit(points)
        self.assertAlmostEqual(gain, -0.9)
        self.assertAlmostEqual(offset, 2.0)
        self.assertLess(max(map(abs, residuals)), 1e-12)


class FromLog(unittest.TestCase):
    # the seventh reading lies outside --count 6 and must not count
    def test_known_answer_from_log(self):
        code, values = figures("frame", "--count", "6", str(CASES / "line_outlier.log"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["frame_err_mv"], 2.4571, places=3)

    def test_count_too_high(self):
        self.assertEqual(figures("frame", "--count", "8", str(CASES / "line_outlier.log"))[0], 1)

    def test_failed_measure_in_log(self):
        self.assertEqual(figures("frame", "--count", "8", str(CASES / "frame_log_failed.log"))[0], 1)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(linefit.worst([0.002, -0.003]), -0.003)
        self.assertEqual(linefit.worst([-0.003, 0.002]), -0.003)
        self.assertEqual(linefit.worst([0.003, -0.002]), 0.003)
        self.assertEqual(linefit.worst([-0.002, 0.003]), 0.003)


class BadInput(unittest.TestCase):
    def test_garbled(self):
        self.assertEqual(figures("frame", str(CASES / "line_garbled.txt"))[0], 1)

    def test_missing_reading(self):
        self.assertEqual(figures("frame", str(CASES / "line_missing.txt"))[0], 1)

    def test_failed_measure(self):
        self.assertEqual(figures("inl", str(CASES / "line_failed_measure.txt"))[0], 1)

    def test_missing_file(self):
        self.assertEqual(figures("frame", str(CASES / "no_such_file.txt"))[0], 1)


if __name__ == "__main__":
    unittest.main()
