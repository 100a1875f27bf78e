"""Figures of each slice alone"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from transfer import ramp_part  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402

UNIT_SIEMENS = 39.0625e-6
UNIT_RESISTOR_NOMINAL = 5000.0
UNIT_TEST_CURRENT = 10e-6
UNIT_LOW_END = 0.8
GAINS = {16: 625e-6, 5: 195.3125e-6, 2: 78.125e-6, 1: 39.0625e-6}
CLAMP_UA = {"b": {16: 11.02, 5: 17.29, 2: 27.15, 1: 25.4}, "a": {16: 26.04, 5: 15.10, 2: 14.32, 1: 25.4}}
FULL_SCALE_V = 1.0
GEV_PER_VOLT = 300.0
# Catch judged at 0.1 GeV, from a sweep with a point between balance and 1 GeV
CATCH_GEV = 0.1
CATCH_TOP_GEV = 1.0


def nominal_knee(curve, slice_gain):
    """Input in volts where the slice clips, i_c (R_deg + 2/gm) = 2 i_c / G."""
    return 2 * CLAMP_UA[curve][slice_gain] * 1e-6 / GAINS[slice_gain]


def fit(sweep, current, low, high):
    inside = (sweep >= low) & (sweep <= high)
    if np.count_nonzero(inside) < 3:
        raise DataError(f"fewer than three points between {low:.4g} and {high:.4g} V")
    return np.polyfit(sweep[inside], current[inside], 1)


def unit_resistor(voltage):
    """Ohms of the bench's unit resistor from its top node, 10 uA above 0.8 V."""
    voltage = np.asarray(voltage, dtype=float)
    ohms = (float(np.median(voltage)) - UNIT_LOW_END) / UNIT_TEST_CURRENT
    if not 0.5 * UNIT_RESISTOR_NOMINAL < ohms < 2 * UNIT_RESISTOR_NOMINAL:
        raise DataError(f"unit resistor reads {ohms:.4g} Ohm, not near {UNIT_RESISTOR_NOMINAL:.0f} Ohm")
    return ohms


def slice_figures(sweep, into_sump, into_sumn, curve, slice_gain, r_unit=UNIT_RESISTOR_NOMINAL):
    """Gain error as G x R_unit, knee, clip current, clipped residual and common-mode current of one slice."""
    sweep = np.asarray(sweep)
    difference = np.asarray(into_sumn) - np.asarray(into_sump)
    knee = nominal_knee(curve, slice_gain)
    linear = fit(sweep, difference, 0.1 * knee, 0.6 * knee)
    found = {
        "gain_err_pct": 100 * (linear[0] * r_unit / (GAINS[slice_gain] * UNIT_RESISTOR_NOMINAL) - 1),
        "common_ua": 1e6 * (into_sump[0] + into_sumn[0]) / 2,
    }
    if knee < FULL_SCALE_V:
        clipped = fit(sweep, difference, knee + 0.3 * (FULL_SCALE_V - knee), FULL_SCALE_V)
        found["knee_gev"] = GEV_PER_VOLT * (clipped[1] - linear[1]) / (linear[0] - clipped[0])
        found["clip_ua"] = 1e6 * np.polyval(clipped, FULL_SCALE_V) / 2
        found["residual_pct"] = 100 * clipped[0] / UNIT_SIEMENS
    return found


def catch_share(sweep, into_sump, into_sumn, catch):
    """Catch current at 0.1 GeV as a percentage of the slice's signal current there, both taken from balance."""
    sweep = np.asarray(sweep, dtype=float)
    near = (sweep > 0) & (sweep <= CATCH_TOP_GEV / GEV_PER_VOLT)
    if not np.any(near) or not np.any(sweep <= 0):
        raise DataError("the sweep has no point at balance or none between balance and 1 GeV")
    at = CATCH_GEV / GEV_PER_VOLT
    difference = np.asarray(into_sumn) - np.asarray(into_sump)
    balance = int(np.nonzero(sweep <= 0)[0][-1])
    signal = np.interp(at, sweep[balance:], difference[balance:]) - difference[balance]
    if signal == 0:
        raise DataError("the slice's signal current does not move at 0.1 GeV")
    leak = np.interp(at, sweep[balance:], np.asarray(catch)[balance:]) - catch[balance]
    return 100 * abs(leak / signal)


def figures(records):
    """records maps curve to (sweep, {slice gain: (into SUMP, into SUMN)}, unit resistor in ohms,
    {slice gain: catch current from FN to FP})."""
    found, residuals, catches = {}, [], []
    for curve, (sweep, slices, r_unit, catch) in records.items():
        found[f"r_unit_{curve}_ohm"] = r_unit
        if sweep[0] > 1e-9 or sweep[-1] < FULL_SCALE_V:
            raise DataError(f"curve {curve}: the sweep must run from 0 to at least full scale")
        for slice_gain, (into_sump, into_sumn) in slices.items():
            for name, value in slice_figures(sweep, into_sump, into_sumn, curve, slice_gain, r_unit).items():
                found[f"{name.rsplit('_', 1)[0]}_{slice_gain}{curve}_{name.rsplit('_', 1)[1]}"] = value
                if name == "residual_pct":
                    residuals.append(value)
            if slice_gain not in catch:
                raise DataError(f"curve {curve}: no catch current of slice {slice_gain}")
            share = catch_share(sweep, into_sump, into_sumn, catch[slice_gain])
            found[f"catch_{slice_gain}{curve}_pct"] = share
            catches.append(share)
    if not residuals:
        raise DataError("no slice clipped inside full scale")
    found["residual_pct"] = max(residuals, key=abs)
    found["catch_pct"] = max(catches)
    return found


def load(folder):
    records = {}
    for curve in "ba":
        path = os.path.join(folder, f"slices_{curve}.txt")
        vectors = read(path)
        sweep, part = ramp_part(vectors, path)
        records[curve] = (sweep[part], {gain: (need(vectors, f"i(vsp{gain})", path)[part], need(vectors, f"i(vsn{gain})", path)[part])
                                        for gain in GAINS},
                           unit_resistor(need(vectors, "v(ru)", path)),
                           {gain: need(vectors, f"catch{gain}", path)[part] for gain in GAINS})
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with slices_a.txt and slices_b.txt")
    args = parser.parse_args(argv)
    try:
        found = figures(load(args.dir))
    except DataError as error:
        print(f"error: {error}")
        return 1
    print(f"slices: records read from {args.dir}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
