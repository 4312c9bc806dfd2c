import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class Figures(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(seq.read_check(case("seq_check_overlap_4.log")), 372)
        self.assertEqual(seq.read_check(case("seq_check_overlap_128.log")), 96)
        self.assertEqual(seq.read_reset(case("seq_reset_unknown_4.log")), 272)
        self.assertEqual(seq.read_reset(case("seq_reset_unknown_128.log")), 103564)

    def test_totals_in_both_orders(self):
        checks = [case("seq_check_overlap_4.log"), case("seq_check_overlap_128.log")]
        resets = [case("seq_reset_unknown_4.log"), case("seq_reset_unknown_128.log")]
        self.assertEqual(seq.totals(checks, resets), (468, 103836))
        self.assertEqual(seq.totals(checks[::-1], resets[::-1]), (468, 103836))

    def test_cut_log_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_check(case("seq_check_cut.log"))

    def test_garbled_count_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_check(case("seq_check_garbled.log"))

    def test_negative_count_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_check("samples = 10\nfailures = -1\n")

    def test_repeated_count_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_check(case("seq_check_twice.log"))

    def test_no_samples_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_check("samples = 0\nfailures = 0\n")

    def test_reset_test_that_starts_known_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.read_reset(case("seq_reset_known_from_start.log"))

    def test_missing_run_fails(self):
        with self.assertRaises(seq.BenchFailed):
            seq.totals([case("seq_check_overlap_4.log")], [])
        with self.assertRaises(seq.BenchFailed):
            seq.totals([""], [case("seq_reset_unknown_4.log")])


if __name__ == "__main__":
    unittest.main()
