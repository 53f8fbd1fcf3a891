import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import converter_post
import sampling_post
import sicapo_measure as measure

DECK = "converter_pulse"
COLUMNS = ["inp", "inn", "ph1e", "pd", "dv"] + converter_post.BITS


def pick_samples(time, data, count):
    pulse_starts = measure.rising_edges(time, data["pd"])
    if len(pulse_starts) != 1:
        raise measure.MeasureError(f"expected one PD pulse, PD rose {len(pulse_starts)} times")
    pulse_ends = measure.falling_edges(time, data["pd"])
    pulse_ends = pulse_ends[pulse_ends > pulse_starts[0]]
    if len(pulse_ends) == 0:
        raise measure.MeasureError("PD does not fall after its pulse")
    pulse_end = pulse_ends[0]

    valid_rises = measure.rising_edges(time, data["dv"])
    valid_rises = valid_rises[valid_rises > pulse_end]
    if len(valid_rises) != 1:
        raise measure.MeasureError(f"expected DV to rise once after the pulse, it rose {len(valid_rises)} times")
    valid = valid_rises[0]
    valid_falls = measure.falling_edges(time, data["dv"])
    valid_falls = valid_falls[valid_falls > valid]
    if len(valid_falls):
        raise measure.MeasureError(f"DV falls again at {valid_falls[0] * 1e9:.1f} ns")

    # consecutive sampling edges whose codes are read while DV is high
    edges = measure.falling_edges(time, data["ph1e"])
    reads = edges + converter_post.READ_DELAY
    edges = edges[(reads > valid) & (reads < time[-1])][:count]
    if len(edges) < count:
        raise measure.MeasureError(f"only {len(edges)} codes are read while DV is high, expected {count}")
    if np.any(np.abs(np.diff(edges) - converter_post.PERIOD) > converter_post.PERIOD / 4):
        raise measure.MeasureError("the sampling edges read while DV is high are not one period apart")
    return pulse_end, valid, edges


def run_converter_pulse():
    run = command_bench.Run()

    # the input is read where the MDAC isolates its sample at this corner
    run.simulate("sampling")
    delays, _ = sampling_post.network_delays(run.folder)
    measure.print_figure("mdac_delay_ns", delays["mdac"] * 1e9)

    # the deck sizes its record for this many samples and prints the count
    count = int(command_bench.printed(run.simulate(DECK), "samples"))
    time, data = measure.read_columns(run.path(f"{DECK}.dat"), COLUMNS)
    pulse_end, valid, edges = pick_samples(time, data, count)
    inputs = np.interp(edges + delays["mdac"], time, data["inp"] - data["inn"])
    codes = measure.codes_at(time, [data[bit] for bit in converter_post.BITS], edges + converter_post.READ_DELAY)

    print(f"PD pulse ends at {pulse_end * 1e9:.2f} ns, DV rises at {valid * 1e9:.2f} ns")
    for edge, value, code in zip(edges, inputs, codes):
        print(f"sample at {edge * 1e9:8.2f} ns  input {value:+.5f} V  code {code:4d}")
    nominal_gain = measure.CODES / (2 * measure.FULL_SCALE)
    measure.print_figure("gain_error_pct", 100 * (measure.fitted_gain(inputs, codes) / nominal_gain - 1))
    measure.print_figure("code_error_lsb", measure.code_error_lsb(inputs, codes))
    measure.print_figure("valid_us", (valid - pulse_end) * 1e6)


if __name__ == "__main__":
    measure.main(run_converter_pulse)
