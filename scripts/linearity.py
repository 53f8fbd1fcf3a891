import math

import numpy as np

import sicapo_measure as measure


def sine_histogram(codes, bits=10):
    # Transition levels of a sine that overdrives both ends, in units of its amplitude.
    # The two end codes hold the overdrive and are left out.
    codes = np.asarray(codes)
    count = 1 << bits
    if len(codes) < 16 * count:
        raise measure.MeasureError(f"a histogram of {count} codes needs at least {16 * count} samples")
    if codes.min() != 0 or codes.max() != count - 1:
        raise measure.MeasureError("the sine must reach both end codes")
    histogram = np.bincount(codes, minlength=count)
    if len(histogram) != count:
        raise measure.MeasureError(f"a code lies above {count - 1}")
    cumulative = np.cumsum(histogram)[:-1] / len(codes)
    transitions = -np.cos(math.pi * cumulative)

    # widths of codes 1 to count - 2, each in the average width of those codes
    widths = np.diff(transitions)
    average = (transitions[-1] - transitions[0]) / (count - 2)
    dnl = widths / average - 1
    inl = (transitions - transitions[0]) / average - np.arange(count - 1)
    return dnl, inl
