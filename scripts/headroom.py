"""Headroom of the slices' signal paths"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from transfer import NOMINAL_KNEES, ramp_part  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402

GAINS = (16, 5, 2, 1)
FULL_SCALE_GEV = 300.0
FULL_SCALE_V = 1.0
SMALLEST_GEV = 0.1
MODELS = {"nvt": "nfet_03v3_nvt", "n": "nfet_01v8", "p": "pfet_01v8"}
DEVICES = {
    "xmip1": "nvt", "xmin1": "nvt", "xmap": "nvt", "xman": "nvt",
    "xmtp": "n", "xmtn": "n", "xmcp": "n", "xmcn": "n",
    "xmfp": "p", "xmfn": "p", "xmgp": "p", "xmgn": "p", "xmop": "p", "xmon": "p",
}
# Closed switches by design: in gains 2 and 1 the input and fold cascodes are held fully on,
# and in gain 1 the tail cascodes too
SWITCHES = {2: ("xmap", "xman", "xmgp", "xmgn"), 1: ("xmap", "xman", "xmgp", "xmgn", "xmcp", "xmcn")}
# A device that carries less than this share of its 0 GeV current counts as cut off
CONDUCTING_SHARE = 0.05

LEVELS = ("85", "95")
NAME = re.compile(r"headroom_(?P<curve>[ab])_cm(?P<level>\d{2})\.txt$")


def vector_name(gain, device, quantity):
    return f"@m.xdut.xcore.xslices.xslice{gain}.{device}.msky130_fd_pr__{MODELS[DEVICES[device]]}[{quantity}]"


def points(gain, curve):
    """Energies in GeV at which a slice is judged, labelled; the knee is the slice's own on that curve."""
    found = [("e0", 0.0), ("e0p1", SMALLEST_GEV)]
    if gain != 1:
        found.append(("knee", NOMINAL_KNEES[curve][GAINS.index(gain)]))
    found.append(("e300", FULL_SCALE_GEV))
    return found


def margin_at(sweep, device_data, volts):
    """Least |V_ds| - |V_dsat| over the devices that conduct at this input, with the device's name."""
    worst, which = np.inf, None
    for device, (vds, vdsat, current) in device_data.items():
        resting = abs(np.interp(0.0, sweep, current))
        if resting <= 0:
            raise DataError(f"{device} carries no current at 0 GeV")
        if abs(np.interp(volts, sweep, current)) < CONDUCTING_SHARE * resting:
            continue
        drain = np.interp(volts, sweep, vds)
        # PMOS figures are taken as magnitudes; an NMOS with reversed V_ds has no margin
        if DEVICES[device] == "p":
            drain = abs(drain)
        margin = drain - abs(np.interp(volts, sweep, vdsat))
        if margin < worst:
            worst, which = margin, device
    if which is None:
        raise DataError("no device conducts")
    return worst, which


def figures(records):
    """records maps (curve, common-mode level) to (sweep in volts, {gain: {device: (vds, vdsat, id)}})."""
    missing = [f"curve {curve} at 0.{level} V" for curve in "ab" for level in LEVELS if (curve, level) not in records]
    if missing:
        raise DataError("no record of " + ", ".join(missing))
    found, limits = {}, {}
    for gain in GAINS:
        overall = np.inf
        for curve in "ba":
            for label, energy in points(gain, curve):
                worst = np.inf
                for (record_curve, level), (sweep, slices) in sorted(records.items()):
                    if record_curve != curve:
                        continue
                    if sweep[0] > 1e-9 or sweep[-1] < FULL_SCALE_V * (1 - 1e-6):
                        raise DataError(f"curve {curve}, common mode 0.{level} V: the sweep must run from 0 to full scale")
                    if gain not in slices:
                        raise DataError(f"curve {curve}: no records of slice {gain}")
                    signal_path = {name: data for name, data in slices[gain].items() if name not in SWITCHES.get(gain, ())}
                    margin, device = margin_at(sweep, signal_path, energy / FULL_SCALE_GEV * FULL_SCALE_V)
                    if margin < worst:
                        worst = margin
                        limits[(gain, curve, label)] = f"{device} at 0.{level} V"
                found[f"headroom_{gain}{curve}_{label}_v"] = worst
                if label != "e300" or gain == 1:
                    overall = min(overall, worst)
        found[f"headroom_{gain}_v"] = overall
    return found, limits


def load(folder):
    records = {}
    for path in sorted(glob.glob(os.path.join(folder, "headroom_*.txt"))):
        match = NAME.search(os.path.basename(path))
        if not match:
            continue
        vectors = read(path)
        sweep, part = ramp_part(vectors, path)
        slices = {}
        for gain in GAINS:
            slices[gain] = {device: tuple(need(vectors, vector_name(gain, device, quantity), path)[part]
                                          for quantity in ("vds", "vdsat", "id"))
                            for device in DEVICES}
        records[(match["curve"], match["level"])] = (sweep[part], slices)
    if not records:
        raise DataError(f"{folder}: no headroom_*.txt files")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with headroom_<curve>_cm<level>.txt")
    args = parser.parse_args(argv)
    try:
        records = load(args.dir)
        print(f"headroom: {len(records)} records read from {args.dir}")
        found, limits = figures(records)
    except DataError as error:
        print(f"error: {error}")
        return 1
    for (gain, curve, label), where in limits.items():
        print(f"headroom: slice {gain}, curve {curve}, {label} limited by {where}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
