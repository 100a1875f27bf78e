"""Loop gain and phase margin by double injection"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, need, read  # noqa: E402

# Loops of each kind; the figure of a kind is its least margin
KINDS = {"dm": "pm_dm_deg", "cm": "pm_cm_deg", "ref": "pm_ref_deg"}
NAME = re.compile(r"loop_(?P<kind>dm|cm|ref)_(?P<loop>\w+)_v\.txt$")


def return_ratio(va, vb, ia, ib):
    """Return ratio from a voltage run (va, vb) and a current run (ia, ib).

    The probe sits between node a, driven by the loop's output, and node b, which feeds the loop's input.
    In the voltage run a series source lifts b above a. In the current run a source injects into the
    joined node, and ia and ib are the parts of it that flow into the a side and the b side.
    With Tv = -va/vb and Ti = ia/ib, T = (Tv Ti - 1)/(Tv + Ti + 2), written here without the divisions.
    """
    va, vb, ia, ib = (np.asarray(part, dtype=complex) for part in (va, vb, ia, ib))
    denominator = 2 * vb * ib + ia * vb - va * ib
    if np.any(denominator == 0):
        raise DataError("the two runs give no return ratio at some frequency")
    return -(va * ia + vb * ib) / denominator


def margin(frequency, ratio):
    """(least phase margin in degrees, its crossover in Hz, the gain at the lowest frequency)."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise DataError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it has no unity-gain crossing")
    # Start the phase in (-270, 90], so that positive feedback at low frequency shows as no margin
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise DataError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    margins = []
    for index in crossings:
        # Interpolate on log magnitude against log frequency
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        crossover = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossover))
    # A phase past +-180 degrees while the loop gain is above 1 means poles in the right half plane or a
    # conditionally stable loop, so it counts as the margin there, not only the phase at each crossover.
    above = magnitude > 1
    beyond = int(np.argmax(np.where(above, np.abs(phase), -np.inf)))
    if abs(phase[beyond]) > 180:
        margins.append((180 - abs(phase[beyond]), frequency[beyond]))
    least, crossover = min(margins)
    return least, crossover, magnitude[0]


def load(folder):
    """{(kind, loop): (frequency, ratio)} from each loop's voltage and current files."""
    loops = {}
    for path in sorted(glob.glob(os.path.join(folder, "loop_*_v.txt"))):
        match = NAME.search(os.path.basename(path))
        if not match:
            continue
        voltages = read(path)
        currents = read(path[: -len("_v.txt")] + "_i.txt")
        frequency = np.real(need(voltages, "frequency", path))
        if len(currents["frequency"]) != len(frequency) or np.any(np.real(currents["frequency"]) != frequency):
            raise DataError(f"{path}: the voltage and current runs have different frequencies")
        ratio = return_ratio(need(voltages, "va", path), need(voltages, "vb", path), need(currents, "ia", path), need(currents, "ib", path))
        loops[(match["kind"], match["loop"])] = (frequency, ratio)
    if not loops:
        raise DataError(f"{folder}: no loop_*_v.txt files")
    return loops


def figures(loops):
    found, least = {}, {}
    for (kind, loop), (frequency, ratio) in loops.items():
        phase_margin, crossover, gain = margin(frequency, ratio)
        found[f"pm_{loop}_deg"] = phase_margin
        found[f"fc_{loop}_mhz"] = crossover / 1e6
        found[f"t0_{loop}_db"] = 20 * np.log10(gain)
        least[kind] = min(least.get(kind, phase_margin), phase_margin)
    for kind, name in KINDS.items():
        if kind in least:
            found[name] = least[kind]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with the loop_*_v.txt and loop_*_i.txt files")
    parser.add_argument("--expect", default="dm,cm,ref", help="kinds of loop that must be present")
    args = parser.parse_args(argv)
    try:
        loops = load(args.dir)
        print(f"loop: {len(loops)} loops read from {args.dir}")
        absent = [kind for kind in args.expect.split(",") if kind and kind not in {key[0] for key in loops}]
        if absent:
            raise DataError(f"no loop of kind {', '.join(absent)}")
        found = figures(loops)
    except DataError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
