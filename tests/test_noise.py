import cmath
import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EULER = 0.5772156649015329
KT = 1.380649e-23 * 343.15


def run(spectra, values="noise_values.txt", transfer="noise_transfer_unity.txt", netlist="noise_cells_column.txt",
        admittance="noise_inp_admittance.txt", extra=()):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        code = noise.main(["--spectra", str(CASES / spectra), "--values", str(CASES / values),
                           "--transfer", str(CASES / transfer), "--netlist", str(CASES / netlist),
                           "--admittance", str(CASES / admittance), *extra])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return code, figures, out.getvalue()


def grid(low, high, per_decade):
    count = round(per_decade * math.log10(high / low))
    return np.array([low * (high / low) ** (k / count) for k in range(count + 1)])


def unity(frequencies):
    return np.ones(len(frequencies))


def weighted(frequencies, densities, interval, transfer):
    return noise.integral(frequencies, densities, interval, transfer)


class Weighting(unittest.TestCase):
    # white S0 to a band edge B = 10.25 / T: S0 (2 B - 2 sin(2 pi B T) / (2 pi T)), 1.6 % under 2 S0 B
    def test_white(self):
        interval = 200e-9
        edge = 10.25 / interval
        frequencies = grid(1e3, edge, 20)
        omega = 2 * math.pi * interval
        expected = 2 * (edge - 1e3) - 2 * (math.sin(omega * edge) - math.sin(omega * 1e3)) / omega
        value = weighted(frequencies, np.full(len(frequencies), 1e-16), interval, unity(frequencies))
        self.assertAlmostEqual(value / 1e-16 / expected, 1, places=9)
        self.assertLess(value, 0.99 * 2e-16 * edge)

    # K/f to N / T: 2 K (gamma + ln(2 pi N)), less a Ci(2 pi N) of order 1/N^2 and a low end of order (f T)^2
    def test_flicker(self):
        interval = 200e-9
        frequencies = grid(1e-3 / interval, 1000 / interval, 20)
        value = weighted(frequencies, 1 / frequencies, interval, unity(frequencies))
        self.assertAlmostEqual(value / (2 * (EULER + math.log(2 * math.pi * 1000))), 1, delta=0.005)

    def test_flicker_longer_interval(self):
        # twice T moves the band's low end an octave down: 2 K ln 2 more
        frequencies = grid(1e3, 5e9, 20)
        short = weighted(frequencies, 1 / frequencies, 200e-9, unity(frequencies))
        long = weighted(frequencies, 1 / frequencies, 400e-9, unity(frequencies))
        self.assertAlmostEqual(long - short, 2 * math.log(2), delta=0.01)

    # several spectra at once give each its own integral, and without H1 the integral is the trapezoid's
    def test_rows_and_plain(self):
        frequencies = grid(1e3, 1e10, 20)
        rows = np.array([np.full(len(frequencies), 1e-16), 1e-12 / frequencies])
        both = noise.segment_integrals(frequencies, rows, 198e-9, unity(frequencies)).sum(axis=1)
        for row, value in zip(rows, both):
            self.assertAlmostEqual(value / weighted(frequencies, row, 198e-9, unity(frequencies)), 1, places=12)
        self.assertAlmostEqual(weighted(frequencies, rows[1], 0.0, None) / np.trapezoid(rows[1], frequencies), 1,
                               places=12)


