import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/sicapo_model.sv", "model/sicapo_model_bench.sv", "rtl/sicapo_ctrl.sv"]
PERIOD = 100e-9

# The code of sample k leaves the output register on the fifth rising edge after its
# sampling edge. The first samples fall into the reset synchroniser's release.
LATENCY = 5
WARMUP = 4


def compile_model(folder):
    program = os.path.abspath(os.path.join(folder, "sicapo_model.vvp"))
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + [os.path.join(ROOT, s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run(folder, parameters, inputs, slopes, mismatch_seed=None, noise_seed=None):
    inputs = np.asarray(inputs, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if len(inputs) == 0 or len(inputs) != len(slopes):
        raise measure.MeasureError("the model needs one slope for each input")
    program = compile_model(folder)

    stimulus = os.path.abspath(os.path.join(folder, "model_stimulus.txt"))
    codes_path = os.path.abspath(os.path.join(folder, "model_codes.txt"))
    padded = np.concatenate([np.full(WARMUP, inputs[0]), inputs, np.full(LATENCY, inputs[-1])])
    padded_slopes = np.concatenate([np.zeros(WARMUP), slopes, np.zeros(LATENCY)])
    with open(stimulus, "w") as text:
        for value, slope in zip(padded, padded_slopes):
            text.write(f"{value:.12e} {slope:.12e}\n")

    command = ["vvp", "-n", program, f"+parameters={os.path.abspath(parameters)}", f"+stimulus={stimulus}",
               f"+codes={codes_path}"]
    if mismatch_seed is not None:
        command.append(f"+mismatch={int(mismatch_seed)}")
    if noise_seed is not None:
        command.append(f"+noise={int(noise_seed)}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise measure.MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")

    lines = open(codes_path).read().split("\n")[:-1]
    if len(lines) != len(padded):
        raise measure.MeasureError(f"the model wrote {len(lines)} codes for {len(padded)} samples")
    try:
        codes = np.array([int(line.split()[0]) for line in lines])
    except (ValueError, IndexError) as error:
        raise measure.MeasureError("the model wrote a code that is not a number") from error
    return codes[WARMUP + LATENCY:WARMUP + LATENCY + len(inputs)]


def sine(count, cycles, amplitude, phase):
    frequency = cycles / (count * PERIOD)
    angle = 2 * math.pi * cycles * np.arange(count) / count + phase
    return amplitude * np.sin(angle), amplitude * 2 * math.pi * frequency * np.cos(angle)
