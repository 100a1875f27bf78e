"""Loop gain tests"""

import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loop  # noqa: E402
from wrdata import DataError  # noqa: E402

# The ideal loop of tests/cases/loop_ideal.sp
GM, RO, RIN, CO, RF, CF = 1e-3, 100e3, 100e3, 1e-12, 1e3, 1.59155e-12


def known(frequency):
    """Return ratio of the ideal loop: gm (ro || rin || co) / (1 + s rf cf)."""
    s = 2j * np.pi * frequency
    impedance = 1 / (1 / RO + 1 / RIN + s * CO)
    return GM * impedance / (1 + s * RF * CF)


def known_margin():
    frequency = np.logspace(3, 10, 200001)
    ratio = known(frequency)
    index = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + np.degrees(np.angle(ratio[index])), frequency[index]


class Ngspice(unittest.TestCase):
    def test_ideal_loop(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed, so the loop measurement can't be tested")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(HERE, "cases", "loop_ideal.sp"), folder)
            subprocess.run(["ngspice", "-b", "loop_ideal.sp"], cwd=folder, check=True, capture_output=True)
            found = loop.figures(loop.load(folder))
        expected, crossover = known_margin()
        self.assertAlmostEqual(found["pm_ideal_deg"], expected, delta=0.5)
        self.assertAlmostEqual(found["fc_ideal_mhz"], crossover / 1e6, delta=crossover / 1e6 * 0.02)
        self.assertAlmostEqual(found["t0_ideal_db"], 20 * np.log10(50), delta=0.05)
        self.assertEqual(found["pm_ref_deg"], found["pm_ideal_deg"])


class Formula(unittest.TestCase):
    def test_unilateral_ideal_source(self):
        frequency = np.logspace(3, 10, 2001)
        ratio = known(frequency)
        va, vb = -ratio / (1 + ratio), 1 / (1 + ratio)
        ia, ib = np.ones_like(ratio), np.zeros_like(ratio)
        self.assertTrue(np.allclose(loop.return_ratio(va, vb, ia, ib), ratio))

    def test_positive_feedback_has_no_margin(self):
        frequency = np.logspace(3, 10, 2001)
        ratio = -known(frequency)
        va, vb = -ratio / (1 + ratio), 1 / (1 + ratio)
        phase_margin, _, _ = loop.margin(frequency, loop.return_ratio(va, vb, np.ones_like(ratio), np.zeros_like(ratio)))
        self.assertLess(phase_margin, 1)

    def test_phase_rising_past_180_fails(self):
        # Gain above 1 up to 1 MHz while the phase rises to +200 degrees at 100 kHz: an encirclement that the
        # crossover's own phase (-160 degrees there, 20 degrees of apparent margin) does not show
        frequency = np.logspace(3, 8, 2001)
        phase = np.interp(np.log10(frequency), [3, 5, 6, 8], [0, 200, 200, 200])
        ratio = 100 / (1 + (frequency / 1e4) ** 2) ** 0.5 * np.exp(1j * np.radians(phase))
        phase_margin, _, _ = loop.margin(frequency, ratio)
        self.assertAlmostEqual(phase_margin, -20, delta=0.5)

    def test_healthy_loop_keeps_its_crossover_margin(self):
        frequency = np.logspace(3, 10, 4001)
        s = 2j * np.pi * frequency
        ratio = 100 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 1e8)))
        phase_margin, crossover, _ = loop.margin(frequency, ratio)
        self.assertAlmostEqual(crossover, 1e7, delta=0.02e7)
        expected = 180 - np.degrees(np.arctan(crossover / 1e5)) - np.degrees(np.arctan(crossover / 1e8))
        self.assertAlmostEqual(phase_margin, expected, delta=0.3)

    def test_bilateral_network(self):
        # Reciprocal passive two-port p with a forward transconductor g from b into a
        frequency = np.logspace(3, 10, 501)
        s = 2j * np.pi * frequency
        p11, p12, p22, g = 1e-5 + s * 1e-12, -2e-6 - s * 1e-13, 1e-5 + s * 2e-13, 1e-3 / (1 + s / 1e8)
        y11, y12, y21, y22 = p11, p12 + g, p12, p22
        expected = g / (p11 + 2 * p12 + p22)
        # Voltage run: vb = va + 1, and the current into the b side leaves node a
        va = -(y12 + y22) / (y11 + y21 + y12 + y22)
        vb = va + 1
        # Current run: a and b joined at one voltage
        ia, ib = y11 + y12, y21 + y22
        self.assertTrue(np.allclose(loop.return_ratio(va, vb, ia, ib), expected, rtol=1e-9))


class Worst(unittest.TestCase):
    def loops(self, first, second):
        frequency = np.logspace(3, 10, 4001)
        result = {}
        for name, pole in (("one", first), ("two", second)):
            s = 2j * np.pi * frequency
            result[("ref", name)] = (frequency, 100 / ((1 + s / 1e5) * (1 + s / pole)))
        return result

    def test_least_margin_both_orders(self):
        low = loop.figures(self.loops(1e7, 2e8))["pm_ref_deg"]
        self.assertAlmostEqual(low, loop.figures(self.loops(2e8, 1e7))["pm_ref_deg"])
        self.assertAlmostEqual(low, loop.figures(self.loops(1e7, 2e8))["pm_one_deg"])
        self.assertLess(low, loop.figures(self.loops(1e7, 2e8))["pm_two_deg"] - 10)


class Garbled(unittest.TestCase):
    def test_missing_current_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "loop_dm_sum_v.txt"), "w") as stream:
                stream.write(" frequency va va vb vb\n 1e3 1 0 1 0\n 1e4 1 0 1 0\n")
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(loop.main(["--dir", folder, "--expect", "dm"]), 1)
            self.assertIn("error:", out.getvalue())

    def test_missing_kind_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(HERE, "cases", "loop_ideal.sp"), folder)
            if shutil.which("ngspice"):
                subprocess.run(["ngspice", "-b", "loop_ideal.sp"], cwd=folder, check=True, capture_output=True)
            with redirect_stdout(io.StringIO()):
                self.assertEqual(loop.main(["--dir", folder, "--expect", "dm,ref"]), 1)

    def test_gain_below_one_fails(self):
        frequency = np.logspace(3, 10, 101)
        with self.assertRaises(DataError):
            loop.margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))

    def test_no_crossing_fails(self):
        frequency = np.logspace(3, 6, 101)
        with self.assertRaises(DataError):
            loop.margin(frequency, 100 / (1 + 1j * frequency / 1e8))


if __name__ == "__main__":
    unittest.main()
