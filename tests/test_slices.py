"""Slice figure tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import slices  # noqa: E402
from wrdata import DataError  # noqa: E402


def ideal_slice(sweep, curve, gain, scale=1.0, residual_pct=0.0, clamp_scale=1.0):
    """Output currents of a slice that clips sharply, with a residual slope after its knee."""
    clamp = slices.CLAMP_UA[curve][gain] * 1e-6 * clamp_scale
    transconductance = slices.GAINS[gain] * scale
    half = np.clip(transconductance * sweep / 2, -clamp, clamp)
    knee = 2 * clamp / transconductance
    half = half + np.where(sweep > knee, residual_pct / 100 * slices.UNIT_SIEMENS * (sweep - knee) / 2, 0)
    return clamp - half, clamp + half


def ideal_catch(sweep, gain, share_pct=0.05):
    """Catch current that carries share_pct of the slice's signal current near balance."""
    return share_pct / 100 * slices.GAINS[gain] * np.asarray(sweep)


def records(changes=None, r_unit=slices.UNIT_RESISTOR_NOMINAL, shares=None):
    sweep = np.linspace(0, 1.3, 1301)
    found = {}
    for curve in "ba":
        found[curve] = (sweep, {gain: ideal_slice(sweep, curve, gain, **(changes or {}).get((curve, gain), {})) for gain in slices.GAINS}, r_unit,
                        {gain: ideal_catch(sweep, gain, **({"share_pct": (shares or {})[(curve, gain)]} if (curve, gain) in (shares or {}) else {}))
                         for gain in slices.GAINS})
    return found


def write_records(folder, unit_volts):
    """Ideal records in wrdata's form, with the unit resistor's top node at unit_volts."""
    for curve, (sweep, currents, _, catches) in records().items():
        names = ["time", "v(sig)"] + [f"i(vs{side}{gain})" for gain in slices.GAINS for side in "pn"] + ["v(ru)"]
        names += [f"catch{gain}" for gain in slices.GAINS]
        columns = [sweep, sweep] + [currents[gain][index] for gain in slices.GAINS for index in (0, 1)] + [np.full_like(sweep, unit_volts)]
        columns += [catches[gain] for gain in slices.GAINS]
        np.savetxt(os.path.join(folder, f"slices_{curve}.txt"), np.column_stack(columns), header=" ".join(names), comments="")


class Known(unittest.TestCase):
    def test_ideal(self):
        found = slices.figures(records())
        self.assertAlmostEqual(found["gain_err_16b_pct"], 0, delta=0.01)
        self.assertAlmostEqual(found["knee_16b_gev"], 10.58, delta=0.05)
        self.assertAlmostEqual(found["knee_2a_gev"], 110, delta=0.2)
        self.assertAlmostEqual(found["clip_5a_ua"], 15.10, delta=0.01)
        self.assertAlmostEqual(found["common_2b_ua"], 27.15, delta=0.01)
        self.assertAlmostEqual(found["residual_pct"], 0, delta=1e-6)
        self.assertAlmostEqual(found["catch_pct"], 0.05, delta=1e-4)

    def test_catch_share(self):
        # A catch of 0.2 % on slice 5 reads 0.2 %, and 0.4 % twice that, whichever sign it has
        for share in (0.2, 0.4, -0.4):
            found = slices.figures(records(shares={("a", 5): share}))
            self.assertAlmostEqual(found["catch_5a_pct"], abs(share), delta=1e-4)
            self.assertAlmostEqual(found["catch_pct"], abs(share), delta=1e-4)

    def test_catch_from_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_records(folder, 0.85)
            found = slices.figures(slices.load(folder))
        self.assertAlmostEqual(found["catch_16b_pct"], 0.05, delta=1e-4)

    def test_half_gain_and_residual(self):
        found = slices.figures(records({("a", 5): {"scale": 0.5}, ("b", 16): {"residual_pct": 2.0}}))
        self.assertAlmostEqual(found["gain_err_5a_pct"], -50, delta=0.1)
        self.assertAlmostEqual(found["residual_16b_pct"], 2.0, delta=0.01)

    def test_gain_times_unit_resistor(self):
        # 10% low resistors with 1/0.9 times the siemens read as nominal; the same siemens on nominal resistors do not
        low = slices.figures(records({("b", 16): {"scale": 1 / 0.9}}, r_unit=4500.0))
        self.assertAlmostEqual(low["gain_err_16b_pct"], 0, delta=0.02)
        self.assertAlmostEqual(low["gain_err_5b_pct"], -10, delta=0.02)
        self.assertAlmostEqual(low["r_unit_b_ohm"], 4500.0)
        nominal = slices.figures(records({("b", 16): {"scale": 1 / 0.9}}))
        self.assertAlmostEqual(nominal["gain_err_16b_pct"], 11.11, delta=0.02)

    def test_unit_resistor_from_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_records(folder, 0.8 + 10e-6 * 5500)
            found = slices.figures(slices.load(folder))
        self.assertAlmostEqual(found["r_unit_a_ohm"], 5500, delta=0.01)
        self.assertAlmostEqual(found["gain_err_2a_pct"], 10, delta=0.05)

    def test_residual_sign(self):
        found = slices.figures(records({("b", 2): {"residual_pct": -0.5}}))
        self.assertAlmostEqual(found["residual_pct"], -0.5, delta=0.01)