class ClampTransfer(unittest.TestCase):
    interval = 200e-9

    # nothing of the far end reaches the first sample: the band's power, once
    def test_zero_white(self):
        frequencies = grid(1e3, 1e10, 20)
        value = weighted(frequencies, np.full(len(frequencies), 1e-16), self.interval, np.zeros(len(frequencies)))
        self.assertAlmostEqual(value / (1e-16 * (1e10 - 1e3)), 1, places=12)

    # corner near 1 / (2 pi T) and the band to 20 corners, where W is neither 4 sin^2 nor 1:
    # the bench's grid against Simpson's rule on 40,000 steps of the exact W
    def test_one_pole_white(self):
        corner, edge = 2e6, 40e6
        frequencies = grid(1e3, edge, 20)
        transfer = 1 / (1 + 1j * frequencies / corner)
        value = weighted(frequencies, np.ones(len(frequencies)), self.interval, transfer)

        steps = 40000
        step = (edge - 1e3) / steps
        reference = 0.0
        for k in range(steps + 1):
            f = 1e3 + k * step
            weight = abs(1 - cmath.exp(-2j * math.pi * f * self.interval) / (1 + 1j * f / corner)) ** 2
            reference += weight * (1 if k in (0, steps) else 4 if k % 2 else 2)
        reference *= step / 3

        self.assertAlmostEqual(value / reference, 1, delta=5e-4)
        # 4 sin^2 would give 1.86 times as much, and 1 + |H1|^2 without the cross term 0.18 % more
        self.assertGreater(reference, 1.003 * (edge + corner * math.atan(edge / corner)) / 2)

    def test_corner(self):
        frequencies = grid(1e3, 1e10, 20)
        transfer = (1 + 1j * frequencies / 300e6) / (1 + 1j * frequencies / 35e6)
        # |H1| = 1/sqrt 2 where (f/35 MHz)^2 (1 - 2 (35/300)^2) = 1
        expected = 35e6 / math.sqrt(1 - 2 * (35 / 300) ** 2)
        self.assertAlmostEqual(noise.clamp_corner(frequencies, transfer) / expected, 1, delta=0.01)
        self.assertIsNone(noise.clamp_corner(frequencies, unity(frequencies)))


class InpReset(unittest.TestCase):
    frequencies = grid(1e3, 1e10, 20)
    conductance = 3e-4

    def capacitance(self, admittance):
        return noise.reset_capacitance(self.frequencies, admittance, self.conductance)

    # a plain capacitor leaves kT C of charge whatever the switch
    def test_capacitor(self):
        for farads in (0.05e-12, 0.2e-12, 2e-12):
            with self.subTest(farads=farads):
                omega = 2 * math.pi * self.frequencies
                self.assertAlmostEqual(self.capacitance(1j * omega * farads) / farads, 1, delta=3e-3)

    # a gate capacitance bootstrapped below a corner counts in full only where the switch's noise lies,
    # near g / (2 pi C), 240 MHz here
    def test_bootstrapped_gate(self):
        omega = 2 * math.pi * self.frequencies
        fixed, gate = 0.06e-12, 0.14e-12

        def node(corner):
            return 1j * omega * (fixed + gate * (1 - 1 / (1 + 1j * self.frequencies / corner)))

        self.assertAlmostEqual(self.capacitance(node(100e9)) / fixed, 1, delta=0.03)
        self.assertAlmostEqual(self.capacitance(node(1e6)) / (fixed + gate), 1, delta=0.01)
        self.assertTrue(fixed < self.capacitance(node(240e6)) < fixed + gate)

    # 0.12 pF before the reset read onto 2.5 pF, 0.15 pF before the signal read onto 1.667 pF: each charge
    # reads as q / C_hold. Sharing's kT C_inp / (C_inp + C_hold)^2 would give 7 % less, one read 35 % less.
    def test_term(self):
        code, figures, text = run("noise_spectra_good.txt")
        self.assertEqual(code, 0, text)
        expected = KT * 0.12e-12 / 2.5e-12 ** 2 + KT * 0.15e-12 / 1.6666666667e-12 ** 2
        self.assertAlmostEqual(figures["inp_ktc_uv"] / (math.sqrt(expected) * 1e6), 1, delta=2e-3)
        self.assertAlmostEqual(figures["inp_reset_ff"], 120.0, delta=0.5)
        self.assertAlmostEqual(figures["inp_signal_ff"], 150.0, delta=0.5)

    def test_switch_closed(self):
        lines = (CASES / "noise_inp_admittance.txt").read_text().splitlines()
        # a closed read switch adds its hold capacitor before the signal read
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "admittance.txt"
            rows = [lines[0]]
            for line in lines[1:]:
                f, rr, ri, sr, si = (float(x) for x in line.split())
                rows.append(" ".join(f"{x:.15e}" for x in (f, rr, ri, sr, si + 2 * math.pi * f * 1.6e-12)))
            path.write_text("\n".join(rows) + "\n")
            code, figures, text = run("noise_spectra_good.txt", admittance=str(path))
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("so a read or the reset switch is closed", text)

    def test_missing_or_garbled(self):
        for name, text in (("missing", None), ("garbled", "frequency reset reset signal signal\n1e3 0 1e-9 0 x\n"),
                           ("one read", "frequency reset reset\n1e3 0 1e-9\n1e4 0 1e-8\n")):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "admittance.txt"
                if text:
                    path.write_text(text)
                code, figures, output = run("noise_spectra_good.txt", admittance=str(path))
                self.assertEqual((code, figures), (1, {}))
                self.assertTrue(output.startswith("Error: "), output)


