"""Trim search tests"""

import io
import os
import stat
import sys
import tempfile
import unittest
from contextlib import contextmanager, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import trim  # noqa: E402
from transfer import ADC_RANGE, NOMINAL_KNEES, UNIT, energy_of  # noqa: E402
from wrdata import DataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL_GAINS = (16, 5, 2, 1)


def law(centres, step=0.008):
    """Slice gains in units that reach nominal at the given codes, a share of nominal apart per step."""
    steps = [step] * 4 if np.isscalar(step) else step
    return lambda code: [nominal * (1 + rate * (code - centre)) for nominal, centre, rate in zip(NOMINAL_GAINS, centres, steps)]


def segment_slopes(gains):
    """Segment slopes in V/V from slice gains in units."""
    return [UNIT * sum(gains[segment:]) for segment in range(4)]


def lines_of(gains_at):
    """Fitted slice lines from the segment slopes that a law gives at the probe codes."""
    return trim.fit_lines({code: trim.slice_gains(segment_slopes(gains_at(code))) for code in trim.PROBES})


def only_slice1(centre, step=0.008):
    """Lines for one curve where slices 16, 5 and 2 sit at nominal at code 8."""
    return lines_of(law((8, 8, 8, centre), (0.008, 0.008, 0.008, step)))


def write_record(path, curve, slopes, hold=40, points=3001):
    """A transient record: a rest at zero, then a ramp through the four segments at nominal knees."""
    sweep = np.linspace(0, 1.0, points)
    energy = energy_of(sweep)
    edges = (0.0, *NOMINAL_KNEES[curve], 300.0)
    output = np.full_like(sweep, -0.75)
    for slope, low, high in zip(slopes, edges[:-1], edges[1:]):
        output += slope * (np.clip(energy, low, high) - low) / 300.0
    signal = np.concatenate([np.zeros(hold), sweep])
    output = np.concatenate([np.full(hold, -0.75), output])
    time = np.arange(len(signal)) * 1e-7
    with open(path, "w") as stream:
        stream.write(" time v(sig) v(outp) v(outn)\n")
        for row in zip(time, signal, 0.9 + output / 2, 0.9 - output / 2):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Known(unittest.TestCase):
    def test_exact_codes(self):
        lines = lines_of(law((5, 13, 3, 11)))
        self.assertEqual(trim.pick_codes({"b": lines, "a": lines}), [5, 13, 3, 11])

    def test_slice_gains_from_segments(self):
        found = trim.slice_gains(segment_slopes([16.5, 4.75, 2.25, 0.9]))
        for value, expected in zip(found, [16.5, 4.75, 2.25, 0.9]):
            self.assertAlmostEqual(value, expected, places=9)

    def test_fitted_line(self):
        offset, step = lines_of(law((8, 8, 8, 11)))[3]
        self.assertAlmostEqual(step, 0.008, places=9)
        self.assertAlmostEqual(offset + 11 * step, 1.0, places=9)

    def test_predicted_errors(self):
        lines = lines_of(law((8, 8, 8, 8)))
        errors = trim.curve_errors({"b": lines}, [8, 8, 8, 10])
        self.assertAlmostEqual(errors[3][0], 1.6, places=6)
        self.assertAlmostEqual(errors[2][0], 100 * 0.016 / 3, places=6)
        self.assertAlmostEqual(errors[0][0], 100 * 0.016 / 24, places=6)

    def test_slopes_of_record(self):
        slopes = [24.4 * UNIT, 7.9 * UNIT, 3.05 * UNIT, 0.97 * UNIT]
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ab":
                path = os.path.join(folder, f"trim_{curve}_check.txt")
                write_record(path, curve, slopes)
                for found, expected in zip(trim.slopes_of(path, curve), slopes):
                    self.assertAlmostEqual(found, expected, delta=1e-6)


class Curves(unittest.TestCase):
    def test_larger_error_of_two_curves(self):
        steep, shallow = only_slice1(12, 0.008), only_slice1(2, 0.004)
        self.assertEqual(trim.pick_codes({"a": steep, "b": shallow})[3], 9)
        self.assertEqual(trim.pick_codes({"b": shallow, "a": steep})[3], 9)
        self.assertEqual(trim.pick_codes({"a": shallow, "b": steep})[3], 9)

    def test_one_curve_alone(self):
        self.assertEqual(trim.pick_codes({"a": only_slice1(12)})[3], 12)
        self.assertEqual(trim.pick_codes({"b": only_slice1(2)})[3], 2)

    def test_candidates_in_either_order(self):
        lines = {"b": only_slice1(10)}
        for order in ((3, 11), (11, 3)):
            with mock.patch.object(trim, "CODES", order):
                self.assertEqual(trim.pick_codes(lines)[3], 11)

    def test_worst_both_orders(self):
        self.assertEqual(trim.worst([-2.0, 1.0]), -2.0)
        self.assertEqual(trim.worst([1.0, -2.0]), -2.0)


