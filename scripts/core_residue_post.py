import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_residue_levels as levels
import residue_post as residue
import sicapo_measure as measure

NAMES = ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n", "vrefp", "vrefn"]


def core_errors(time, data):
    count = len(levels.levels())
    samples = measure.falling_edges(time, data["ph1e"])
    samples = samples[samples > residue.FIRST_SAMPLE_TIME - residue.PERIOD / 2][:count]
    if len(samples) < count:
        raise measure.MeasureError(f"only {len(samples)} sampling edges in the record")
    ends = residue.amplify_ends(time, data, samples)
    digits = [residue.ideal_digit(level) for level in levels.levels()]
    inputs, residues, errors = residue.residue_errors(time, data, samples, ends, digits)
    if np.any(np.abs(inputs - np.array(levels.levels())) > 0.005):
        raise measure.MeasureError("a sampled input lies more than 5 mV from its level")
    return inputs, residues, errors


def measure_core_residue():
    path = os.path.join(measure.run_folder(), "core_residue.dat")
    time, data = measure.read_columns(path, NAMES)
    inputs, residues, errors = core_errors(time, data)
    worst = int(np.argmax(np.abs(errors)))
    print(f"worst level {inputs[worst]:+.4f} V, residue {residues[worst]:+.5f} V")
    measure.print_figure("error_mv", float(np.max(np.abs(errors))) * 1e3)
    measure.print_figure("offset_mv", float(np.mean(errors)) * 1e3)


if __name__ == "__main__":
    measure.main(measure_core_residue)
