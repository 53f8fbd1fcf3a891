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
SINE_BEFORE = 80e-9
SINE_AFTER = 8e-9
LEVEL_BAND = 0.1
DAC_STEP = measure.FULL_SCALE / 4
DIGIT_TOLERANCE = 0.25

NETWORKS = ["mdac"] + [f"flash{k}" for k in range(1, SLICES + 1)]

# the outer comparators and the levels at which they decide
OUTER = {0.5: "flash6", -0.5: "flash1"}


def slope_at(time, signal, instant, span=0.5e-9):
    return (np.interp(instant + span, time, signal) - np.interp(instant - span, time, signal)) / (2 * span)


def level_crossing(time, signal, instant, level=0.0, before=CROSSING_WINDOW, after=CROSSING_WINDOW):
    # the input's own crossing of the level nearest the sampling edge
    window = (time > instant - before) & (time < instant + after)
    t, v = time[window], signal[window] - level
    index = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) <= 0)[0]
    if len(index) == 0:
        raise measure.MeasureError(f"the input does not cross {level:+.3g} V near {instant * 1e9:.1f} ns")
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


def zero_crossing(time, signal, instant):
    return level_crossing(time, signal, instant, 0.0)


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


def flash_digits(values):
    # the digit an ideal flash takes at each input
    thresholds = [(2 * k - 7) * measure.FULL_SCALE / 8 for k in range(1, SLICES + 1)]
    return np.array([sum(value > threshold for threshold in thresholds) - 3 for value in values], dtype=float)


def mdac_digits(raw, values):
    # The residue is the input less the flash's digit times a quarter of the reference, so
    # the digit is what brings the residue back to the input at the edge.
    steps = (np.asarray(values, dtype=float) - np.asarray(raw, dtype=float)) / DAC_STEP
    digits = np.round(steps)
    if np.any(np.abs(steps - digits) > DIGIT_TOLERANCE):
        raise measure.MeasureError("an MDAC residue fits no digit of the flash")
    return digits


def read_samples(folder):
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
    known = [0.0] + list(OUTER)
    for value in values[moving]:
        if min(abs(value - level) for level in known) > LEVEL_BAND:
            raise measure.MeasureError(f"a sine sample at {value:+.3f} V is near none of the levels measured")

    # Each network's held values as input voltages, the MDAC's with the flash's digit added
    # back. The DC levels stand where the flash takes a digit of its own, which the MDAC's
    # calibration takes off.
    held_of = {}
    level_digits = flash_digits(values[levels])
    for name in NETWORKS:
        readings = np.interp(reads, time, readings_of[name])
        if name == "mdac":
            gain, offset = calibration(values[levels] - level_digits * DAC_STEP, readings[levels])
            held = (readings[moving] - offset) / gain
            digits = mdac_digits(held, values[moving])
            held = held + digits * DAC_STEP
            held_of["mdac_digits"] = digits
        else:
            gain, offset = calibration(values[levels], readings[levels])
            held = (readings[moving] - offset) / gain
        held_of[name] = held
    return {"time": time, "vin": vin, "edges": edges[moving], "values": values[moving],
            "held": held_of, "levels": values[levels], "level_digits": level_digits,
            "clock_rate": 1 / np.median(np.diff(edges))}


def level_delays(samples, level, names=NETWORKS):
    # each network's sampling instant after the 0.9 V crossing of PH1E at one input level
    time, vin = samples["time"], samples["vin"]
    chosen = np.abs(samples["values"] - level) < LEVEL_BAND
    edges = samples["edges"][chosen]
    delays = {}

    # Through zero the sine is straight, rising and falling samples cancel the offsets, and
    # each instant is the crossing plus the held value over the slope.
    if level == 0:
        crossings = np.array([level_crossing(time, vin, edge) for edge in edges])
        slopes = np.array([slope_at(time, vin, instant) for instant in crossings])
        for name in names:
            delays[name] = sampling_delays(edges, crossings, slopes, samples["held"][name][chosen])
        return delays

    # Through +-0.5 V the calibration takes off the static errors only where the comparator
    # and the MDAC's digit decide as at the DC level beside it.
    beside = np.abs(samples["levels"] - level) < LEVEL_BAND
    if not np.any(chosen) or np.sum(beside) != 1:
        raise measure.MeasureError(f"the record needs sine samples and one DC level near {level:+.3g} V")
    side = np.sign(samples["levels"][beside][0] - level)
    if np.any(samples["held"]["mdac_digits"][chosen] != samples["level_digits"][beside][0]):
        raise measure.MeasureError(f"the MDAC takes another digit near {level:+.3g} V than at its DC level")
    if np.any(np.sign(samples["held"][OUTER[level]][chosen] - level) != side):
        raise measure.MeasureError(f"{OUTER[level]} decides otherwise near {level:+.3g} V than at its DC level")

    # The sine bends there, and each instant is where the input passed the held value,
    # anywhere on the sine that this sample saw.
    for name in names:
        instants = [level_crossing(time, vin, edge, held, SINE_BEFORE, SINE_AFTER)
                    for edge, held in zip(edges, samples["held"][name][chosen])]
        delays[name] = float(np.mean(np.asarray(instants) - edges))
    return delays


def network_delays(folder):
    # each network's sampling instant after the 0.9 V crossing of PH1E where the input
    # crosses zero, in seconds
    samples = read_samples(folder)
    return level_delays(samples, 0.0), samples["clock_rate"]


def sine_slope(clock_rate, level):
    # slope of a full-scale sine at half the clock rate as it passes the level
    return 2 * np.pi * clock_rate / 2 * np.sqrt(measure.FULL_SCALE ** 2 - level ** 2)


def measure_sampling():
    samples = read_samples(measure.run_folder())
    clock_rate = samples["clock_rate"]
    delays = level_delays(samples, 0.0)
    skews = [(delays[f"flash{k}"] - delays["mdac"]) * sine_slope(clock_rate, 0.0) for k in range(1, SLICES + 1)]
    for k, skew in enumerate(skews, 1):
        print(f"comparator {k} at zero: sampling {delays[f'flash{k}'] * 1e9:+.4f} ns, skew {skew * 1e3:+.3f} mV")

    outer_skews = []
    outer_delays = {}
    for level, name in OUTER.items():
        outer_delays[level] = level_delays(samples, level, ["mdac", name])
        lag = outer_delays[level][name] - outer_delays[level]["mdac"]
        outer_skews.append(lag * sine_slope(clock_rate, level))
        print(f"{name} at {level:+.1f} V: sampling {outer_delays[level][name] * 1e9:+.4f} ns, "
              f"MDAC {outer_delays[level]['mdac'] * 1e9:+.4f} ns, skew {outer_skews[-1] * 1e3:+.3f} mV")

    measure.print_figure("mdac_delay_ns", delays["mdac"] * 1e9)
    for k in range(1, SLICES + 1):
        measure.print_figure(f"flash{k}_delay_ns", delays[f"flash{k}"] * 1e9)
    for level, name in OUTER.items():
        sign = "plus" if level > 0 else "minus"
        measure.print_figure(f"mdac_delay_{sign}_ns", outer_delays[level]["mdac"] * 1e9)
        measure.print_figure(f"{name}_delay_{sign}_ns", outer_delays[level][name] * 1e9)
    measure.print_figure("skew_zero_mv", worst_skew(skews) * 1e3)
    measure.print_figure("skew_outer_mv", worst_skew(outer_skews) * 1e3)
    measure.print_figure("skew_mv", worst_skew(skews + outer_skews) * 1e3)


if __name__ == "__main__":
    measure.main(measure_sampling)
