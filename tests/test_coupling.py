import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "coupling_small.spice"


def run(*args):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = coupling.main([str(arg) for arg in args])
    return code, out.getvalue()


class Variant(unittest.TestCase):
    def variant(self, old, new):
        text = SMALL.read_text()
        self.assertIn(old, text)
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "netlist.spice"
        path.write_text(text.replace(old, new))
        return path


class KnownAnswer(Variant):
    def test_table(self):
        couplings = coupling.table(*coupling.read(SMALL))
        # both orders of one pair add, and the other subcircuit's 100 fF stays out
        self.assertAlmostEqual(couplings["xsample_ro_g"]["hold_ro"] * 1e15, 2.0)
        self.assertAlmostEqual(couplings["xsample_se_top"]["hold_so"] * 1e15, 3.0)
        self.assertAlmostEqual(couplings["xsample_re_bot"]["hold_re"] * 1e15, 1.2)
        self.assertAlmostEqual(couplings["hold_re"]["hold_se"] * 1e15, 0.25)
        self.assertAlmostEqual(couplings["hold_se"]["hold_re"] * 1e15, 0.25)
        self.assertEqual(couplings["xsample_so_bot"]["hold_so"], 0.0)
        self.assertIsNone(couplings["hold_ro"]["hold_ro"])

    def test_printed(self):
        code, out = run(SMALL)
        self.assertEqual(code, 0)
        self.assertIn("bootstrap_hold_max_ff = 3.0000", out)
        self.assertIn("bootstrap_hold_max_pair = xsample_se_top hold_so", out)
        row = next(line for line in out.splitlines() if line.startswith("xsample_ro_g"))
        self.assertEqual(row.split()[1:], ["2.000", "0.000", "0.000", "0.000"])

    def test_hold_pairs_are_not_bootstrap(self):
        path = self.variant("C4 hold_re hold_se 0.25fF", "C4 hold_re hold_se 9fF")
        code, out = run(path)
        self.assertEqual(code, 0)
        self.assertIn("bootstrap_hold_max_ff = 3.0000", out)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        small = {"xsample_ro_g": {"hold_ro": 1e-15, "hold_so": 0.0}}
        large = {"xsample_se_bot": {"hold_ro": 0.0, "hold_so": 4e-15}}
        for couplings in ({**small, **large}, {**large, **small}):
            self.assertEqual(coupling.worst(couplings), (4e-15, "xsample_se_bot", "hold_so"))

    def test_moved_worst(self):
        couplings = {"xsample_ro_g": {"hold_ro": 5e-15, "hold_so": 0.0},
                     "xsample_se_bot": {"hold_ro": 0.0, "hold_so": 4e-15}}
        self.assertEqual(coupling.worst(couplings), (5e-15, "xsample_ro_g", "hold_ro"))


class BadInput(Variant):
    def test_missing_file(self):
        self.assertEqual(run(CASES / "no_such_netlist.spice")[0], 1)

    def test_missing_cell(self):
        self.assertEqual(run(SMALL, "--cell", "column_even")[0], 1)

    def test_garbled_value(self):
        self.assertEqual(run(self.variant("3e-15", "3x-15"))[0], 1)

    def test_short_line(self):
        self.assertEqual(run(self.variant("C3 xsample_se_top hold_so 3e-15", "C3 xsample_se_top 3e-15"))[0], 1)

    def test_unlabelled_net(self):
        self.assertEqual(run(self.variant("xsample_re_bot", "net_5_5_307"))[0], 1)

    def test_no_ends(self):
        self.assertEqual(run(self.variant("$ kept\n.ends", "$ kept"))[0], 1)


if __name__ == "__main__":
    unittest.main()
