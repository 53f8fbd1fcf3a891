import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import front_loop_post
import sicapo_measure as measure


def run_front_loop():
    # The loop rows are judged on the schematic core, so this bench lists no drawn cell
    # and its deck includes the core's schematic itself.
    run = command_bench.Run()
    run.simulate("front_loop")
    front_loop_post.measure_loops()


if __name__ == "__main__":
    measure.main(run_front_loop)
