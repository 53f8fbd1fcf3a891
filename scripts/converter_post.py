import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

PERIOD = 100e-9
FIRST_SAMPLE_TIME = 1.3e-6
SAMPLES = 16
CYCLES = 3

# A sample taken on a falling clock edge is in the output register after the
# fifth rising edge, 4.5 periods later; it is read a quarter period after that.
READ_DELAY = 4.75 * PERIOD

BITS = [f"d{i}" for i in range(9, -1, -1)]


def report(path, sampling_delay):
    time, data = measure.read_columns(path, ["inp", "inn", "ph1e"] + BITS)

    edges = measure.falling_edges(time, data["ph1e"])
    instants = edges[edges > FIRST_SAMPLE_TIME - PERIOD / 2][:SAMPLES]
    if len(instants) < SAMPLES:
        raise measure.MeasureError(f"only {len(instants)} sampling edges in the record")
    if instants[-1] + READ_DELAY > time[-1]:
        raise measure.MeasureError("the run ends before the last code is out")

    # the input where the MDAC isolates its sample, after the early phase's edge
    inputs = np.interp(instants + sampling_delay, time, data["inp"] - data["inn"])
    codes = measure.codes_at(time, [data[bit] for bit in BITS], instants + READ_DELAY)

    for instant, value, code in zip(instants, inputs, codes):
        print(f"sample at {instant * 1e9:8.2f} ns  input {value:+.5f} V  code {code:4d}")

    nominal_gain = measure.CODES / (2 * measure.FULL_SCALE)
    gain = measure.fitted_gain(inputs, codes)
    measure.print_figure("gain_error_pct", 100 * (gain / nominal_gain - 1))
    measure.print_figure("code_error_lsb", measure.code_error_lsb(inputs, codes))
    sndr = measure.sndr_db(codes, CYCLES)
    measure.print_figure("sndr_db", sndr)

    # input slope where the MDAC isolates each sample, for the model's sampling networks
    slopes = np.interp(instants + sampling_delay, time, np.gradient(data["inp"] - data["inn"], time))
    return inputs, slopes, sndr
