"""Start-up time from supply ramps"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import settle_time  # noqa: E402
from wrdata import DataError, need, read  # noqa: E402

PEDESTAL, COMMON_MODE = -0.75, 0.9
# The pedestal within 5 mV sets the figure; the others must reach their working values too
TOLERANCES = {"pedestal": 5e-3, "common": 5e-3, "v(xdut.xcore.ibg)": 2e-3, "v(xdut.xcore.itail16)": 2e-3, "v(xdut.xcore.vcmref)": 5e-3}
RAMPS = ("1us", "100us")


def signals(vectors, path):
    outp, outn = need(vectors, "v(outp)", path), need(vectors, "v(outn)", path)
    found = {"pedestal": outp - outn, "common": (outp + outn) / 2}
    for name in TOLERANCES:
        if name.startswith("v("):
            found[name] = need(vectors, name, path)
    return found


def working_point(folder):
    path = os.path.join(folder, "startup_op.txt")
    final = {name: float(values[0]) for name, values in signals(read(path), path).items()}
    if abs(final["pedestal"] - PEDESTAL) > 0.25 or abs(final["common"] - COMMON_MODE) > 0.1:
        raise DataError(f"the operating point is not the working state (pedestal {final['pedestal']:.3f} V, common mode {final['common']:.3f} V)")
    return final


def settling(folder, ramp, final):
    """{signal: time after the supply reaches its final value}, in seconds."""
    path = os.path.join(folder, f"startup_{ramp}.txt")
    vectors = read(path)
    time, supply = need(vectors, "time", path), need(vectors, "v(vdd)", path)
    ready = time[np.nonzero(supply >= np.max(supply) - 1e-6)[0][0]]
    return {name: settle_time(time, values, final[name], TOLERANCES[name], ready) for name, values in signals(vectors, path).items()}


def figures(folder):
    final, found = working_point(folder), {}
    for ramp in RAMPS:
        times = settling(folder, ramp, final)
        found[f"settle_{ramp}_us"] = max(times.values()) * 1e6
        found[f"pedestal_{ramp}_us"] = times["pedestal"] * 1e6
    found["settle_us"] = max(found[f"settle_{ramp}_us"] for ramp in RAMPS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder with the startup_*.txt files")
    args = parser.parse_args(argv)
    try:
        found = figures(args.dir)
    except DataError as error:
        print(f"error: {error}")
        return 1
    print(f"startup: records read from {args.dir}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
