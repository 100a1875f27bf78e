"""Pulse settling, peak and overrange recovery"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import LSB, pulse_end, sample, settle_time  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402


SLICES = (16, 5, 2, 1)
ADC_TOP = 0.8


def fold_node(slice_gain, side):
    return f"v(xdut.xcore.xslices.xslice{slice_gain}.f{side})"


def record(folder, curve, case):
    path = os.path.join(folder, f"pulse_{curve}_{case}.txt")
    vectors = read(path)
    time = need(vectors, "time", path)
    return time, need(vectors, "v(sig)", path), need(vectors, "v(outp)", path) - need(vectors, "v(outn)", path)


def fold_records(folder, curve):
    path = os.path.join(folder, f"pulse_{curve}_pair.txt")
    vectors = read(path)
    return need(vectors, "time", path), need(vectors, "v(sig)", path), \
        {(gain, side): need(vectors, fold_node(gain, side), path) for gain in SLICES for side in "pn"}


def settling_error(pair, single):
    """Output of the pair less that of the lone pulse, in LSB, where the lone pulse's output peaks.

    An ADC samples at the output's peak; at the input's peak the output is still rising, so a
    fraction of a nanosecond of delay would read as tens of LSB.
    """
    time, stimulus, output = single
    instant = time[np.argmax(output)]
    return (sample(pair[0], pair[2], instant) - sample(time, output, instant)) / LSB


def quiet_level(time, stimulus, value):
    """Mean of value over the second half of the time before the stimulus leaves zero, and that start.

    The start is taken at a millionth of the peak: at 0.5 % of a full-scale input the output has
    already moved by tens of millivolts.
    """
    start = time[np.nonzero(stimulus > 1e-6 * np.max(stimulus))[0][0]]
    before = (time > 0.5 * start) & (time < start)
    if np.count_nonzero(before) < 2:
        raise DataError("the record holds no quiet stretch before the pulse")
    return float(np.mean(value[before])), start


def fold_drop(time, stimulus, node):
    """Largest fall of a fold node below its level before the pulse, in volts."""
    level, start = quiet_level(time, stimulus, node)
    return level - float(np.min(node[time >= start]))


def first_pulse(time, stimulus):
    """Samples from the record's start to where a second pulse starts, or to its end."""
    time, stimulus = np.asarray(time), np.asarray(stimulus)
    peak = np.max(stimulus)
    if peak <= 0:
        raise DataError("the stimulus has no pulse")
    above = stimulus > 1e-6 * peak
    starts = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    if above[0]:
        raise DataError("the stimulus does not start at zero")
    return slice(0, starts[1]) if len(starts) > 1 else slice(0, len(time))


def static_output(static, level):
    """Output at the end of the slow ramp's hold at the given input level."""
    time, stimulus, output = static
    held = np.nonzero(np.abs(stimulus - level) <= 1e-4 * max(abs(level), 1e-3))[0]
    if len(held) < 2 or time[held[-1]] - time[held[0]] < 0.5e-6:
        raise DataError(f"the static record does not hold the input at {level:.4g} V for 0.5 us")
    return float(output[held[-1]])


def peak_over(pulsed, static):
    """Output's peak on the first pulse, and that peak less the static transfer at the input's peak, in V."""
    time, stimulus, output = pulsed
    window = first_pulse(time, stimulus)
    top = float(np.max(output[window]))
    return top, top - static_output(static, float(np.max(stimulus[window])))


def recovery(over):
    """Time from the end of an overrange pulse until the output is back within 1 LSB of its level before it."""
    time, stimulus, output = over
    level, _ = quiet_level(time, stimulus, output)
    return settle_time(time, output, level, LSB, pulse_end(time, stimulus))


def figures(folder):
    found, errors, recoveries, drops = {}, [], [], {}
    for curve in "ba":
        time, stimulus, nodes = fold_records(folder, curve)
        for (gain, side), node in nodes.items():
            drops[gain] = max(drops.get(gain, -np.inf), fold_drop(time, stimulus, node))
        error = settling_error(record(folder, curve, "pair"), record(folder, curve, "single"))
        found[f"settle_{curve}_lsb"] = error
        errors.append(error)
        found[f"recover_{curve}_ns"] = recovery(record(folder, curve, "over")) * 1e9
        recoveries.append(found[f"recover_{curve}_ns"])
    found["settle_lsb"] = max(errors, key=abs)
    peaks, overs = [], []
    for curve in "ba":
        static = record(folder, curve, "static")
        for energy, case in (("300", "pair"), ("30", "mid")):
            top, over = peak_over(record(folder, curve, case), static)
            overs.append(over / LSB)
            found[f"over_{energy}_{curve}_lsb"] = over / LSB
            if energy == "300":
                peaks.append(top)
                found[f"peak_300_{curve}_v"] = top
    found["peak_room_mv"] = (ADC_TOP - max(peaks)) * 1e3
    found["peak_over_lsb"] = max(overs, key=abs)
    found["recover_ns"] = max(recoveries)
    for gain in SLICES:
        found[f"fold_drop_{gain}_v"] = drops[gain]
    found["fold_drop_v"] = max(drops.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with the pulse_*.txt files")
    args = parser.parse_args(argv)
    try:
        found = figures(args.dir)
    except DataError as error:
        print(f"error: {error}")
        return 1
    print(f"pulse: records read from {args.dir}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
