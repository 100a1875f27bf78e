"""Settling of transient records"""

import numpy as np

from wrdata import DataError

LSB = 1.5 / 960


def settle_time(time, value, final, tolerance, start):
    """Time after start until value stays within tolerance of final.

    Raises DataError if the record ends outside the tolerance or holds no sample after start.
    """
    time, value = np.asarray(time), np.asarray(value)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise DataError(f"the record holds no samples after {start:.4g} s")
    outside = np.abs(value[after] - final) > tolerance
    if outside[-1]:
        raise DataError(f"the record ends {value[after][-1] - final:+.4g} from its final value {final:.4g}, outside +-{tolerance:.3g}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # Interpolate the crossing into the band
    times, values = time[after], value[after]
    error0, error1 = abs(values[last] - final), abs(values[last + 1] - final)
    share = (error0 - tolerance) / (error0 - error1) if error0 != error1 else 1.0
    return times[last] + share * (times[last + 1] - times[last]) - start


def pulse_end(time, stimulus, share=0.005):
    """Last time the stimulus is above share of its peak."""
    time, stimulus = np.asarray(time), np.asarray(stimulus)
    peak = np.max(stimulus)
    if peak <= 0:
        raise DataError("the stimulus has no pulse")
    above = np.nonzero(stimulus > share * peak)[0]
    if above[-1] == len(stimulus) - 1:
        raise DataError("the stimulus has not ended when the record ends")
    return time[above[-1] + 1]


def sample(time, value, instant):
    time, value = np.asarray(time), np.asarray(value)
    if not time[0] <= instant <= time[-1]:
        raise DataError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, value))
