"""Transfer curve figures"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, need, read  # noqa: E402

FULL_SCALE_GEV = 300.0
FULL_SCALE_V = 1.0
UNIT = 0.390625
NOMINAL_SLOPES = (24 * UNIT, 8 * UNIT, 3 * UNIT, 1 * UNIT)
NOMINAL_KNEES = {"a": (25.0, 46.4, 110.0), "b": (10.6, 53.1, 208.5)}
SPAN = 1.5
ADC_RANGE = 0.8
COMMON_MODE = 0.9
# Fit each segment away from its knees, which are soft
INSET = 0.2

NAME = re.compile(r"transfer_(?P<curve>[ab])_(?P<case>cm\d{2}|trim\d{2})\.txt$")


def energy_of(volts):
    return np.asarray(volts) * FULL_SCALE_GEV / FULL_SCALE_V


def fit_segments(energy, output, knees):
    """Slopes in V/V and (slope, intercept) lines in V per GeV, one for each of the four segments."""
    edges = (0.0, *knees, FULL_SCALE_GEV)
    slopes, lines = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inset = INSET * (high - low)
        inside = (energy >= low + inset) & (energy <= high - inset)
        if np.count_nonzero(inside) < 3:
            raise DataError(f"fewer than three points between {low + inset:.3g} and {high - inset:.3g} GeV")
        slope, intercept = np.polyfit(energy[inside], output[inside], 1)
        lines.append((slope, intercept))
        slopes.append(slope * FULL_SCALE_GEV / FULL_SCALE_V)
    return slopes, lines


def knees_of(lines):
    """Energies where neighbouring segment lines cross."""
    found = []
    for (slope1, intercept1), (slope2, intercept2) in zip(lines[:-1], lines[1:]):
        if slope1 == slope2:
            raise DataError("two neighbouring segments have the same slope, so they have no knee")
        found.append((intercept2 - intercept1) / (slope1 - slope2))
    return found


def curve_figures(sweep, outp, outn, curve):
    """Figures of one sweep: segment errors, knees, span, window and output common mode."""
    energy = energy_of(sweep)
    if energy[0] > 1e-9 or energy[-1] < FULL_SCALE_GEV * (1 - 1e-9) or np.any(np.diff(energy) <= 0):
        raise DataError("the sweep must rise from 0 to full scale")
    output = np.asarray(outp) - np.asarray(outn)
    common = (np.asarray(outp) + np.asarray(outn)) / 2
    slopes, lines = fit_segments(energy, output, NOMINAL_KNEES[curve])
    last = np.searchsorted(energy, FULL_SCALE_GEV * (1 - 1e-9))
    return {
        "errors": [100 * (slope / nominal - 1) for slope, nominal in zip(slopes, NOMINAL_SLOPES)],
        "knees": knees_of(lines),
        "span": output[last] - output[0],
        "window": ADC_RANGE - np.max(np.abs(output[: last + 1])),
        "common": common[np.argmax(np.abs(common[: last + 1] - COMMON_MODE))],
    }


def worst(values, reference=0.0):
    """The value farthest from the reference; the first of equals."""
    return max(values, key=lambda value: abs(value - reference))


def window_figures(runs):
    """Span and window alone, from records that need not resolve the segments."""
    found = {"span_v": [], "window_mv": []}
    for (curve, case), (sweep, outp, outn, *_) in runs.items():
        energy = energy_of(sweep)
        if energy[0] > 1e-9 or energy[-1] < FULL_SCALE_GEV * (1 - 1e-9):
            raise DataError(f"curve {curve}, {case}: the sweep must run from 0 to full scale")
        output = np.asarray(outp) - np.asarray(outn)
        found["span_v"].append(output[-1] - output[0])
        found["window_mv"].append(1000 * (ADC_RANGE - np.max(np.abs(output))))
    return {"span_v": worst(found["span_v"], SPAN), "window_mv": min(found["window_mv"])}


def figures(runs):
    """Figures over all runs. runs maps (curve, case) to (sweep, outp, outn, sump, sumn)."""
    held = {key: value for key, value in runs.items() if key[1].startswith("cm")}
    trimmed = {key: value for key, value in runs.items() if key[1].startswith("trim")}
    for curve in "ab":
        if (curve, "cm90") not in held:
            raise DataError(f"curve {curve} has no run at input common mode 0.90 V")
    per_run = {key: curve_figures(*value[:3], key[0]) for key, value in held.items()}
    found = {}
    for segment in range(4):
        found[f"seg{segment + 1}_err_pct"] = worst([one["errors"][segment] for one in per_run.values()])
    found["span_v"] = worst([one["span"] for one in per_run.values()], SPAN)
    found["window_mv"] = 1000 * min(one["window"] for one in per_run.values())
    found["vocm_v"] = worst([one["common"] for one in per_run.values()], COMMON_MODE)
    for curve in "ab":
        for number, knee in enumerate(per_run[(curve, "cm90")]["knees"], 1):
            found[f"knee_{curve}{number}_gev"] = knee
    if trimmed:
        levels = [(value[3] + value[4]) / 2 for value in trimmed.values()]
        found["sum_cm_v"] = worst([worst(level, COMMON_MODE) for level in levels], COMMON_MODE)
        for code in sorted({key[1] for key in trimmed}):
            for curve in "ab":
                if (curve, code) in trimmed:
                    sweep, outp, outn = trimmed[(curve, code)][:3]
                    slopes, _ = fit_segments(energy_of(sweep), np.asarray(outp) - np.asarray(outn), NOMINAL_KNEES[curve])
                    found[f"seg1_{curve}_{code}_err_pct"] = 100 * (slopes[0] / NOMINAL_SLOPES[0] - 1)
    return found


def ramp_part(vectors, path):
    """The points of a record that form the sweep: a transient's ramp of v(sig) from its last zero, or a whole DC sweep."""
    if "time" not in vectors:
        return vectors[next(iter(vectors))], slice(None)
    signal = need(vectors, "v(sig)", path)
    resting = np.nonzero(signal <= 0)[0]
    if len(resting) == 0:
        raise DataError(f"{path}: the ramp never starts from zero")
    return signal, slice(resting[-1], None)