class Groups(unittest.TestCase):
    def test_devices(self):
        self.assertEqual(noise.group_of("m.xbuffer.xota.xm2.msky130_fd_pr__nfet_g5v0d10v5"), "pair")
        self.assertEqual(noise.group_of("m.xbuffer.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5"), "mirror")
        self.assertEqual(noise.group_of("m.xbuffer.xota.xm5.msky130_fd_pr__nfet_g5v0d10v5"), "tail_bias")
        self.assertEqual(noise.group_of("m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5"), "tail_bias")
        self.assertEqual(noise.group_of("m.xbuffer.xs6.xn.msky130_fd_pr__nfet_g5v0d10v5"), "switches")
        self.assertEqual(noise.group_of("r.xbuffer.xrz.rbody"), "resistors")
        self.assertEqual(noise.group_of("ravdd"), "resistors")
        self.assertEqual(noise.group_of("r.xbus.rs32"), "bus_sense")

    def test_schematic_cells_add_nothing(self):
        drawn = noise.drawn_groups((CASES / "noise_cells_schematic.txt").read_text(), "column_buffer", "xbuffer")
        self.assertEqual(drawn, {"xbuffer.xrz": "resistors"})
        self.assertEqual(noise.group_of("m.xbuffer.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5", drawn), "pair")

    def test_drawn_devices_by_their_nets(self):
        drawn = noise.drawn_groups((CASES / "noise_cells_drawn.txt").read_text(), "column_buffer", "xbuffer")
        expected = {"x1": "pair", "x29": "pair", "x0": "mirror", "x4": "other", "x19": "mirror",
                    "x5": "tail_bias", "x7": "tail_bias", "x24": "tail_bias", "x22": "switches",
                    "x25": "switches", "x18": "resistors"}
        self.assertEqual(drawn, {f"xbuffer.{name}": group for name, group in expected.items()})
        self.assertEqual(noise.group_of("m.xbuffer.x29.msky130_fd_pr__nfet_g5v0d10v5", drawn), "pair")
        self.assertEqual(noise.group_of("m.xbuffer.x25.msky130_fd_pr__nfet_g5v0d10v5", drawn), "switches")
        # the schematic's own names still hold beside the drawn ones
        self.assertEqual(noise.group_of("m.xbuffer.xota.xm3.msky130_fd_pr__pfet_g5v0d10v5", drawn), "mirror")

    def test_drawn_column_by_its_nets(self):
        text = (CASES / "noise_cells_column_drawn.txt").read_text()
        drawn = noise.drawn_groups(text)
        expected = {"x1": "other", "x2": "switches", "x16": "other", "x30": "pair", "x31": "pair",
                    "x32": "mirror", "x33": "tail_bias", "x34": "tail_bias", "x35": "other", "x40": "resistors",
                    "x41": "switches", "x50": "other", "x64": "switches", "x65": "switches", "x66": "switches"}
        self.assertEqual(drawn, {f"xcol.{name}": group for name, group in expected.items()})
        self.assertEqual(noise.read_switch(text), "xcol.x64")

    def test_schematic_column(self):
        text = (CASES / "noise_cells_column.txt").read_text()
        self.assertEqual(noise.drawn_groups(text), {})
        self.assertEqual(noise.read_switch(text), "xcol.xread_so.xn")
        self.assertEqual(noise.group_of("m.xcol.xbuffer.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5"), "pair")
        self.assertEqual(noise.group_of("m.xcol.xread_so.xn.msky130_fd_pr__nfet_g5v0d10v5"), "switches")
        self.assertEqual(noise.group_of("m.xcol.xdecode.x21.xn.msky130_fd_pr__nfet_g5v0d10v5"), "other")

    def test_read_switch_missing_or_doubled(self):
        text = (CASES / "noise_cells_column_drawn.txt").read_text()
        with self.assertRaises(noise.BadInput):
            noise.read_switch(text.replace("X64 hold_so rso inp", "X64 hold_ro rso inp"))
        with self.assertRaises(noise.BadInput):
            noise.read_switch(text.replace("X65 hold_ro rro inp", "X65 hold_so rro inp"))

    def test_netlist_without_the_buffer_fails(self):
        with self.assertRaises(noise.BadInput):
            noise.drawn_groups(".subckt other a b\nr1 a b 1k\n.ends\n")

    def test_largest_both_orders(self):
        self.assertEqual(noise.largest({"pair": 2e-8, "bus_sense": 5e-8}), "bus_sense")
        self.assertEqual(noise.largest({"bus_sense": 5e-8, "pair": 2e-8}), "bus_sense")
        self.assertEqual(noise.largest({"ktc": 3e-8, "switches": 1e-8}), "ktc")
        self.assertEqual(noise.largest({"switches": 1e-8, "ktc": 3e-8}), "ktc")
        self.assertEqual(noise.largest({"pair": 2.0e-8, "ktc": 1.9e-8, "bus_sense": 1.1e-8}), "pair")
        self.assertEqual(noise.largest({"bus_sense": 1.1e-8, "ktc": 1.9e-8, "pair": 2.0e-8}), "pair")


