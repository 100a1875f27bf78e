"""Headroom figure tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import headroom  # noqa: E402
from wrdata import DataError  # noqa: E402

SWEEP = np.linspace(0, 1.0, 501)


def device(margin=0.2, vdsat=0.1, current=10e-6, cut_at=None, slope=0.0):
    """(vds, vdsat, id) of a device whose margin starts at margin and falls by slope per volt of input."""
    vds = vdsat + margin - slope * SWEEP
    flowing = np.full_like(SWEEP, current)
    if cut_at is not None:
        flowing = np.where(SWEEP >= cut_at, 1e-3 * current, flowing)
    return vds, np.full_like(SWEEP, vdsat), flowing


def slice_devices(changes=None):
    found = {name: device() for name in headroom.DEVICES}
    found.update(changes or {})
    return found


def records(changes=None):
    """changes maps (curve, level, gain) to {device: (vds, vdsat, id)}."""
    found = {}
    for curve in "ba":
        for level in ("85", "95"):
            found[(curve, level)] = (SWEEP, {gain: slice_devices((changes or {}).get((curve, level, gain))) for gain in headroom.GAINS})
    return found


class Known(unittest.TestCase):
    def test_flat_margin(self):
        found, _ = headroom.figures(records())
        self.assertAlmostEqual(found["headroom_16_v"], 0.2, delta=1e-9)
        self.assertAlmostEqual(found["headroom_1a_e300_v"], 0.2, delta=1e-9)

    def test_pmos_uses_magnitudes(self):
        vds, vdsat, current = device(margin=0.07)
        found, limits = headroom.figures(records({("a", "85", 5): {"xmfp": (-vds, -vdsat, -current)}}))
        self.assertAlmostEqual(found["headroom_5_v"], 0.07, delta=1e-9)
        self.assertIn("xmfp", limits[(5, "a", "e0")])

    def test_margin_at_the_knee(self):
        # 0.15 V of margin falling 1 V per volt: 0.15 - 10.6/300 at the curve-B knee of slice 16
        found, _ = headroom.figures(records({("b", "95", 16): {"xmap": device(margin=0.15, slope=1.0)}}))
        self.assertAlmostEqual(found["headroom_16b_knee_v"], 0.15 - 10.6 / 300, delta=1e-3)
        self.assertAlmostEqual(found["headroom_16b_e300_v"], -0.85, delta=1e-3)
        self.assertAlmostEqual(found["headroom_16_v"], 0.15 - 10.6 / 300, delta=1e-3)

    def test_slice_1_runs_to_full_scale(self):
        found, _ = headroom.figures(records({("a", "85", 1): {"xmtn": device(margin=0.3, slope=0.5)}}))
        self.assertAlmostEqual(found["headroom_1_v"], -0.2, delta=1e-3)
        self.assertNotIn("headroom_1a_knee_v", found)

    def test_cut_off_device_is_left_out(self):
        squeezed = device(margin=-0.5, cut_at=0.02)
        found, _ = headroom.figures(records({("b", "85", 16): {"xmin1": squeezed}}))
        self.assertAlmostEqual(found["headroom_16b_e0_v"], -0.5, delta=1e-9)
        self.assertAlmostEqual(found["headroom_16b_knee_v"], 0.2, delta=1e-9)


    def test_closed_switches_are_left_out(self):
        found, _ = headroom.figures(records({("b", "85", 2): {"xmgp": device(margin=-0.05)}, ("b", "85", 16): {"xmgp": device(margin=-0.05)}}))
        self.assertAlmostEqual(found["headroom_2_v"], 0.2, delta=1e-9)
        self.assertAlmostEqual(found["headroom_16_v"], -0.05, delta=1e-9)


class Worst(unittest.TestCase):
    def test_least_of_both_levels_in_both_orders(self):
        for first, second in ((0.12, 0.03), (0.03, 0.12)):
            found, limits = headroom.figures(records({("b", "85", 2): {"xmtp": device(margin=first)},
                                                      ("b", "95", 2): {"xmtn": device(margin=second)}}))
            self.assertAlmostEqual(found["headroom_2b_e0_v"], 0.03, delta=1e-9)
            self.assertIn("xmtn at 0.95" if second < first else "xmtp at 0.85", limits[(2, "b", "e0")])

    def test_least_of_both_curves(self):
        for low_curve in "ab":
            found, _ = headroom.figures(records({(low_curve, "85", 5): {"xmgp": device(margin=0.04)}}))
            self.assertAlmostEqual(found["headroom_5_v"], 0.04, delta=1e-9)


class Garbled(unittest.TestCase):
    def test_one_curve_fails(self):
        data = {key: value for key, value in records().items() if key[0] == "b"}
        with self.assertRaises(DataError):
            headroom.figures(data)

    def test_one_common_mode_fails(self):
        data = {key: value for key, value in records().items() if key[1] == "95"}
        with self.assertRaises(DataError):
            headroom.figures(data)

    def test_short_sweep_fails(self):
        data = records()
        short = SWEEP[:200]
        data[("a", "85")] = (short, {gain: {name: tuple(vector[:200] for vector in device()) for name in headroom.DEVICES}
                                     for gain in headroom.GAINS})
        with self.assertRaises(DataError):
            headroom.figures(data)

    def test_no_device_conducting_fails(self):
        data = records()
        data[("b", "95")][1][16] = {name: device(cut_at=0.001) for name in headroom.DEVICES}
        with self.assertRaises(DataError):
            headroom.figures(data)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(headroom.main(["--dir", folder]), 1)
            self.assertIn("error:", out.getvalue())

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for curve in "ab":
                with open(os.path.join(folder, f"headroom_{curve}_cm90.txt"), "w") as stream:
                    stream.write(" time v(sig) " + headroom.vector_name(16, "xmip1", "vds") + "\n 0 0 0.2\n 1 1 0.2\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(headroom.main(["--dir", folder]), 1)

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            for (curve, level), (sweep, slices) in records({("a", "95", 2): {"xmcn": device(margin=0.06)}}).items():
                names, columns = ["time", "v(sig)"], [sweep, sweep]
                for gain, devices in slices.items():
                    for name, vectors in devices.items():
                        for quantity, vector in zip(("vds", "vdsat", "id"), vectors):
                            names.append(headroom.vector_name(gain, name, quantity))
                            columns.append(vector)
                np.savetxt(os.path.join(folder, f"headroom_{curve}_cm{level}.txt"), np.column_stack(columns),
                           header=" ".join(names), comments="")
            with redirect_stdout(io.StringIO()) as out:
                self.assertEqual(headroom.main(["--dir", folder]), 0)
        self.assertIn("headroom_2_v = 0.06", out.getvalue())


if __name__ == "__main__":
    unittest.main()
