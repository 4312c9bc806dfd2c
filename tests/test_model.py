import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel, decks, fit, sequence, spice  # noqa: E402
from model.parameters import Parameters, Settling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NONE = Settling(ring_tau=1e-9, ring_hz=0.0, ring=[0.0, 0.0], tail_tau=2e-9, tail=0.0)


def parameters(**changes):
    values = dict(pedestal_reset=[0.0, 0.0, 0.0], pedestal_signal=[0.0, 0.0, 0.0], follower=[1.7, 1.0, 0.0],
                  signal_offset=[0.0, 0.0], clamp_step=[0.0, 0.0], sampler_gain=[1.0, 0.0],
                  settle_dual_rise=NONE, settle_dual_fall=NONE, settle_single_rise=NONE,
                  settle_single_fall=NONE, hold_farads=2e-12, sampling_farads=0.5e-12)
    values.update(changes)
    return Parameters(**values)


class Terms(unittest.TestCase):
    def test_pedestal(self):
        # 1 mV, 10 mV/V about 1.7 V: 2.2 V holds 2.206 V
        self.assertAlmostEqual(float(channel.held(2.2, [0.001, 0.01, 0.0])), 2.206)

    def test_vclamp(self):
        self.assertAlmostEqual(float(channel.vclamp(32, 1.968, 2.032)), 2.000)
        self.assertAlmostEqual(float(channel.vclamp(0, 1.968, 2.032)), 1.968)
        self.assertAlmostEqual(float(channel.vclamp(63, 1.968, 2.032)), 2.031)

    def test_cds_sign_and_gain(self):
        # a signal 1 V below reset, follower 0.9, sampler 0.8: 0.72 V below vclamp plus a 1 mV step
        p = parameters(follower=[1.7, 0.9, 0.0], sampler_gain=[0.8, 0.0], clamp_step=[0.001, 0.0])
        self.assertAlmostEqual(float(channel.cds_out(2.2, 1.2, 32, p)), 2.000 + 0.001 - 0.72)
        self.assertAlmostEqual(channel.gain(p), 0.72, places=6)

    def test_slot_b_offset_follows_the_reset_level(self):
        p = parameters(signal_offset=[0.0, 0.002])
        dark_high = float(channel.cds_out(2.2, 2.2, 32, p))
        dark_low = float(channel.cds_out(1.2, 1.2, 32, p))
        self.assertAlmostEqual(dark_high - dark_low, 0.002)

    def test_ktc(self):
        # 64.3 uV on 1 pF at 300 K
        self.assertAlmostEqual(channel.ktc(1e-12, 300.0), 64.36e-6, delta=0.05e-6)

    def test_settling_time(self):
        single = Settling(ring_tau=1e-9, ring_hz=0.0, ring=[0.0, 0.0], tail_tau=10e-9, tail=1.0)
        self.assertAlmostEqual(channel.settling_time(1.0, single) * 1e9, 10 * math.log(1000), delta=0.1)

    def test_edge_chosen_by_sign(self):
        slow = Settling(ring_tau=1e-9, ring_hz=0.0, ring=[0.0, 0.0], tail_tau=20e-9, tail=1.0)
        fast = Settling(ring_tau=1e-9, ring_hz=0.0, ring=[0.0, 0.0], tail_tau=10e-9, tail=1.0)
        rising = float(channel.remaining(20e-9, 1.0, slow, fast))
        falling = float(channel.remaining(20e-9, -1.0, slow, fast))
        self.assertAlmostEqual(rising, math.exp(-1))
        self.assertAlmostEqual(falling, -math.exp(-2))


