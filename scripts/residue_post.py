import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import residue_levels
import sicapo_measure as measure

PERIOD = residue_levels.PERIOD
FIRST_SAMPLE_TIME = (residue_levels.FIRST + 1) * PERIOD
LEVELS = len(residue_levels.residue_levels())
PROBES = len(residue_levels.probes())
THRESHOLDS = np.array(residue_levels.THRESHOLDS)
GAIN = 4

# Stage 2's top-plate switch kicks the stage-1 outputs as the early phase falls, so the
# residue is read this long before that edge.
READ_AHEAD = 1e-9

COMPARATORS = [f"q{i}" for i in range(1, 7)]


def ideal_digit(level):
    return int(np.sum(level > THRESHOLDS)) - 3


def amplify_ends(time, data, samples):
    # residue at the end of its amplify phase, where stage 2 takes it
    ends = measure.falling_edges(time, data["ph2e"])
    if len(ends) == 0 or ends[-1] <= samples[-1]:
        raise measure.MeasureError("the record ends before the last amplify phase")
    return np.array([ends[np.searchsorted(ends, instant)] for instant in samples]) - READ_AHEAD


def residue_errors(time, data, samples, ends, digits):
    # error referred to the input, residue against 4 x input - digit x reference, over 4
    inputs = np.interp(samples, time, data["inp"] - data["inn"])
    residues = np.interp(ends, time, data["o1p"] - data["o1n"])
    references = np.interp(ends, time, data["vrefp"] - data["vrefn"])
    errors = (residues - (GAIN * inputs - np.asarray(digits) * references)) / GAIN
    return inputs, residues, errors


def measure_residue():
    path = os.path.join(measure.run_folder(), "residue.dat")
    names = ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n", "vrefp", "vrefn"] + COMPARATORS
    time, data = measure.read_columns(path, names)

    samples = measure.falling_edges(time, data["ph1e"])
    samples = samples[samples > FIRST_SAMPLE_TIME - PERIOD / 2][:LEVELS + PROBES]
    if len(samples) < LEVELS + PROBES:
        raise measure.MeasureError(f"only {len(samples)} sampling edges in the record")

    ends = amplify_ends(time, data, samples)
    digits = np.zeros(len(samples), dtype=int)
    for name in COMPARATORS:
        digits += np.interp(ends, time, data[name]) > measure.LOGIC_THRESHOLD
    digits -= 3
    inputs, residues, errors = residue_errors(time, data, samples, ends, digits)
    probes = range(LEVELS, LEVELS + PROBES)
    wrong = sum(digits[i] != ideal_digit(inputs[i]) for i in probes)

    worst = int(np.argmax(np.abs(errors)))
    print(f"worst level {inputs[worst]:+.4f} V, digit {digits[worst]:+d}, residue {residues[worst]:+.5f} V")
    measure.print_figure("error_mv", float(np.max(np.abs(errors))) * 1e3)
    measure.print_figure("offset_mv", float(np.mean(errors)) * 1e3)
    measure.print_figure("wrong_digits", float(wrong))


if __name__ == "__main__":
    measure.main(measure_residue)