class Readout(unittest.TestCase):
    # white densities to 10 GHz at G = 0.8, so each weighs 2e10 / 0.64:
    # pair 1.28e-18, bus 0.32e-18, read switch's channel negative and replaced through its
    # probe by 1.6e-24 x 1e9 x 1e-4, plus kT / 2.5 pF and kT / 1.667 pF for the two holds,
    # kT / 0.5 pF / 0.64 at 343.15 K for the clamp, and the inp resets of 0.12 and 0.15 pF
    pair = 1.28e-18 * 2e10 / 0.64
    bus = 0.32e-18 * 2e10 / 0.64
    switch = 1.6e-19 * 2e10 / 0.64
    hold = KT / 2.5e-12 + KT / 1.6666666667e-12
    clamp = KT / 0.5e-12 / 0.64
    inp = KT * 0.12e-12 / 2.5e-12 ** 2 + KT * 0.15e-12 / 1.6666666667e-12 ** 2
    ktc = hold + clamp + inp

    def check(self, spectra):
        code, figures, text = run(spectra)
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["pair_uv"], math.sqrt(self.pair) * 1e6, places=2)
        self.assertAlmostEqual(figures["bus_sense_uv"], math.sqrt(self.bus) * 1e6, places=2)
        self.assertAlmostEqual(figures["switches_uv"], math.sqrt(self.switch) * 1e6, places=2)
        self.assertAlmostEqual(figures["hold_ktc_uv"], math.sqrt(self.hold) * 1e6, places=2)
        self.assertAlmostEqual(figures["clamp_ktc_uv"], math.sqrt(self.clamp) * 1e6, places=2)
        self.assertAlmostEqual(figures["ktc_uv"], math.sqrt(self.ktc) * 1e6, delta=0.02)
        total = self.pair + self.bus + self.switch + self.ktc
        self.assertAlmostEqual(figures["noise_uv"], math.sqrt(total) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["read_uv"], math.sqrt(total - self.ktc) * 1e6, places=2)
        self.assertAlmostEqual(figures["pair_pct"], 100 * self.pair / total, places=1)
        self.assertIn("largest group: OTA pair", text)
        self.assertIn("clamp corner: |H1| stays above", text)
        self.assertTrue(text.rstrip().endswith("since ngspice has no periodic noise analysis"))
        self.assertTrue(text.rstrip().splitlines()[-1].startswith("estimate: "))
        return text

    def test_negative_switch_replaced(self):
        text = self.check("noise_spectra_good.txt")
        self.assertIn("xcol.xread_so.xn: kit channel noise negative, replaced by 4kT/Ron, Ron 10.000 kohm", text)
        self.assertIn("taken as zero: xload*.xtailoff (1)", text)

    # a nan channel leaves onoise_spectrum nan, so the .noise run's gain cannot be checked
    def test_nan_switch_fails(self):
        code, figures, text = run("noise_spectra_switch_nan.txt")
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("gives a usable transfer from the noise source", text)

    # with H1 = 0 every white density weighs its band once, half as much, and kT/C stays
    def test_zero_transfer(self):
        frequencies, spectra = noise.read_spectra(CASES / "noise_spectra_good.txt")
        values = noise.read_values(CASES / "noise_values.txt")
        inp = {"reset": 0.12e-12, "signal": 0.15e-12}
        result = noise.estimate(frequencies, spectra, values, np.zeros(len(frequencies)), inp)
        shares = result["shares"]
        self.assertAlmostEqual(shares["pair"] / (self.pair / 2), 1, places=6)
        self.assertAlmostEqual(shares["bus_sense"] / (self.bus / 2), 1, places=6)
        self.assertAlmostEqual(shares["switches"] / (self.switch / 2), 1, places=6)
        self.assertAlmostEqual(shares["ktc"] / self.ktc, 1, places=9)
        # the bands add up to the read path, and the top one is white once
        self.assertAlmostEqual(sum(result["bands"]) / (shares["pair"] + shares["bus_sense"] + shares["switches"]
                                                       + shares["other"]), 1, places=9)
        self.assertAlmostEqual(result["bands"][2] / ((1.28e-18 + 0.32e-18 + 1.6e-19) * 9e9 / 0.64), 1, places=6)
        # halved, the pair stays above kT/C
        self.assertGreater(self.pair / 2, self.ktc)
        self.assertEqual(noise.largest(shares), "pair")


