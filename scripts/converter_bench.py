import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import converter_post
import model_parameters
import sampling_post
import sicapo_measure as measure
import sicapo_model_run as model


def run_converter():
    run = command_bench.Run()

    # The code error reads the input where the MDAC isolates its sample at this corner,
    # which the sampling deck finds first.
    run.simulate("sampling")
    delays, _ = sampling_post.network_delays(run.folder)
    measure.print_figure("mdac_delay_ns", delays["mdac"] * 1e9)

    log = run.simulate("converter")
    measure.print_figure("power_mw", command_bench.printed(log, "power_mw"))
    inputs, slopes, sndr = converter_post.report(run.path("converter.dat"), delays["mdac"])

    # The model converts the same sampled inputs with this corner's block parameters and
    # its noise off. Its MDAC network lags the input by mdac_tau, so the input it is given
    # leads by as much, and the MDAC holds what the transistors held.
    parameters = model_parameters.characterise(run)
    leading = inputs + parameters["mdac_tau"] * slopes
    codes = model.run(run.folder, run.path("model_parameters.txt"), leading, slopes)
    model_sndr = measure.sndr_db(codes, converter_post.CYCLES)
    for value, code in zip(inputs, codes):
        print(f"model input {value:+.5f} V  code {code:4d}")
    measure.print_figure("model_sndr_db", model_sndr)
    measure.print_figure("sndr_gap_db", abs(sndr - model_sndr))


if __name__ == "__main__":
    measure.main(run_converter)
