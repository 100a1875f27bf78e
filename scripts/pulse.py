"""Pulse settling and overrange recovery"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import LSB, pulse_end, sample, settle_time  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402


SLICES = (16, 5, 2, 1)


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