class WeightedSpectrum(unittest.TestCase):
    # the good case's white densities, so well above 1 / T each weighs 2 S / G^2, and the
    # file's densities times widths add up to the read path's variance
    def write(self, folder):
        path = Path(folder) / "weighted.txt"
        return run("noise_spectra_good.txt", extra=["--spectrum", str(path)]), path

    def test_spectrum(self):
        with tempfile.TemporaryDirectory() as folder:
            (code, _, text), path = self.write(folder)
            self.assertEqual(code, 0, text)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0].split(), ["frequency_hz", "width_hz", "read", "pair", "mirror", "tail_bias",
                                            "switches", "resistors", "bus_sense", "other"])
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
        self.assertEqual(len(rows), 14)
        self.assertAlmostEqual(rows[0][0] / 10 ** 3.25, 1, places=5)
        self.assertAlmostEqual(rows[-1][1] / (1e10 - 10 ** 9.5), 1, places=5)

        def variance(column):
            return sum(row[1] * row[column] for row in rows)

        self.assertAlmostEqual(variance(3) / Readout.pair, 1, places=5)
        self.assertAlmostEqual(variance(8) / Readout.bus, 1, places=5)
        self.assertAlmostEqual(variance(6) / Readout.switch, 1, places=5)
        self.assertAlmostEqual(variance(2) / (Readout.pair + Readout.bus + Readout.switch), 1, places=5)
        self.assertAlmostEqual(rows[-1][3] / (2 * 1.28e-18 / 0.64), 1, delta=1e-3)
        # near 1 kHz W is (2 pi f T)^2, a few parts in 1e5
        self.assertLess(rows[0][3], 1e-3 * rows[-1][3])

    def test_figures_unchanged(self):
        with tempfile.TemporaryDirectory() as folder:
            (code, _, text), _ = self.write(folder)
        self.assertEqual(code, 0)
        self.assertEqual(text, run("noise_spectra_good.txt")[2])

    def test_unwritable(self):
        (code, _, text), _ = self.write("/nonexistent/folder")
        self.assertEqual(code, 1)
        self.assertTrue(text.startswith("Error: "), text)
        self.assertNotIn("noise_uv", text)


