import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import converter_post
import sampling_post
import sicapo_measure as measure


def run_converter():
    run = command_bench.Run()

    # The code error reads the input where the MDAC isolates its sample at this corner,
    # which the sampling deck finds first.
    run.simulate("sampling")
    delays, _ = sampling_post.network_delays(run.folder)
    measure.print_figure("mdac_delay_ns", delays["mdac"] * 1e9)

    log = run.simulate("converter")
    measure.print_figure("power_mw", command_bench.printed(log, "power_mw"))
    converter_post.report(run.path("converter.dat"), delays["mdac"])


if __name__ == "__main__":
    measure.main(run_converter)
