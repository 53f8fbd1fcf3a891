import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_measure as loop
import sicapo_measure as measure

# residue and stage-1 digit of each operating point; the internal loops are not swept at
# minus, the mirror image of plus
RESIDUES = {"minus": -0.8, "zero": 1e-3, "plus": 0.8}
DIGITS = {"minus": -1, "zero": 1, "plus": 1}
INTERNAL = ["zero", "plus"]
BOOSTERS = ["n", "p"]
MODES = {"180": -1, "0": 1}

OUTPUT_TOLERANCE = 0.01
INPUT_TOLERANCE = 1e-3
LEAST_BIAS = 1e-6


def path(name):
    return os.path.join(measure.run_folder(), name)


def check_operating_point(case):
    output, difference, bias = loop.read_values(path(f"loop_{case}_op.dat"), 3)
    if abs(output - RESIDUES[case]) > OUTPUT_TOLERANCE or abs(difference) > INPUT_TOLERANCE:
        raise measure.MeasureError(f"the {case} operating point has {output:.4f} V out and {difference:.6f} V in")
    if bias < LEAST_BIAS:
        raise measure.MeasureError(f"the bias cell gives {bias * 1e6:.3f} uA at the {case} operating point")
    return bias


def differential_gain(case):
    # the residue moves by minus the digit times the reference step at infinite loop gain
    frequency, (refp, refn, out_p, out_n) = loop.read_ac(path(f"loop_{case}_closed.dat"), 4)
    gain = loop.closed_loop_gain((out_p - out_n) / (refp - refn), -DIGITS[case])
    return 20 * np.log10(abs(gain[0]))


def differential_margin(case):
    columns = {}
    scales = []
    for node in ["sum", "out"]:
        frequency, (sum_p, sum_n, out_p, out_n) = loop.read_ac(path(f"loop_{case}_{node}.dat"), 4)
        scales.append(frequency)
        columns[node] = (sum_p - sum_n, out_p - out_n)
    frequency = loop.same_scale(*scales)
    impedance = np.empty((len(frequency), 2, 2), dtype=complex)
    for column, node in enumerate(["sum", "out"]):
        impedance[:, 0, column], impedance[:, 1, column] = columns[node]
    _, crossing, margin = loop.margins(frequency, loop.return_ratio(impedance))
    return crossing, margin


def broken_loop(name, sign=None):
    frequency, voltages = loop.read_ac(path(f"{name}_voltage.dat"), 2 if sign is None else 4)
    current_frequency, currents = loop.read_ac(path(f"{name}_current.dat"), 1 if sign is None else 2)
    frequency = loop.same_scale(frequency, current_frequency)
    if sign is None:
        gain = loop.tian(voltages[0], voltages[1], currents[0])
    else:
        gain = loop.tian(voltages[0:2], voltages[2:4], currents, sign)
    return loop.margins(frequency, gain)


def measure_loops():
    gains, margins, crossings = [], [], []
    for case in RESIDUES:
        bias = check_operating_point(case)
        gain = differential_gain(case)
        crossing, margin = differential_margin(case)
        measure.print_figure(f"dc_gain_{case}_db", gain)
        measure.print_figure(f"phase_margin_{case}_deg", margin)
        measure.print_figure(f"ugf_{case}_mhz", crossing / 1e6)
        gains.append(gain)
        margins.append(margin)
        crossings.append(crossing / 1e6)

    common_margins, booster_margins = [], []
    for case in INTERNAL:
        _, _, margin = broken_loop(f"loop_{case}_cmfb")
        measure.print_figure(f"cm_phase_margin_{case}_deg", margin)
        common_margins.append(margin)
        for booster in BOOSTERS:
            for mode, sign in MODES.items():
                _, _, margin = broken_loop(f"loop_{case}_{booster}boost{mode}", sign)
                booster_margins.append(margin)
        measure.print_figure(f"booster_phase_margin_{case}_deg", loop.lowest(booster_margins[-4:]))

    measure.print_figure("ib_front_ua", bias * 1e6)
    measure.print_figure("dc_gain_db", loop.lowest(gains))
    measure.print_figure("phase_margin_deg", loop.lowest(margins))
    measure.print_figure("ugf_mhz", loop.lowest(crossings))
    measure.print_figure("cm_phase_margin_deg", loop.lowest(common_margins))
    measure.print_figure("booster_phase_margin_deg", loop.lowest(booster_margins))


if __name__ == "__main__":
    measure.main(measure_loops)