class Fits(unittest.TestCase):
    def test_polynomial(self):
        x = np.array([1.2, 1.45, 1.7, 1.95, 2.2])
        coefficients, worst = fit.polynomial(x, 0.002 - 0.01 * (x - 1.7) + 0.004 * (x - 1.7) ** 2, 2, 1.7)
        np.testing.assert_allclose(coefficients, [0.002, -0.01, 0.004], atol=1e-12)
        self.assertLess(worst, 1e-12)

    def test_too_few_points(self):
        with self.assertRaises(fit.BadFit):
            fit.polynomial([1.2, 1.2, 2.2], [0, 0, 0], 2, 1.7)

    def test_reads(self):
        hold = np.array([2.2, 2.2, 2.2, 1.7, 1.2, 1.2, 1.7, 2.2, 1.7, 1.2])
        signal = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1, 1], dtype=bool)
        follower = 1.7 + 0.9 * (hold - 1.7) + 0.01 * (hold - 1.7) ** 2
        far_reset = np.concatenate([follower[:5], follower[:5]])
        far = follower + signal * (-0.001 + 0.002 * (far_reset - 2.0))
        f, d, worst = fit.reads(hold, far, signal, far_reset, 1.7, 2.0)
        np.testing.assert_allclose(f, [1.7, 0.9, 0.01], atol=1e-9)
        np.testing.assert_allclose(d, [-0.001, 0.002], atol=1e-9)

    def test_reads_that_cannot_separate(self):
        with self.assertRaises(fit.BadFit):
            fit.reads([2.2, 2.2], [2.1, 2.1], [False, True], [2.1, 2.1], 1.7, 2.0)

    def test_sampler(self):
        far_reset = np.array([2.18, 2.18, 2.18, 1.71, 1.25])
        far_signal = np.array([1.25, 1.71, 2.18, 1.71, 1.25])
        change = far_signal - far_reset
        output = 0.0015 + 0.0007 * (far_reset - 2.0) + 0.88 * change - 0.005 * change ** 2
        step, gain, worst = fit.sampler(far_reset, far_signal, output, 2.0)
        np.testing.assert_allclose(step + gain, [0.0015, 0.0007, 0.88, -0.005], atol=1e-9)

    def test_ramp_farads(self):
        # 2 pF on 2 V/us draws 4 uA more with the switch closed, over a 0.2 uA leak
        self.assertAlmostEqual(fit.ramp_farads(-4.2e-6, -0.2e-6, 2e6), 2e-12, delta=1e-18)
        self.assertAlmostEqual(fit.ramp_farads(-0.5e-6, 0.0, 1e6), 0.5e-12, delta=1e-18)

    def test_ramp_farads_swapped(self):
        with self.assertRaises(fit.BadFit):
            fit.ramp_farads(-0.2e-6, -4.2e-6, 2e6)
        with self.assertRaises(fit.BadFit):
            fit.ramp_farads(float("nan"), 0.0, 1e6)

    def test_settling(self):
        truth = Settling(ring_tau=8e-9, ring_hz=20e6, ring=[1.0, 0.5], tail_tau=15e-9, tail=0.2)
        time = np.arange(0, 200e-9, 0.1e-9)
        error = channel.settling_error(time, 1.0, truth)
        fitted, misfit = fit.settling([(time, error)])
        self.assertAlmostEqual(channel.settling_time(1.0, fitted), channel.settling_time(1.0, truth), delta=1e-9)

    def test_small_step_fails(self):
        time = np.linspace(0, 1e-6, 100)
        with self.assertRaises(fit.BadFit):
            fit.step_pieces(time, np.ones(100), [(0.0, 1e-6, 1.0, 1.05)])


class Phases(unittest.TestCase):
    def test_read_slot(self):
        window = sequence.load(CASES / "model_phases_small.inc")
        self.assertEqual(window["busen_o"], [(0.0, 400.0)])
        self.assertEqual(window["inprst_o"], [(-400.0, -200.0), (200.0, 400.0)])
        self.assertEqual(window["rdrst_o"], [(-200.0, 200.0)])
        self.assertEqual(window["clamp"], [(0.0, 200.0)])

    def test_garbled(self):
        with self.assertRaises(sequence.BadPhases):
            sequence.load(CASES / "model_phases_garbled.inc")

    def test_no_read(self):
        with self.assertRaises(sequence.BadPhases):
            sequence.load(CASES / "model_phases_no_read.inc")

    def test_missing(self):
        with self.assertRaises(sequence.BadPhases):
            sequence.load(CASES / "model_phases_absent.inc")

    def test_overlap(self):
        with self.assertRaises(sequence.BadPhases):
            sequence.pwl([(0.0, 100.0), (50.0, 200.0)])


def pwl_points(text):
    inside = text[text.index("pwl(") + 4:text.rindex(")")].split()
    times = [float(token[:-1]) if token.endswith("n") else float(token) * 1e9 for token in inside[::2]]
    return np.array(times), np.array([float(token) for token in inside[1::2]])


