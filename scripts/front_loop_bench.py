import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import front_loop_post
import sicapo_measure as measure

# Stage 2's inputs are fed from ideal sources in the first pass, and the held outputs are
# started by the deck itself, so neither takes a level from the first pass.
OWN_START = {"s2p", "s2n", "o1p", "o1n"}
NODE_NAME = re.compile(r"^[a-z0-9_.]+$")


def case_text(residue, digit, start, internal, levels=None):
    lines = [f".param residue={residue:g} digit={digit:d} start={int(start)} internal={int(internal)}"]
    for node, level in sorted((levels or {}).items()):
        lines.append(f".nodeset v({node})={level:.6e}")
    return "\n".join(lines) + "\n"


def start_levels(path, residue):
    # every node that the first pass printed, without branch currents and device nodes
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    levels = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals:
            raise measure.MeasureError(f"{path} holds a line that is not a level: {line!r}")
        try:
            level = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"{path} gives {name} as {value!r}") from error
        if "#" in name:
            continue
        if not NODE_NAME.match(name):
            raise measure.MeasureError(f"{path} names a node {name!r}")
        levels[name] = level

    for node in ["o1p", "o1n", "ibf"]:
        if node not in levels:
            raise measure.MeasureError(f"{path} has no level for {node}")
    output = levels["o1p"] - levels["o1n"]
    if abs(output - residue) > front_loop_post.OUTPUT_TOLERANCE:
        raise measure.MeasureError(f"the first pass at a residue of {residue:g} V settled at {output:.4f} V")
    return {node: level for node, level in levels.items() if node not in OWN_START}


def run_case(run, case):
    residue = front_loop_post.RESIDUES[case]
    digit = front_loop_post.DIGITS[case]
    internal = case in front_loop_post.INTERNAL
    case_path = run.path("front_loop_case.spice")

    # first pass, op-amp and stage 2 apart
    with open(case_path, "w") as text:
        text.write(case_text(residue, digit, True, internal))
    run.simulate("front_loop", f"front_loop_{case}_start")
    os.replace(run.path("loop_start.txt"), run.path(f"loop_{case}_start.txt"))
    levels = start_levels(run.path(f"loop_{case}_start.txt"), residue)

    # second pass, from the first pass's levels
    with open(case_path, "w") as text:
        text.write(case_text(residue, digit, False, internal, levels))
    before = set(os.listdir(run.folder))
    run.simulate("front_loop", f"front_loop_{case}")
    written = sorted(name for name in set(os.listdir(run.folder)) - before
                     if name.startswith("loop_") and name.endswith(".dat"))
    if not written:
        raise measure.MeasureError(f"the {case} pass wrote no sweeps")
    for name in written:
        os.replace(run.path(name), run.path(f"loop_{case}_{name[len('loop_'):]}"))


def run_front_loop():
    # The loop rows are judged on the schematic core, so this bench lists no drawn cell
    # and its deck includes the core's schematic itself.
    run = command_bench.Run()
    for case in front_loop_post.RESIDUES:
        run_case(run, case)
    front_loop_post.measure_loops()


if __name__ == "__main__":
    measure.main(run_front_loop)
