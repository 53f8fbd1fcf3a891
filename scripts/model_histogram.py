import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity
import sicapo_measure as measure
import sicapo_model_run as model

# A sine 2.5% beyond full scale, 2^17 coherent points, puts about 40 samples in each
# middle code.
POINTS = 1 << 17
CYCLES = 12347
AMPLITUDE = 1.025 * measure.FULL_SCALE


def histogram(parameters, seed, folder, path):
    os.makedirs(folder, exist_ok=True)
    inputs, slopes = model.sine(POINTS, CYCLES, AMPLITUDE, 0.1)
    codes = model.run(folder, parameters, inputs, slopes, mismatch_seed=seed, noise_seed=seed)
    dnl, inl = linearity.sine_histogram(codes)

    measure.print_figure("dnl_max_lsb", float(dnl.max()))
    measure.print_figure("dnl_min_lsb", float(dnl.min()))
    measure.print_figure("inl_max_lsb", float(np.abs(inl).max()))
    measure.print_figure("missing_codes", float(np.sum(dnl <= -0.99)))

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.grid(alpha=0.3)
    bottom.plot(np.arange(len(inl)) + 0.5, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plot.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: model_histogram.py PARAMETERS SEED FOLDER PNG")
    measure.main(lambda: histogram(sys.argv[1], int(sys.argv[2]), sys.argv[3], sys.argv[4]))
