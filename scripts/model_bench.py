import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import model_parameters
import sicapo_measure as measure
import sicapo_model_run as model

POINTS = 4096
CYCLES = 983
AMPLITUDE = measure.FULL_SCALE * 10 ** (-1 / 20)
PHASE = 0.22

# A nominal run has no seed, and its noise then takes this one.
NOMINAL_NOISE_SEED = 1


def run_model_bench():
    run = command_bench.Run()
    model_parameters.characterise(run)

    seed = os.environ.get("SIGNOFF_SEED", "")
    mismatch_seed = int(seed) if seed else None
    noise_seed = int(seed) if seed else NOMINAL_NOISE_SEED

    inputs, slopes = model.sine(POINTS, CYCLES, AMPLITUDE, PHASE)
    codes = model.run(run.folder, run.path("model_parameters.txt"), inputs, slopes, mismatch_seed, noise_seed)
    np.savetxt(run.path("model_record.txt"), codes, fmt="%d")

    measure.print_figure("sndr_db", measure.sndr_db(codes, CYCLES))
    measure.print_figure("sfdr_db", measure.sfdr_db(codes, CYCLES))


if __name__ == "__main__":
    measure.main(run_model_bench)
