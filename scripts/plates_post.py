import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

WAKE_UP = 0.85e-6
BEFORE_EDGE = 0.5e-9
LATCH_START = 0.2

# plates of each network, its reset and latch clocks, and its largest threshold as
# threshold units over sampling units and in volts
NETWORKS = {
    "front": {
        "plates": [f"f{k}{side}" for k in range(1, 7) for side in "pn"],
        "reset": "ph1e", "latch": "lat2", "phase": "ph2", "prefix": "f",
        "units": 5 / 16, "threshold": 0.5,
    },
    "stage": {
        "plates": ["shp", "shn", "slp", "sln"],
        "reset": "ph1e", "latch": "lat2", "phase": "ph2", "prefix": "s",
        "units": 1 / 8, "threshold": 0.2,
    },
    "back": {
        "plates": [f"b{k}{side}" for k in range(1, 4) for side in "pn"],
        "reset": "ph2e", "latch": "lat1", "phase": "ph1", "prefix": "b",
        "units": 2 / 8, "threshold": 0.4,
    },
}

COLUMNS = (["vdda", "pd", "vcm", "vrefp", "vrefn", "inp", "inn", "ph1e", "ph2e", "ph1", "ph2",
            "lat1", "lat2", "o7p", "o7n"]
           + [f"{prefix}{node}" for prefix in "fsb" for node in ("rise", "fall", "fp", "fn")]
           + [plate for network in NETWORKS.values() for plate in network["plates"]])


def reset_residue(time, data, plates, edges):
    # worst distance of a plate from VCM just before its reset switch opens
    instants = edges - BEFORE_EDGE
    vcm = np.interp(instants, time, data["vcm"])
    return max(float(np.max(np.abs(np.interp(instants, time, data[plate]) - vcm))) for plate in plates)


def threshold_error(rise_error, fall_error, short_residue, held_input, units, threshold):
    # Unsettled threshold plates pull the threshold inwards, an unsettled short pushes it
    # outwards in proportion. Both are taken at their worst.
    held_input = np.asarray(held_input, dtype=float)
    if np.any(np.abs(held_input) < 0.1):
        raise measure.MeasureError("a held input is too small to scale the short's residue")
    plates = units * np.abs(np.asarray(rise_error) + np.asarray(fall_error))
    short = threshold * np.abs(np.asarray(short_residue) / held_input)
    return float(np.max(plates + short))


def previous(edges, instants):
    index = np.searchsorted(edges, instants) - 1
    if np.any(index < 0):
        raise measure.MeasureError("a latch edge comes before any sampling edge")
    return edges[index]


def measure_plates():
    path = os.path.join(measure.run_folder(), "plates.dat")
    time, data = measure.read_columns(path, COLUMNS)
    supply = float(np.median(data["vdda"]))
    releases = measure.falling_edges(time, data["pd"], supply / 2)
    if len(releases) != 1:
        raise measure.MeasureError(f"expected one power-down release, found {len(releases)}")
    start = releases[0] + WAKE_UP

    stage_input = data["inp"] - data["inn"]
    back_input = data["o7p"] - data["o7n"]
    figures = {}
    for name, network in NETWORKS.items():
        resets = measure.falling_edges(time, data[network["reset"]])
        resets = resets[resets > start]
        latches = measure.rising_edges(time, data[network["latch"]], LATCH_START * supply)
        latches = latches[latches > start]
        if len(resets) < 4 or len(latches) < 4:
            raise measure.MeasureError(f"{name}: too few clock edges after the wake-up")
        figures[f"{name}_reset_mv"] = reset_residue(time, data, network["plates"], resets) * 1e3

        prefix = network["prefix"]
        at = lambda node: np.interp(latches, time, data[f"{prefix}{node}"])
        rise_error = np.interp(latches, time, data["vrefp"]) - at("rise")
        fall_error = at("fall") - np.interp(latches, time, data["vrefn"])
        short_residue = at("fp") - at("fn")
        sampled = previous(resets, latches)
        held = np.interp(sampled, time, back_input if name == "back" else stage_input)
        figures[f"{name}_settling_mv"] = threshold_error(
            rise_error, fall_error, short_residue, held, network["units"], network["threshold"]) * 1e3

    phases = measure.rising_edges(time, data["ph2"])
    latches = measure.rising_edges(time, data["lat2"])
    latches = latches[latches > start]
    delays = latches - previous(phases, latches)
    figures["latch_delay_ns"] = float(np.max(delays)) * 1e9

    # the rows take the worst network
    figures["reset_mv"] = max(figures[f"{name}_reset_mv"] for name in NETWORKS)
    figures["settling_mv"] = max(figures[f"{name}_settling_mv"] for name in NETWORKS)
    for name, value in figures.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    measure.main(measure_plates)
