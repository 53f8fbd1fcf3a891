import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

FIRST_SAMPLE_TIME = 1.2e-6
PERIOD = 100e-9
SAMPLES = 4
GAIN = 4

# Stage 2 holds the residue once its top-plate switch opens, early in the fall of PH2E,
# and that opening kicks the stage-1 outputs, so the residue is read just before the edge.
BEFORE_EDGE = 1e-9


def residues_at_samples(time, data):
    samples = measure.falling_edges(time, data["ph1e"])
    samples = samples[samples > FIRST_SAMPLE_TIME - PERIOD / 2][:SAMPLES]
    if len(samples) < SAMPLES:
        raise measure.MeasureError(f"only {len(samples)} sampling edges in the record")

    # residue at the end of its amplify phase, where stage 2 takes it
    ends = measure.falling_edges(time, data["ph2e"])
    if len(ends) == 0 or ends[-1] < samples[-1]:
        raise measure.MeasureError("the record ends before the last amplify phase does")
    ends = np.array([ends[np.searchsorted(ends, instant)] for instant in samples]) - BEFORE_EDGE

    inputs = np.interp(samples, time, data["inp"] - data["inn"])
    residues = np.interp(ends, time, data["o1p"] - data["o1n"])
    return inputs, residues


def gain_and_offset(inputs, residues):
    """Gain error against the stage gain, in %, and offset referred to the input, in V."""
    inputs = np.asarray(inputs, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if len(inputs) != len(residues) or len(np.unique(np.round(inputs, 6))) < 2:
        raise measure.MeasureError("a gain needs residues at two or more input levels")
    slope, intercept = np.polyfit(inputs, residues, 1)
    if slope <= 0:
        raise measure.MeasureError("the residue falls as the input rises")
    misfit = residues - (slope * inputs + intercept)
    return 100 * (slope / GAIN - 1), intercept / GAIN, float(np.max(np.abs(misfit))) / GAIN


def measure_mdac():
    path = os.path.join(measure.run_folder(), "mdac.dat")
    names = ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n"]
    time, data = measure.read_columns(path, names)
    inputs, residues = residues_at_samples(time, data)
    for input_v, residue in zip(inputs, residues):
        print(f"input {input_v:+.4f} V, residue {residue:+.6f} V")
    gain_error, offset, misfit = gain_and_offset(inputs, residues)

    # the first and last samples take the same level, so they show what is left of the start
    drift = (residues[-1] - residues[0]) / GAIN
    measure.print_figure("gain_error_pct", gain_error)
    measure.print_figure("offset_mv", offset * 1e3)
    measure.print_figure("misfit_mv", misfit * 1e3)
    measure.print_figure("drift_mv", drift * 1e3)


if __name__ == "__main__":
    measure.main(measure_mdac)