def level_at(points, time):
    return float(np.interp(time, *points))


class Schedules(unittest.TestCase):
    def setUp(self):
        self.window = sequence.load(CASES / "model_phases_small.inc")
        self.highs, self.starts = decks.read_schedule(self.window)
        self.input = pwl_points(decks.input_source(self.starts)[0])

    def test_each_bank_sampled_at_its_levels_before_its_read(self):
        for index, ((reset, signal), start) in enumerate(zip(decks.READ_PAIRS, self.starts)):
            bank = "o" if index % 2 == 0 else "e"
            for line, level in ((f"samp_r{bank}", reset), (f"samp_s{bank}", signal)):
                begin, end = [interval for interval in self.highs[line] if interval[1] < start][-1]
                self.assertGreater(begin, start - decks.READ_NS + 400)
                self.assertLess(end, start - 200)
                for time in np.linspace(begin, end, 7):
                    self.assertAlmostEqual(level_at(self.input, time), level, msg=f"{line} of read {index}")

    def test_input_still_while_a_read_holds(self):
        times, _ = self.input
        for start in self.starts:
            inside = times[(times > start - 201) & (times < start + 400)]
            self.assertEqual(len(inside), 0, f"the input moves during the read at {start} ns")

    def test_banks_alternate(self):
        bank = self.highs["bank"]
        self.assertEqual(len(bank), (len(self.starts) + 1) // 2)
        for index, start in enumerate(self.starts):
            high = any(begin < start - 200 and end > start + 400 for begin, end in bank)
            self.assertEqual(high, index % 2 == 0)

    def test_sample_ramps(self):
        lines, ramps = decks.sample_inputs(((452.0, 1251.0), (1452.0, 2051.0)))
        ramp = pwl_points(next(line for line in lines if line.startswith(f"vin{decks.RAMP_COLUMN} ")))
        level = decks.SAMPLE_LEVELS[decks.RAMP_COLUMN - 1]
        for held in (1251.0, 1452.0, 2051.0):
            self.assertAlmostEqual(level_at(ramp, held), level)
        slope = decks.RAMP_V / decks.RAMP_NS
        for name, expected in (("ramp_closed", 891.0), ("ramp_open", 1391.0)):
            self.assertEqual(ramps[name], expected)
            change = level_at(ramp, expected + 1) - level_at(ramp, expected - 1)
            self.assertAlmostEqual(change, 2 * slope)
        static = [line for line in lines if line.startswith("vin") and "pwl" not in line]
        self.assertEqual(len(static), len(decks.SAMPLE_LEVELS) - 1)

    def test_sample_times(self):
        lines = {"samp_ro": [(452.0, 1251.0), (5092.0, 5891.0)], "samp_so": [(1452.0, 2051.0)],
                 "tok_d": [(3792.0, 4591.0)]}
        sampled, held_at = decks.sample_times(lines)
        self.assertEqual(sampled, ((452.0, 1251.0), (1452.0, 2051.0)))
        self.assertEqual(held_at, 2151.0)

    def test_sample_times_token_early(self):
        lines = {"samp_ro": [(452.0, 1251.0)], "samp_so": [(1452.0, 2051.0)], "tok_d": [(2100.0, 2900.0)]}
        with self.assertRaises(sequence.BadPhases):
            decks.sample_times(lines)

    def test_sample_times_no_signal_sample(self):
        with self.assertRaises(sequence.BadPhases):
            decks.sample_times({"samp_ro": [(452.0, 1251.0)], "samp_so": []})

    def test_sample_ramps_without_room(self):
        with self.assertRaises(sequence.BadPhases):
            decks.sample_inputs(((452.0, 1251.0), (1351.0, 2051.0)))


class Logs(unittest.TestCase):
    def test_value(self):
        self.assertAlmostEqual(spice.value("column1             =  1.176367e+00\n", "column1"), 1.176367)

    def test_missing_repeated_garbled(self):
        for log in ("", "column1 = 1.0\ncolumn1 = 1.1\n", "column1 = 1.0x\n", "column1 = nan\n"):
            with self.assertRaises(spice.SimulationFailed):
                spice.value(log, "column1")

    def test_waveform_missing(self):
        with self.assertRaises(spice.SimulationFailed):
            spice.waveform(CASES / "model_settle_absent.txt")


if __name__ == "__main__":
    unittest.main()