class Ties(unittest.TestCase):
    def test_tie_goes_nearer_middle(self):
        self.assertEqual(trim.pick_codes({"b": only_slice1(6.5)})[3], 7)
        self.assertEqual(trim.pick_codes({"b": only_slice1(9.5)})[3], 9)

    def test_tie_at_equal_distance_goes_lower(self):
        lines = {"b": only_slice1(8)}
        for order in ((7, 9), (9, 7)):
            with mock.patch.object(trim, "CODES", order):
                self.assertEqual(trim.pick_codes(lines)[3], 7)


class Range(unittest.TestCase):
    def test_clipped_high(self):
        self.assertEqual(trim.pick_codes({"b": only_slice1(20)})[3], 15)

    def test_clipped_low(self):
        self.assertEqual(trim.pick_codes({"b": only_slice1(-6)})[3], 0)


class Pedestal(unittest.TestCase):
    def test_centred_code(self):
        # Highest point 0.77 V and lowest -0.76 V: one step of 5 mV down leaves 35 mV at each end
        extremes = {"b": (-0.76, 0.74), "a": (-0.75, 0.77)}
        self.assertEqual(trim.pick_pedestal(extremes, 0.005), 7)
        self.assertAlmostEqual(trim.window_of(extremes, -0.005), 0.035, places=12)

    def test_held_code_shifts_the_answer(self):
        extremes = {"b": (-0.76, 0.74), "a": (-0.75, 0.77)}
        self.assertEqual(trim.pick_pedestal(extremes, 0.005, held=10), 9)

    def test_larger_excursion_of_two_curves(self):
        low_side, high_side = (-0.78, 0.70), (-0.72, 0.76)
        self.assertEqual(trim.pick_pedestal({"a": low_side, "b": high_side}, 0.005), 10)
        self.assertEqual(trim.pick_pedestal({"b": high_side, "a": low_side}, 0.005), 10)
        self.assertEqual(trim.pick_pedestal({"a": high_side, "b": low_side}, 0.005), 10)

    def test_one_curve_alone(self):
        self.assertEqual(trim.pick_pedestal({"a": (-0.72, 0.75)}, 0.005), 5)
        self.assertEqual(trim.pick_pedestal({"b": (-0.76, 0.70)}, 0.005), 14)

    def test_candidates_in_either_order(self):
        extremes = {"b": (-0.73, 0.77)}
        for order in ((5, 11), (11, 5)):
            with mock.patch.object(trim, "CODES", order):
                self.assertEqual(trim.pick_pedestal(extremes, 0.005), 5)

    def test_tie_goes_nearer_middle(self):
        # A centre halfway between codes 6 and 7 leaves equal distances
        self.assertEqual(trim.pick_pedestal({"b": (-0.7425, 0.7575)}, 0.005), 7)
        self.assertEqual(trim.pick_pedestal({"b": (-0.7575, 0.7425)}, 0.005), 9)

    def test_clipped_at_the_ends(self):
        self.assertEqual(trim.pick_pedestal({"b": (-0.6, 0.9)}, 0.005), 0)
        self.assertEqual(trim.pick_pedestal({"b": (-0.9, 0.6)}, 0.005), 15)

    def test_bad_step_fails(self):
        for step in (0.0, -0.005, float("nan")):
            with self.assertRaises(DataError):
                trim.pick_pedestal({"b": (-0.75, 0.75)}, step)

    def test_bad_extremes_fail(self):
        with self.assertRaises(DataError):
            trim.pick_pedestal({}, 0.005)
        with self.assertRaises(DataError):
            trim.pick_pedestal({"b": (0.75, -0.75)}, 0.005)
        with self.assertRaises(DataError):
            trim.pick_pedestal({"b": (-0.75, float("nan"))}, 0.005)

    def test_step_from_log(self):
        self.assertAlmostEqual(trim.step_of(CASES / "trim_pedestal_step.txt"), 0.0047, places=9)

    def test_garbled_log_fails(self):
        for name in ("trim_pedestal_step_garbled.txt", "trim_pedestal_step_short.txt", "trim_pedestal_step_missing.txt"):
            with self.assertRaises(DataError):
                trim.step_of(CASES / name)

    def test_extremes_of_record(self):
        slopes = [UNIT * units for units in (24, 8, 3, 1)]
        knees = NOMINAL_KNEES["b"]
        rise = (slopes[0] * knees[0] + slopes[1] * (knees[1] - knees[0]) + slopes[2] * (knees[2] - knees[1])
                + slopes[3] * (300 - knees[2])) / 300
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trim_b_check.txt")
            write_record(path, "b", slopes)
            low, high = trim.extremes_of(path)
        self.assertAlmostEqual(low, -0.75, places=9)
        self.assertAlmostEqual(high, -0.75 + rise, places=6)
        self.assertLess(high, ADC_RANGE)


