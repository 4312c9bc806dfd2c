import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import records  # noqa: E402
from trim import population  # noqa: E402
from test_model import parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Transfer(unittest.TestCase):
    def test_inl_of_a_parabola(self):
        # u^2 over -0.5..0.5 sits 1/6 of its span off its best line at the ends
        levels = np.linspace(1.2, 2.2, 1001)
        self.assertAlmostEqual(records.inl_mv(levels, 1e-3 * (levels - 1.7) ** 2 / 0.25), 2 / 3, delta=0.002)

    def test_straight_line(self):
        levels = np.linspace(1.2, 2.2, 11)
        self.assertLess(records.inl_mv(levels, 0.83 * levels + 0.1), 1e-9)

    def test_run(self):
        # follower square 0.002 V/V^2 through a sampler of 0.8: 0.0016 (V - 1.7)^2, INL 0.267 mV
        table = parameters(follower=[1.7, 0.9, 0.002], sampler_gain=[0.8, 0.0], clamp_step=[0.001, 0.0])
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "spec" / "model" / "tt"
            run.mkdir(parents=True)
            (run / "model_parameters.json").write_text(json.dumps(table.as_dict()))
            files = records.parameter_files(folder)
            self.assertEqual(len(files), 1)
            read = records.Parameters.from_dict(json.loads(files[0].read_text()))
            self.assertAlmostEqual(records.inl_mv(records.LEVELS, records.transfer(read)), 0.2667, delta=0.001)
            self.assertEqual(records.main([folder]), 0)

    def test_missing_run(self):
        with self.assertRaises(records.MissingRun):
            records.parameter_files(CASES / "model_run_absent")
        self.assertEqual(records.main([str(CASES / "model_run_absent")]), 1)


class Population(unittest.TestCase):
    def test_spread(self):
        offset, drifts = population.spread(population.read_runs(CASES / "black_runs"))
        self.assertAlmostEqual(offset[0], 1.6)
        self.assertAlmostEqual(offset[1], 0.4)
        self.assertAlmostEqual(drifts[(70.0, 3.0)][0], 0.3)
        self.assertAlmostEqual(drifts[(27.0, 3.3)][0], 0.0)

    def test_yield_known(self):
        # a 1.6 mV offset trims to -0.4 mV; a drift of +0.3 mV then gives 0.4 mV at worst
        worst, out_of_range = population.population((1.6, 0.0), {(70.0, 3.0): (0.3, 0.0),
                                                                   (27.0, 3.3): (0.0, 0.0)}, 100, 1)
        np.testing.assert_allclose(worst, 0.4, atol=1e-9)
        self.assertEqual(out_of_range, 0)

    def test_sign_of_drift(self):
        # -1.6 mV trims to +0.4 mV, and a drift of -0.3 mV brings it to 0.1 mV
        worst, _ = population.population((-1.6, 0.0), {(0.0, 3.6): (-0.3, 0.0)}, 10, 1)
        np.testing.assert_allclose(worst, 0.1, atol=1e-9)

    def test_out_of_range(self):
        _, out_of_range = population.population((40.0, 0.0), {(27.0, 3.3): (0.0, 0.0)}, 10, 1)
        self.assertEqual(out_of_range, 10)

    def test_garbled(self):
        with self.assertRaises(population.MissingRun):
            population.read_runs(CASES / "black_runs_garbled")

    def test_missing(self):
        with self.assertRaises(population.MissingRun):
            population.read_runs(CASES / "black_runs_absent")


class Codes(unittest.TestCase):
    def write(self, folder, name, code):
        run = folder / "spec" / "black" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"untrimmed_signed_mv = 1.6\ntrim_code = {code}\n")

    def test_agreeing_points(self):
        found, points = population.codes(CASES / "black_runs")
        self.assertEqual((found, points), ({1: 31, 2: 31, 3: 31}, 6))

    def test_disagreeing_points_in_both_orders(self):
        for first, second in ((30, 31), (31, 30)):
            folder = Path(tempfile.mkdtemp())
            self.write(folder, "tt_temp_0_vdd_3.0_sample_4", first)
            self.write(folder, "tt_temp_70_vdd_3.6_sample_4", second)
            self.write(folder, "tt_temp_27_vdd_3.3_sample_5", 29)
            with self.assertRaises(population.MissingRun):
                population.codes(folder)
            self.assertEqual(population.main([str(folder), "--codes"]), 1)

    def test_garbled_and_missing(self):
        with self.assertRaises(population.MissingRun):
            population.codes(CASES / "black_runs_absent")
        folder = Path(tempfile.mkdtemp())
        self.write(folder, "tt_temp_0_vdd_3.0_sample_4", "thirty")
        with self.assertRaises(population.MissingRun):
            population.codes(folder)


if __name__ == "__main__":
    unittest.main()
