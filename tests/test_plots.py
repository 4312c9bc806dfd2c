import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "plots_run"
BAD = CASES / "plots_bad"


class Settle(unittest.TestCase):
    def test_rising_and_falling(self):
        times, volts = plots.read_wrdata(RUN / "spec/model/tt/settle_dual.txt")
        self.assertEqual(len(times), 12)

        # final values read between two points: 2.200 V at 795 ns and 1.200 V at 1195 ns
        after, error = plots.settle_error(times, volts, 400e-9, 795e-9)
        self.assertEqual([round(x) for x in after], [0, 20, 40, 100, 390])
        for got, expected in zip(error, [-1000, -200, 50, -10, -1]):
            self.assertAlmostEqual(got, expected, places=6)
        after, error = plots.settle_error(times, volts, 800e-9, 1195e-9)
        self.assertEqual([round(x) for x in after], [0, 20, 40, 100, 390])
        for got, expected in zip(error, [1001, 200, -50, 10, 0.5]):
            self.assertAlmostEqual(got, expected, places=6)

    def test_loops_and_corners(self):
        curves = plots.read_settle(RUN)
        self.assertEqual(sorted(curves), sorted((corner, loop, edge) for corner in ("tt", "ss_hot")
                                                for loop in ("dual", "single") for edge in ("rising", "falling")))
        self.assertAlmostEqual(curves["tt", "dual", "rising"][1][3], -10, places=6)
        self.assertAlmostEqual(curves["tt", "single", "rising"][1][1], -50, places=6)
        # 1.25 V at 900 ns against 1.2001 V, read at 1195 ns between 1.202 V and 1.200 V
        self.assertAlmostEqual(curves["ss_hot", "single", "falling"][1][1], 49.9, places=6)

    def test_garbled(self):
        with self.assertRaisesRegex(plots.BadRun, "settle_dual.txt:4"):
            plots.read_wrdata(BAD / "spec/model/tt/settle_dual.txt")
        with self.assertRaises(plots.BadRun):
            plots.read_settle(BAD)

    def test_ends_before_the_falling_edge_settles(self):
        times, volts = plots.read_wrdata(BAD / "spec/model/ss_hot/settle_dual.txt")
        plots.settle_error(times, volts, 400e-9, 795e-9)
        with self.assertRaisesRegex(plots.BadRun, "ends at 840 ns"):
            plots.settle_error(times, volts, 800e-9, 1195e-9)

    def test_missing(self):
        with self.assertRaises(plots.BadRun):
            plots.read_wrdata(RUN / "spec/model/tt/settle_none.txt")
        with self.assertRaisesRegex(plots.BadRun, "no runs of the model bench"):
            plots.read_settle(RUN / "spec")


class Inl(unittest.TestCase):
    # the worst deviations are the inl_mv that the bench printed from the same logs
    def test_corners(self):
        levels = plots.read_inl(RUN)
        self.assertEqual(list(levels), ["tt", "ss_cold"])
        for corner, inl_mv in (("tt", 0.7376), ("ss_cold", 0.8737)):
            points = levels[corner]
            self.assertEqual([round(x, 3) for x, _ in points], [round(1 - k / 10, 3) for k in range(11)])
            self.assertAlmostEqual(max(abs(y) for _, y in points), inl_mv, places=3)
        # the line's ends lie below it, its middle above
        self.assertLess(levels["tt"][0][1], -0.7)
        self.assertGreater(levels["tt"][5][1], 0.4)

    def test_missing_reading(self):
        with self.assertRaisesRegex(plots.BadRun, "y7"):
            plots.read_inl(BAD)

    def test_no_runs(self):
        with self.assertRaisesRegex(plots.BadRun, "no runs of the inl bench"):
            plots.read_inl(CASES)


class Black(unittest.TestCase):
    def test_points(self):
        points = sorted(plots.read_black(RUN), key=lambda point: (point["temp"], point["vdd"]))
        self.assertEqual([(p["temp"], p["vdd"], p["sample"]) for p in points],
                         [(0.0, 3.0, 0), (27.0, 3.3, 1), (70.0, 3.6, 2)])
        self.assertEqual([(p["untrimmed"], p["trimmed"]) for p in points],
                         [(1.602, 0.231), (1.514, -0.795), (-1.22, 0.41)])

    def test_error_in_the_log(self):
        with self.assertRaisesRegex(plots.BadRun, "error"):
            plots.read_figures(BAD / "spec/black/tt_temp_27_vdd_3.3_sample_1/command.log",
                               ["untrimmed_signed_mv", "trimmed_signed_mv"])

    def test_figure_missing(self):
        with self.assertRaisesRegex(plots.BadRun, "no trimmed_signed_mv"):
            plots.read_figures(CASES / "black_good.log", ["trimmed_signed_mv"])

    def test_run_without_conditions(self):
        with self.assertRaisesRegex(plots.BadRun, "no temperature and supply"):
            plots.read_black(BAD)


class Noise(unittest.TestCase):
    def test_typical_corner(self):
        frequencies, densities = plots.read_noise(RUN)
        self.assertEqual(frequencies, [1e3, 1e6, 1e9])
        self.assertEqual(list(densities), ["read", "pair", "bus_sense", "other"])
        self.assertEqual(densities["read"], [4e-20, 9e-16, 1e-18])
        self.assertEqual(densities["bus_sense"][2], 9.9e-19)

    def test_garbled(self):
        with self.assertRaises(plots.BadRun):
            plots.read_noise(BAD)

    def test_missing(self):
        with self.assertRaises(plots.BadRun):
            plots.read_spectrum(RUN / "spec/noise/tt_temp_70/no_such_file.txt")


class Main(unittest.TestCase):
    # every failure comes before matplotlib is needed, and leaves no folder or file behind
    def fails(self, run, *names):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "plots"
            error = io.StringIO()
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(error):
                code = plots.main([str(run), str(out), *names])
            self.assertEqual(code, 1)
            self.assertFalse(out.exists())
        self.assertTrue(error.getvalue().startswith("Error: "), error.getvalue())

    def test_missing_folder(self):
        self.fails(CASES / "no_such_run")

    def test_bad_runs(self):
        self.fails(BAD)
        for name in plots.PLOTS:
            self.fails(BAD, name)


if __name__ == "__main__":
    unittest.main()