class Held(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim.spice"
            path.write_text(trim.held_text([7, 9, 12, 6, 3]))
            self.assertEqual(trim.read_held(path), [7, 9, 12, 6, 3])
            self.assertIn("scripts/trim.py", path.read_text().splitlines()[0])

    def test_four_codes_fail(self):
        with self.assertRaises(DataError):
            trim.held_text([7, 9, 12, 6])

    def test_project_file(self):
        codes = trim.read_held(trim.HELD)
        self.assertEqual(len(codes), 5)
        self.assertTrue(all(code in range(16) for code in codes))

    def test_garbled_fails(self):
        for name in ("trim_held_garbled.spice", "trim_held_wide.spice", "trim_held_no_pedestal.spice",
                     "trim_held_pedestal_garbled.spice", "trim_missing.spice"):
            with self.assertRaises(DataError):
                trim.read_held(CASES / name)

    def test_main_fails_on_garbled_held(self):
        with mock.patch.object(trim, "HELD", CASES / "trim_held_garbled.spice"), redirect_stdout(io.StringIO()) as out:
            self.assertEqual(trim.main([]), 1)
        self.assertIn("trim failed", out.getvalue())
        self.assertNotIn("codes_differ", out.getvalue())


class Records(unittest.TestCase):
    def test_missing_record_fails(self):
        with self.assertRaises(DataError):
            trim.slopes_of(CASES / "trim_b_missing.txt", "b")

    def test_garbled_record_fails(self):
        with self.assertRaises(DataError):
            trim.slopes_of(CASES / "trim_garbled.txt", "b")

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim_b_check.txt"
            path.write_text(" time v(sig) v(outp)\n 0 0 0.5\n 1e-7 0 0.5\n 2e-7 0.5 0.6\n 3e-7 1.0 0.7\n")
            with self.assertRaises(DataError):
                trim.slopes_of(path, "b")

    def test_short_ramp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim_b_check.txt"
            write_record(path, "b", [UNIT * units for units in (24, 8, 3, 1)])
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:1500]) + "\n")
            with self.assertRaises(DataError):
                trim.slopes_of(path, "b")

    def test_nan_slope_fails(self):
        with self.assertRaises(DataError):
            trim.slice_gains([1.0, float("nan"), 0.5, 0.2])

    def test_falling_gain_fails(self):
        with self.assertRaises(DataError):
            lines_of(law((8, 8, 8, 8), (0.008, 0.008, -0.008, 0.008)))

    def test_one_code_fails(self):
        with self.assertRaises(DataError):
            trim.fit_lines({8: (16, 5, 2, 1)})


class Simulator(unittest.TestCase):
    """A stand-in ngspice that fails or writes nothing."""

    @contextmanager
    def stand_in(self, script):
        """A folder with the stand-in ngspice first on PATH."""
        with tempfile.TemporaryDirectory() as folder:
            tool = Path(folder) / "ngspice"
            tool.write_text("#!/bin/sh\n" + script + "\n")
            tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
            path = f"{folder}{os.pathsep}{os.environ.get('PATH', '')}"
            with mock.patch.dict(os.environ, {"PATH": path}), redirect_stdout(io.StringIO()):
                yield folder

    def run_with(self, script):
        with self.stand_in(script) as folder:
            trim.simulate(folder, Path(folder) / "header.spice", None, ["* wiring"], [("check", [8, 8, 8, 8])], "check")

    def test_failed_run(self):
        with self.assertRaises(DataError):
            self.run_with("exit 1")

    def test_error_in_log(self):
        with self.assertRaises(DataError):
            self.run_with("echo 'Error: no such vector v(outp)'")

    def test_no_record(self):
        with self.assertRaises(DataError):
            self.run_with("exit 0")

    def step_with(self, script):
        with self.stand_in(script) as folder:
            return trim.measure_step(folder, Path(folder) / "header.spice", None, ["* wiring"], [8, 8, 8, 8])

    def test_step_run(self):
        self.assertAlmostEqual(self.step_with("echo 'pedestal_code0 = -0.78'; echo 'pedestal_code15 = -0.705'"), 0.005)

    def test_step_run_without_output(self):
        with self.assertRaises(DataError):
            self.step_with("exit 0")

    def test_failed_step_run(self):
        with self.assertRaises(DataError):
            self.step_with("echo 'pedestal_code0 = -0.78'; echo 'pedestal_code15 = -0.705'; exit 1")


class Flatten(unittest.TestCase):
    def test_netlist_cells_left_out(self):
        text = "\n".join(trim.flatten(CASES / "trim_top.spice", {"one"}))
        self.assertNotIn("R1 A B 1k", text)
        self.assertNotIn("+ VSS", text)
        self.assertIn("R2 B VSS 2k", text)
        self.assertIn(".subckt top A B VSS", text)
        self.assertNotIn(".lib", text)
        self.assertNotIn(".end\n", text + "\n")

    def test_all_cells_kept_without_netlist(self):
        text = "\n".join(trim.flatten(CASES / "trim_top.spice", set()))
        self.assertIn("R1 A B 1k", text)
        self.assertIn("R2 B VSS 2k", text)


if __name__ == "__main__":
    unittest.main()