class Worst(unittest.TestCase):
    def test_residual_both_orders(self):
        for first, second in ((0.2, -0.7), (-0.7, 0.2)):
            found = slices.figures(records({("a", 16): {"residual_pct": first}, ("b", 5): {"residual_pct": second}}))
            self.assertAlmostEqual(found["residual_pct"], -0.7, delta=0.01)

    def test_catch_both_orders(self):
        for first, second in ((0.03, 0.12), (0.12, 0.03)):
            found = slices.figures(records(shares={("b", 16): first, ("a", 2): second}))
            self.assertAlmostEqual(found["catch_pct"], 0.12, delta=1e-4)


class Garbled(unittest.TestCase):
    def test_short_sweep_fails(self):
        sweep = np.linspace(0, 0.5, 101)
        data = {"b": (sweep, {gain: ideal_slice(sweep, "b", gain) for gain in slices.GAINS}, slices.UNIT_RESISTOR_NOMINAL,
                      {gain: ideal_catch(sweep, gain) for gain in slices.GAINS})}
        with self.assertRaises(DataError):
            slices.figures(data)

    def test_missing_catch_fails(self):
        data = records()
        del data["a"][3][2]
        with self.assertRaises(DataError):
            slices.figures(data)

    def test_coarse_sweep_near_balance_fails(self):
        # One point below 1 GeV gives no slope
        sweep = np.concatenate(([0.0], np.linspace(0.01, 1.3, 300)))
        data = {"b": (sweep, {gain: ideal_slice(sweep, "b", gain) for gain in slices.GAINS}, slices.UNIT_RESISTOR_NOMINAL,
                      {gain: ideal_catch(sweep, gain) for gain in slices.GAINS})}
        with self.assertRaises(DataError):
            slices.figures(data)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(slices.main(["--dir", folder]), 1)
            self.assertIn("error:", out.getvalue())

    def test_unit_resistor_out_of_range_fails(self):
        for volts in (0.8, 0.8 - 10e-6 * 5000, 0.8 + 10e-6 * 50000):
            with tempfile.TemporaryDirectory() as folder:
                write_records(folder, volts)
                with self.assertRaises(DataError):
                    slices.figures(slices.load(folder))

    def test_missing_unit_resistor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_records(folder, 0.85)
            for curve in "ba":
                path = os.path.join(folder, f"slices_{curve}.txt")
                lines = open(path).read().splitlines()
                with open(path, "w") as stream:
                    stream.write("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(slices.main(["--dir", folder]), 1)

    def test_missing_catch_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_records(folder, 0.85)
            path = os.path.join(folder, "slices_a.txt")
            lines = open(path).read().splitlines()
            with open(path, "w") as stream:
                stream.write("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(slices.main(["--dir", folder]), 1)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ba":
                with open(os.path.join(folder, f"slices_{curve}.txt"), "w") as stream:
                    stream.write(" v-sweep i(vsp16)\n 0 1e-5\n 1 1e-5\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(slices.main(["--dir", folder]), 1)


if __name__ == "__main__":
    unittest.main()
