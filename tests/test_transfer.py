"""Transfer figure tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import transfer  # noqa: E402
from wrdata import DataError  # noqa: E402


def ideal(curve, slopes=transfer.NOMINAL_SLOPES, knees=None, pedestal=-0.75, common=0.9, points=1201):
    """A piecewise-linear sweep with the given slopes (V/V) and knees (GeV)."""
    knees = knees or transfer.NOMINAL_KNEES[curve]
    sweep = np.linspace(0, 1.0, points)
    energy = transfer.energy_of(sweep)
    edges = (0.0, *knees, 300.0)
    output = np.full_like(sweep, pedestal)
    for slope, low, high in zip(slopes, edges[:-1], edges[1:]):
        output += slope * (np.clip(energy, low, high) - low) / 300.0
    common = np.full_like(sweep, common) if np.isscalar(common) else common
    return sweep, common + output / 2, common - output / 2, np.full_like(sweep, 0.9), np.full_like(sweep, 0.9)


def write(folder, name, columns):
    with open(os.path.join(folder, name), "w") as stream:
        stream.write(" v-sweep v(outp) v(outn) v(xdut.sump) v(xdut.sumn)\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def both(**changes):
    """Held runs at 0.90 V for both curves, with per-curve changes."""
    return {(curve, "cm90"): ideal(curve, **changes.get(curve, {})) for curve in "ab"}


class Ideal(unittest.TestCase):
    def test_nominal_curves(self):
        found = transfer.figures(both())
        for segment in range(1, 5):
            self.assertAlmostEqual(found[f"seg{segment}_err_pct"], 0, delta=0.01)
        self.assertAlmostEqual(found["span_v"], 1.5, delta=0.002)
        self.assertAlmostEqual(found["window_mv"], 50, delta=2)
        self.assertAlmostEqual(found["vocm_v"], 0.9, delta=1e-9)
        self.assertAlmostEqual(found["knee_b1_gev"], 10.6, delta=0.05)
        self.assertAlmostEqual(found["knee_a3_gev"], 110, delta=0.2)

    def test_moved_knee(self):
        found = transfer.figures(both(b={"knees": (10.6, 45.0, 208.5)}))
        self.assertAlmostEqual(found["knee_b2_gev"], 45.0, delta=0.2)


class Known(unittest.TestCase):
    def test_doubled_slope(self):
        slopes = list(transfer.NOMINAL_SLOPES)
        slopes[1] *= 2
        found = transfer.figures(both(a={"slopes": slopes}))
        self.assertAlmostEqual(found["seg2_err_pct"], 100, delta=1)

    def test_swapped_sign(self):
        runs = both()
        sweep, outp, outn, sump, sumn = runs[("b", "cm90")]
        runs[("b", "cm90")] = (sweep, outn, outp, sump, sumn)
        found = transfer.figures(runs)
        self.assertAlmostEqual(found["seg1_err_pct"], -200, delta=1)
        self.assertLess(found["window_mv"], 60)

    def test_clipped_output_gives_negative_window(self):
        runs = both(a={"pedestal": -0.85})
        self.assertAlmostEqual(transfer.figures(runs)["window_mv"], -50, delta=2)


class Worst(unittest.TestCase):
    def scaled(self, first, second):
        slopes_a, slopes_b = list(transfer.NOMINAL_SLOPES), list(transfer.NOMINAL_SLOPES)
        slopes_a[2] *= first
        slopes_b[2] *= second
        return transfer.figures(both(a={"slopes": slopes_a}, b={"slopes": slopes_b}))

    def test_segment_error_both_orders(self):
        self.assertAlmostEqual(self.scaled(1.03, 0.95)["seg3_err_pct"], -5, delta=0.05)
        self.assertAlmostEqual(self.scaled(0.95, 1.03)["seg3_err_pct"], -5, delta=0.05)

    def test_common_mode_both_orders(self):
        for first, second in ((0.93, 0.86), (0.86, 0.93)):
            found = transfer.figures(both(a={"common": first}, b={"common": second}))
            self.assertAlmostEqual(found["vocm_v"], 0.86, delta=1e-9)

    def test_summing_node_both_orders(self):
        for first, second in ((0.95, 0.82), (0.82, 0.95)):
            runs = both()
            for curve, level in (("a", first), ("b", second)):
                sweep, outp, outn, sump, sumn = ideal(curve)
                runs[(curve, "trim00")] = (sweep, outp, outn, sump * 0 + level, sumn * 0 + level)
            self.assertAlmostEqual(transfer.figures(runs)["sum_cm_v"], 0.82, delta=1e-9)


class Window(unittest.TestCase):
    def coarse(self, pedestals):
        return {(curve, "cm90"): tuple(column[::60] for column in ideal(curve, pedestal=pedestal)) for curve, pedestal in pedestals.items()}

    def test_known_window(self):
        found = transfer.window_figures(self.coarse({"a": -0.75, "b": -0.75}))
        self.assertAlmostEqual(found["window_mv"], 50, delta=1)
        self.assertAlmostEqual(found["span_v"], 1.5, delta=0.002)

    def test_least_window_both_orders(self):
        for first, second in ((-0.76, -0.79), (-0.79, -0.76)):
            found = transfer.window_figures(self.coarse({"a": first, "b": second}))
            self.assertAlmostEqual(found["window_mv"], 10, delta=1)

    def test_short_sweep_fails(self):
        runs = self.coarse({"a": -0.75})
        sweep, outp, outn, sump, sumn = runs[("a", "cm90")]
        runs[("a", "cm90")] = (sweep[:5], outp[:5], outn[:5], sump[:5], sumn[:5])
        with self.assertRaises(DataError):
            transfer.window_figures(runs)


class Garbled(unittest.TestCase):
    def run_main(self, folder):
        with redirect_stdout(io.StringIO()) as out:
            code = transfer.main(["--dir", folder])
        return code, out.getvalue()

    def test_missing_folder_fails(self):
        code, out = self.run_main("/nonexistent/transfer")
        self.assertEqual(code, 1)
        self.assertIn("error:", out)

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "transfer_b_cm90.txt"), "w") as stream:
                stream.write(" v-sweep v(outp)\n 0 0.5\n 1 0.6\n")
            self.assertEqual(self.run_main(folder)[0], 1)

    def test_not_a_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ab":
                columns = [list(column) for column in ideal(curve)]
                columns[1][100] = float("nan")
                write(folder, f"transfer_{curve}_cm90.txt", columns)
            self.assertEqual(self.run_main(folder)[0], 1)

    def test_short_sweep_fails(self):
        runs = both()
        sweep, outp, outn, sump, sumn = runs[("a", "cm90")]
        runs[("a", "cm90")] = (sweep[:600], outp[:600], outn[:600], sump[:600], sumn[:600])
        with self.assertRaises(DataError):
            transfer.figures(runs)

    def test_transient_ramp(self):
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ab":
                sweep, outp, outn, sump, sumn = ideal(curve)
                # A hold at zero before the ramp, with the output still settling
                hold = 50
                time = np.arange(hold + len(sweep)) * 1e-7
                signal = np.concatenate([np.zeros(hold), sweep])
                columns = [np.concatenate([np.full(hold, 0.5), column]) for column in (outp, outn, sump, sumn)]
                with open(os.path.join(folder, f"transfer_{curve}_cm90.txt"), "w") as stream:
                    stream.write(" time v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)\n")
                    for row in zip(time, signal, *columns):
                        stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            found = transfer.figures(transfer.load(folder))
        self.assertAlmostEqual(found["span_v"], 1.5, delta=0.002)
        self.assertAlmostEqual(found["seg1_err_pct"], 0, delta=0.01)

    def test_ramp_that_never_rests_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "transfer_b_cm90.txt"), "w") as stream:
                stream.write(" time v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)\n")
                for step in range(10):
                    stream.write(f" {step}e-6 {0.1 * step + 0.01} 1 1 0.9 0.9\n")
            with self.assertRaises(DataError):
                transfer.load(folder)

    def test_missing_curve_fails(self):
        with self.assertRaises(DataError):
            transfer.figures({("a", "cm90"): ideal("a")})

    def test_good_files_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ab":
                write(folder, f"transfer_{curve}_cm90.txt", ideal(curve))
            code, out = self.run_main(folder)
            self.assertEqual(code, 0)
            self.assertIn("span_v = 1.5", out)


if __name__ == "__main__":
    unittest.main()
