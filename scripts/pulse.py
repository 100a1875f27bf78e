"""Pulse settling and overrange recovery"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import LSB, pulse_end, sample, settle_time  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402


def record(folder, curve, case):
    path = os.path.join(folder, f"pulse_{curve}_{case}.txt")
    vectors = read(path)
    time = need(vectors, "time", path)
    return time, need(vectors, "v(sig)", path), need(vectors, "v(outp)", path) - need(vectors, "v(outn)", path)


def settling_error(pair, single):
    """Output of the pair less that of the lone pulse, in LSB, at the lone pulse's peak."""
    time, stimulus, output = single
    instant = time[np.argmax(stimulus)]
    return (sample(pair[0], pair[2], instant) - sample(time, output, instant)) / LSB


def recovery(over):
    """Time from the end of an overrange pulse until the output is back within 1 LSB of its level before it."""
    time, stimulus, output = over
    rise = time[np.nonzero(stimulus > 0.005 * np.max(stimulus))[0][0]]
    before = (time > 0.5 * rise) & (time < rise)
    if np.count_nonzero(before) < 2:
        raise DataError("the record holds no quiet stretch before the pulse")
    return settle_time(time, output, float(np.mean(output[before])), LSB, pulse_end(time, stimulus))


def figures(folder):
    found, errors, recoveries = {}, [], []
    for curve in "ba":
        error = settling_error(record(folder, curve, "pair"), record(folder, curve, "single"))
        found[f"settle_{curve}_lsb"] = error
        errors.append(error)
        found[f"recover_{curve}_ns"] = recovery(record(folder, curve, "over")) * 1e9
        recoveries.append(found[f"recover_{curve}_ns"])
    found["settle_lsb"] = max(errors, key=abs)
    found["recover_ns"] = max(recoveries)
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