class BadInput(unittest.TestCase):
    def fails(self, spectra, values="noise_values.txt", transfer="noise_transfer_unity.txt"):
        code, figures, text = run(spectra, values, transfer)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertTrue(text.startswith("Error: "), text)

    def test_missing_spectra(self):
        self.fails("no_such_file.txt")

    def test_missing_netlist(self):
        code, figures, text = run("noise_spectra_good.txt", netlist="no_such_file.txt")
        self.assertEqual((code, figures), (1, {}))

    def test_netlist_with_a_short_device_line(self):
        with self.assertRaises(noise.BadInput):
            noise.drawn_groups(".subckt column_buffer inp\nX1 out inn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n")

    def test_missing_values(self):
        self.fails("noise_spectra_good.txt", "no_such_file.txt")

    def test_short(self):
        self.fails("noise_spectra_short.txt")

    def test_garbled(self):
        self.fails("noise_spectra_garbled.txt")

    # without sqrnoise ngspice writes amplitudes, which do not add up to the total
    def test_amplitude_densities(self):
        self.fails("noise_spectra_amplitude.txt")

    def test_nan_outside_switches(self):
        self.fails("noise_spectra_nan.txt")

    def test_negative_without_probe(self):
        self.fails("noise_spectra_unprobed.txt")

    def test_parts_do_not_add_up(self):
        self.fails("noise_spectra_unbalanced.txt")

    def test_gain_missing(self):
        self.fails("noise_spectra_good.txt", "noise_values_no_gain.txt")

    def test_nan_value(self):
        self.fails("noise_spectra_good.txt", "noise_values_nan.txt")

    def test_value_missing(self):
        for name in ("hold_reset_f", "hold_signal_f", "gds_inp_reset"):
            with self.subTest(name=name):
                lines = (CASES / "noise_values.txt").read_text().splitlines()
                with tempfile.TemporaryDirectory() as folder:
                    path = Path(folder) / "values.txt"
                    path.write_text("\n".join(line for line in lines if not line.startswith(name + " ")) + "\n")
                    code, figures, text = run("noise_spectra_good.txt", str(path))
                self.assertEqual((code, figures), (1, {}))
                self.assertIn(name, text)

    # the token lost in the .noise run's own operating point: its gain from the hold is 1/100
    def test_noise_run_gain_mismatch(self):
        values = noise.read_values(CASES / "noise_values.txt")
        frequencies, spectra = noise.read_spectra(CASES / "noise_spectra_good.txt")
        spectra["inoise_spectrum"] = spectra["inoise_spectrum"] * 1e4
        with self.assertRaises(noise.BadInput):
            noise.check_readout(frequencies, spectra, values)
        values["gain"] *= 1.02
        with self.assertRaises(noise.BadInput):
            noise.check_readout(*noise.read_spectra(CASES / "noise_spectra_good.txt"), values)

    def test_token_or_read_switch_off(self):
        frequencies, spectra = noise.read_spectra(CASES / "noise_spectra_good.txt")
        noise.check_readout(frequencies, spectra, noise.read_values(CASES / "noise_values.txt"))
        for name, value in (("token", 0.02), ("hold", 1.48)):
            values = noise.read_values(CASES / "noise_values.txt")
            values[name] = value
            with self.subTest(name=name), self.assertRaises(noise.BadInput):
                noise.check_readout(frequencies, spectra, values)

    def test_operating_point_moved(self):
        self.fails("noise_spectra_good.txt", "noise_values_moved.txt")

    def test_missing_transfer(self):
        self.fails("noise_spectra_good.txt", transfer="no_such_file.txt")

    def test_garbled_transfer(self):
        self.fails("noise_spectra_good.txt", transfer="noise_transfer_garbled.txt")

    def test_nan_transfer(self):
        self.fails("noise_spectra_good.txt", transfer="noise_transfer_nan.txt")

    def test_transfer_on_other_grid(self):
        self.fails("noise_spectra_good.txt", transfer="noise_transfer_grid.txt")

    def test_transfer_short(self):
        self.fails("noise_spectra_good.txt", transfer="noise_transfer_short.txt")

    def test_clamp_not_held(self):
        self.fails("noise_spectra_good.txt", transfer="noise_transfer_open.txt")
