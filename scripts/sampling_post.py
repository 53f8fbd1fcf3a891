import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

SLICES = 6
STILL_SLOPE = 1e5
MOVING_SLOPE = 1e6
SMALLEST_LEVEL = 1e-3
CROSSING_WINDOW = 5e-9

NETWORKS = ["mdac"] + [f"flash{k}" for k in range(1, SLICES + 1)]


def slope_at(time, signal, instant, span=0.5e-9):
    return (np.interp(instant + span, time, signal) - np.interp(instant - span, time, signal)) / (2 * span)


def zero_crossing(time, signal, instant):
    # the input's own crossing nearest the sampling edge
    window = (time > instant - CROSSING_WINDOW) & (time < instant + CROSSING_WINDOW)
    t, v = time[window], signal[window]
    index = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) <= 0)[0]
    if len(index) == 0:
        raise measure.MeasureError(f"the input does not cross zero within 5 ns of {instant * 1e9:.1f} ns")
    i = index[np.argmin(np.abs(t[index] - instant))]
    if v[i + 1] == v[i]:
        return float(t[i])
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def calibration(levels, readings):
    levels = np.asarray(levels, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if len(levels) < 2 or np.ptp(levels) < SMALLEST_LEVEL:
        raise measure.MeasureError("the calibration needs two DC levels at least 1 mV apart")
    design = np.column_stack([levels, np.ones_like(levels)])
    (gain, offset), *_ = np.linalg.lstsq(design, readings, rcond=None)
    if gain == 0:
        raise measure.MeasureError("a reading does not follow the DC level")
    return float(gain), float(offset)


def sampling_delays(edges, crossings, slopes, held):
    # Rising and falling crossings in equal numbers cancel any offset of the held values.
    slopes = np.asarray(slopes, dtype=float)
    if len(slopes) < 2 or np.sum(slopes > 0) != np.sum(slopes < 0):
        raise measure.MeasureError("the sine samples need as many rising as falling crossings")
    instants = np.asarray(crossings) + np.asarray(held) / slopes
    return float(np.mean(instants - np.asarray(edges)))


def worst_skew(skews):
    skews = [float(value) for value in skews]
    if not skews or not all(np.isfinite(skews)):
        raise measure.MeasureError("no finite skew to take the worst of")
    return skews[int(np.argmax(np.abs(skews)))]


def network_delays(folder):
    # each network's sampling instant after the 0.9 V crossing of PH1E, in seconds
    path = os.path.join(folder, "sampling.dat")
    plates = [f"{side}{k}" for k in range(1, SLICES + 1) for side in ("tn", "tp")]
    time, data = measure.read_columns(path, ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n"] + plates)
    vin = data["inp"] - data["inn"]
    readings_of = {"mdac": data["o1p"] - data["o1n"]}
    for k in range(1, SLICES + 1):
        readings_of[f"flash{k}"] = data[f"tn{k}"] - data[f"tp{k}"]

    # each sample is read at the end of its amplify phase
    edges = measure.falling_edges(time, data["ph1e"])
    ends = measure.falling_edges(time, data["ph2e"])
    edges = edges[edges < ends[-1]] if len(ends) else edges[:0]
    if len(edges) < 4:
        raise measure.MeasureError(f"only {len(edges)} complete samples in the record")
    reads = np.array([ends[np.searchsorted(ends, edge)] for edge in edges])
    values = np.interp(edges, time, vin)
    slopes = np.array([slope_at(time, vin, edge) for edge in edges])

    still = np.abs(slopes) < STILL_SLOPE
    moving = np.abs(slopes) > MOVING_SLOPE
    if not np.all(still | moving):
        raise measure.MeasureError("an input neither holds still nor moves at full slope at a sampling edge")
    levels = still & (np.abs(values) > SMALLEST_LEVEL)
    if not np.any(moving):
        raise measure.MeasureError("no sample of the sine in the record")
    if np.any(levels & (edges > edges[moving][0])):
        raise measure.MeasureError("a DC level follows the sine")

    crossings = np.array([zero_crossing(time, vin, edge) for edge in edges[moving]])
    crossing_slopes = np.array([slope_at(time, vin, instant) for instant in crossings])
    clock_rate = 1 / np.median(np.diff(edges))

    delays = {}
    for name in NETWORKS:
        readings = np.interp(reads, time, readings_of[name])
        gain, offset = calibration(values[levels], readings[levels])
        held = (readings[moving] - offset) / gain
        delays[name] = sampling_delays(edges[moving], crossings, crossing_slopes, held)
    return delays, clock_rate


def measure_sampling():
    delays, clock_rate = network_delays(measure.run_folder())
    full_scale_slope = 2 * np.pi * clock_rate / 2 * measure.FULL_SCALE
    skews = [(delays[f"flash{k}"] - delays["mdac"]) * full_scale_slope for k in range(1, SLICES + 1)]
    for k, skew in enumerate(skews, 1):
        print(f"comparator {k}: sampling {delays[f'flash{k}'] * 1e9:+.4f} ns, skew {skew * 1e3:+.3f} mV")
    measure.print_figure("mdac_delay_ns", delays["mdac"] * 1e9)
    for k in range(1, SLICES + 1):
        measure.print_figure(f"flash{k}_delay_ns", delays[f"flash{k}"] * 1e9)
    measure.print_figure("skew_mv", worst_skew(skews) * 1e3)


if __name__ == "__main__":
    measure.main(measure_sampling)
