import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["model/sicapo_model.sv", "rtl/sicapo_ctrl.sv"]
PARAMETERS = "model/ideal_parameters.txt"
SEED = 1

# figure, bench and the prefix of the bench's own report lines
BENCHES = [
    ("failures", "model/sicapo_logic_bench.sv", "failure at "),
    ("reset_unknowns", "model/sicapo_reset_bench.sv", "unknown at "),
]


def parse(text, figure, report):
    values = []
    for line in text.splitlines():
        if not line.strip() or line.startswith(report):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match.group(1) != figure:
            raise measure.MeasureError(f"unexpected line in the {figure} run: {line.strip()[:200]}")
        values.append(int(match.group(2)))
    if len(values) != 1:
        raise measure.MeasureError(f"the run printed {figure} {len(values)} times")
    return values[0]


def run_bench(folder, figure, bench, report):
    program = os.path.join(folder, f"{figure}.vvp")
    sources = [os.path.join(ROOT, path) for path in [bench] + DESIGN]
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + sources, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise measure.MeasureError(f"iverilog failed on {bench}: {(result.stdout + result.stderr).strip()[-400:]}")

    command = ["vvp", "-n", program, f"+parameters={os.path.join(ROOT, PARAMETERS)}", f"+seed={SEED}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or result.stderr.strip():
        raise measure.MeasureError(f"the {bench} run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def logic_bench():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    figures = []
    for figure, bench, report in BENCHES:
        text = run_bench(folder, figure, bench, report)
        for line in text.splitlines():
            if line.startswith(report):
                print(line)
        figures.append((figure, parse(text, figure, report)))

    # no figure is printed until both runs have been read
    for figure, value in figures:
        measure.print_figure(figure, float(value))


if __name__ == "__main__":
    measure.main(logic_bench)
