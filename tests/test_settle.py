"""Settling, pulse and start-up tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import pulse  # noqa: E402
import startup  # noqa: E402
from settle import LSB, pulse_end, settle_time  # noqa: E402
from wrdata import DataError  # noqa: E402


def write(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def trapezoid(time, start, height, edge=4e-9, top=10e-9):
    return height * np.clip(np.minimum((time - start) / edge, (start + 2 * edge + top - time) / edge), 0, 1)


class Settle(unittest.TestCase):
    def test_exponential(self):
        time = np.linspace(0, 1e-6, 100001)
        value = 1 + 0.5 * np.exp(-np.maximum(time - 1e-7, 0) / 5e-8)
        expected = 5e-8 * np.log(0.5 / 1e-3)
        self.assertAlmostEqual(settle_time(time, value, 1.0, 1e-3, 1e-7), expected, delta=1e-10)

    def test_undershoot_counts(self):
        time = np.linspace(0, 1e-6, 10001)
        value = np.where(time < 3e-7, -0.01, 0.0)
        self.assertAlmostEqual(settle_time(time, value, 0.0, 1e-3, 1e-7), 2e-7, delta=2e-10)

    def test_never_settles(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(DataError):
            settle_time(time, np.full_like(time, 0.1), 0.0, 1e-3, 0)

    def test_pulse_end(self):
        time = np.linspace(0, 100e-9, 10001)
        stimulus = trapezoid(time, 10e-9, 1.0) + trapezoid(time, 35e-9, 0.5)
        self.assertAlmostEqual(pulse_end(time, stimulus), 53e-9, delta=0.1e-9)


class Pulse(unittest.TestCase):
    FOLD_NAMES = [pulse.fold_node(gain, side) for gain in pulse.SLICES for side in "pn"]

    STATIC_30, STATIC_300 = -0.215, 0.755

    def records(self, folder, tails, recoveries=None, drops=None, delay=0.0, shift=0.0, peaks=None, mids=None):
        """Synthetic records: sin^2 pulses as the bench makes them, the output delayed by delay,
        the pair's second pulse a further shift late, slice 16's FP falling by drops[curve], the
        300 and 30 GeV outputs peaking at peaks[curve] and mids[curve], and a static ramp that
        holds 0.1 and 1.0 V."""
        time = np.linspace(0, 150e-9, 6001)
        slow = np.linspace(0, 10e-6, 2001)
        steps = 0.1 * np.clip(slow / 2e-6, 0, 1) + 0.9 * np.clip((slow - 4e-6) / 4e-6, 0, 1)
        static = np.interp(steps, [0, 0.1, 1.0], [-0.75, self.STATIC_30, self.STATIC_300])

        def hump(start):
            phase = np.clip((time - start) / 20e-9, 0, 1)
            return np.sin(np.pi * phase) ** 2

        for curve, tail in tails.items():
            recovery = (recoveries or {}).get(curve, 5e-9)
            first, second = hump(20e-9), 0.003333 * hump(45e-9)
            single = 0.03 * hump(45e-9 + delay) - 0.75
            # Tail of the first pulse, constant over the second pulse
            pair = 0.03 * hump(45e-9 + delay + shift) - 0.75 + np.where(time > 40e-9, tail * LSB, 0)
            pair += ((peaks or {}).get(curve, self.STATIC_300) + 0.75) * hump(24e-9)
            mid_out = -0.75 + ((mids or {}).get(curve, self.STATIC_30) + 0.75) * hump(24e-9)
            over_in = 1.5 * hump(20e-9)
            end = pulse_end(time, over_in)
            over_out = -0.75 + np.where(time < end, over_in, 0.2 * np.exp(-np.maximum(time - end, 0) / recovery))
            folds = [np.full_like(time, 1.3) for _ in self.FOLD_NAMES]
            folds[0] = 1.3 - (drops or {}).get(curve, 0.1) * first
            for case, stimulus, output in (("pair", first + second, pair), ("single", second, single),
                                           ("mid", 0.1 * first, mid_out), ("over", over_in, over_out)):
                write(os.path.join(folder, f"pulse_{curve}_{case}.txt"), ["time", "v(sig)", "v(outp)", "v(outn)"] + self.FOLD_NAMES,
                      [time, stimulus, 0.9 + output / 2, 0.9 - output / 2] + folds)
            write(os.path.join(folder, f"pulse_{curve}_static.txt"), ["time", "v(sig)", "v(outp)", "v(outn)"],
                  [slow, steps, 0.9 + static / 2, 0.9 - static / 2])

    def test_known_tail_and_recovery(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 2.0, "b": 2.0})
            found = pulse.figures(folder)
        self.assertAlmostEqual(found["settle_lsb"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["recover_ns"], 5 * np.log(0.2 / LSB), delta=0.1)

    def test_read_at_the_output_peak(self):
        # A 6 ns output delay and a 0.5 ns later pair: at the output's peak the shift costs
        # 0.03 V (pi 0.5 / 20)^2, 0.12 LSB; at the input's peak it would cost about 11 LSB.
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 2.0, "b": 2.0}, delay=6e-9, shift=0.5e-9)
            found = pulse.figures(folder)
        expected = 2.0 - 0.03 * (np.pi * 0.5 / 20) ** 2 / LSB
        self.assertAlmostEqual(found["settle_lsb"], expected, delta=0.03)

    def test_worst_tail_both_orders(self):
        for tails in ({"a": 3.0, "b": -4.0}, {"a": -4.0, "b": 3.0}):
            with tempfile.TemporaryDirectory() as folder:
                self.records(folder, tails)
                self.assertAlmostEqual(pulse.figures(folder)["settle_lsb"], -4.0, delta=0.01)

    def test_slowest_recovery_both_orders(self):
        for recoveries in ({"a": 4e-9, "b": 8e-9}, {"a": 8e-9, "b": 4e-9}):
            with tempfile.TemporaryDirectory() as folder:
                self.records(folder, {"a": 0.0, "b": 0.0}, recoveries)
                self.assertAlmostEqual(pulse.figures(folder)["recover_ns"], 8 * np.log(0.2 / LSB), delta=0.1)

    def test_deepest_fold_drop_both_orders(self):
        for drops in ({"a": 0.2, "b": 0.45}, {"a": 0.45, "b": 0.2}):
            with tempfile.TemporaryDirectory() as folder:
                self.records(folder, {"a": 0.0, "b": 0.0}, drops=drops)
                found = pulse.figures(folder)
            self.assertAlmostEqual(found["fold_drop_v"], 0.45, delta=1e-3)
            self.assertAlmostEqual(found["fold_drop_16_v"], 0.45, delta=1e-3)
            self.assertAlmostEqual(found["fold_drop_5_v"], 0.0, delta=1e-6)

    def test_known_peak(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 0.0, "b": 0.0}, peaks={"a": 0.78, "b": 0.85}, mids={"a": -0.215, "b": -0.115})
            found = pulse.figures(folder)
        self.assertAlmostEqual(found["peak_room_mv"], -50.0, delta=0.1)
        self.assertAlmostEqual(found["over_300_b_lsb"], 0.095 / LSB, delta=0.1)
        self.assertAlmostEqual(found["over_300_a_lsb"], 0.025 / LSB, delta=0.1)
        self.assertAlmostEqual(found["over_30_b_lsb"], 0.1 / LSB, delta=0.1)
        self.assertAlmostEqual(found["over_30_a_lsb"], 0.0, delta=0.1)
        self.assertAlmostEqual(found["peak_over_lsb"], 0.1 / LSB, delta=0.1)

    def test_highest_peak_both_orders(self):
        for peaks in ({"a": 0.70, "b": 0.83}, {"a": 0.83, "b": 0.70}):
            with tempfile.TemporaryDirectory() as folder:
                self.records(folder, {"a": 0.0, "b": 0.0}, peaks=peaks)
                found = pulse.figures(folder)
            self.assertAlmostEqual(found["peak_room_mv"], -30.0, delta=0.1)
            self.assertAlmostEqual(found["peak_over_lsb"], 0.075 / LSB, delta=0.1)

    def test_room_below_the_range(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 0.0, "b": 0.0}, peaks={"a": 0.74, "b": 0.76})
            self.assertAlmostEqual(pulse.figures(folder)["peak_room_mv"], 40.0, delta=0.1)

    def test_missing_static_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 0.0, "b": 0.0})
            os.remove(os.path.join(folder, "pulse_b_static.txt"))
            with self.assertRaises(DataError):
                pulse.figures(folder)

    def test_static_record_without_the_level_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 0.0, "b": 0.0})
            path = os.path.join(folder, "pulse_a_static.txt")
            with open(path) as stream:
                lines = stream.readlines()
            # Cut the record before the hold at 1.0 V
            with open(path, "w") as stream:
                stream.writelines(lines[:1500])
            with self.assertRaises(DataError):
                pulse.figures(folder)

    def test_missing_fold_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"a": 0.0, "b": 0.0})
            path = os.path.join(folder, "pulse_a_pair.txt")
            with open(path) as stream:
                lines = stream.readlines()
            with open(path, "w") as stream:
                stream.writelines(" ".join(line.split()[:-1]) + "\n" for line in lines)
            with self.assertRaises(DataError):
                pulse.figures(folder)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, {"b": 1.0})
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(pulse.main(["--dir", folder]), 1)
            self.assertIn("error:", out.getvalue())


class Startup(unittest.TestCase):
    NAMES = ["time", "v(vdd)", "v(outp)", "v(outn)", "v(xdut.xcore.ibg)", "v(xdut.xcore.itail16)", "v(xdut.xcore.vcmref)"]

    def records(self, folder, pedestal=-0.75, delay=3e-6, stuck=False, delays=None):
        write(os.path.join(folder, "startup_op.txt"), ["v(vdd)"] + self.NAMES[1:],
              [[1.8], [1.8], [0.9 + pedestal / 2], [0.9 - pedestal / 2], [0.7], [0.6], [0.9]])
        for ramp in (1e-6, 100e-6):
            time = np.linspace(0, ramp + 30e-6, 20001)
            supply = 1.8 * np.clip(time / ramp, 0, 1)
            # Every signal reaches its final value delay after the ramp
            delay = (delays or {}).get(ramp, delay)
            reached = np.clip((time - ramp) / delay, 0, 1)
            level = 0 if stuck else 1
            columns = [time, supply, 0.9 + pedestal / 2 * reached * level, 0.9 - pedestal / 2 * reached * level,
                       0.7 * reached * level, 0.6 * reached * level, 0.9 * reached * level]
            write(os.path.join(folder, f"startup_{int(round(ramp * 1e6))}us.txt"), self.NAMES, columns)

    def test_known_delay(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, delay=3e-6)
            found = startup.figures(folder)
        self.assertAlmostEqual(found["settle_us"], 3.0, delta=0.05)

    def test_slower_ramp_both_orders(self):
        for delays in ({1e-6: 2e-6, 100e-6: 6e-6}, {1e-6: 6e-6, 100e-6: 2e-6}):
            with tempfile.TemporaryDirectory() as folder:
                self.records(folder, delays=delays)
                self.assertAlmostEqual(startup.figures(folder)["settle_us"], 6.0, delta=0.1)

    def test_dead_circuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, stuck=True)
            with self.assertRaises(DataError):
                startup.figures(folder)

    def test_wrong_working_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder, pedestal=0.0)
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(startup.main(["--dir", folder]), 1)
            self.assertIn("not the working state", out.getvalue())

    def test_missing_ramp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.records(folder)
            os.remove(os.path.join(folder, "startup_100us.txt"))
            with self.assertRaises(DataError):
                startup.figures(folder)


if __name__ == "__main__":
    unittest.main()