def load(folder):
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "transfer_*.txt"))):
        match = NAME.search(os.path.basename(path))
        if not match:
            continue
        vectors = read(path)
        sweep, part = ramp_part(vectors, path)
        runs[(match["curve"], match["case"])] = tuple(vector[part] for vector in (sweep, *(need(vectors, name, path) for name in
                                                      ("v(outp)", "v(outn)", "v(xdut.sump)", "v(xdut.sumn)"))))
    if not runs:
        raise DataError(f"{folder}: no transfer_*.txt files")
    return runs


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for curve, label in (("b", "curve B (RANGE = 0)"), ("a", "curve A (RANGE = 1)")):
        if (curve, "cm90") in runs:
            sweep, outp, outn = runs[(curve, "cm90")][:3]
            axes.plot(energy_of(sweep), np.asarray(outp) - np.asarray(outn), label=label)
    axes.axhline(ADC_RANGE, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(-ADC_RANGE, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("energy (GeV)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_xscale("symlog", linthresh=1)
    axes.set_xlim(0, FULL_SCALE_GEV)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with the transfer_*.txt files")
    parser.add_argument("--plot", help="write a PNG of the transfer curves here")
    parser.add_argument("--window", action="store_true", help="span and window only, from coarse sweeps")
    args = parser.parse_args(argv)
    try:
        runs = load(args.dir)
        print(f"transfer: {len(runs)} sweeps read from {args.dir}")
        found = window_figures(runs) if args.window else figures(runs)
    except DataError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(runs, args.plot)
        print(f"transfer: plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
