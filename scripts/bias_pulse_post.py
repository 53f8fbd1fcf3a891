import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

OUTPUTS = ["front", "s2", "s3", "s4", "s5", "s6", "s7"]
WINDOW = 100e-9
GUARD = 10e-9
SETTLED = 0.01
AFTER_PULSE = 2e-6


def window_mean(time, signal, end):
    # time-weighted, because ngspice's steps crowd at every edge
    inside = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples in the {WINDOW * 1e9:.0f} ns before {end * 1e6:.3f} us")
    span = time[inside][-1] - time[inside][0]
    return float(np.sum(np.diff(time[inside]) * (signal[inside][1:] + signal[inside][:-1]) / 2) / span)


def measure_pulse():
    path = os.path.join(measure.run_folder(), "bias_pulse.txt")
    time, data = measure.read_columns(path, ["pd", "pre"] + OUTPUTS)

    falls = measure.falling_edges(time, data["pd"])
    rises = measure.rising_edges(time, data["pd"])
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        raise measure.MeasureError("expected a power-down release followed by one PD pulse")
    pulse_start, pulse_end = rises[0], falls[1]
    if time[-1] < pulse_end + AFTER_PULSE:
        raise measure.MeasureError(f"the record ends less than {AFTER_PULSE * 1e6:g} us after the pulse")

    # each output against its own running value before the pulse
    error = np.zeros(len(time))
    current_error = 0.0
    for name in OUTPUTS:
        before = window_mean(time, data[name], pulse_start - GUARD)
        if before <= 0:
            raise measure.MeasureError(f"output {name} carries no current before the pulse")
        after = window_mean(time, data[name], time[-1])
        current_error = max(current_error, abs(after / before - 1))
        error = np.maximum(error, np.abs(data[name] / before - 1))

    # The op-amps are released when PRE falls, or when PD does if no preset follows.
    preset_rises = measure.rising_edges(time, data["pre"])
    preset_falls = measure.falling_edges(time, data["pre"])
    preset = np.any(preset_rises >= pulse_start)
    release = pulse_end
    checked_until = time[-1]
    if preset:
        later = preset_falls[preset_falls > pulse_start]
        release = later[-1] if len(later) else time[-1]
        # PRE's own edge kicks the outputs, so the check stops short of it
        checked_until = release - GUARD

    # settled at the first sample after the last one outside the band
    span = (time >= pulse_start) & (time <= checked_until)
    outside = np.nonzero(span & (error > SETTLED))[0]
    settled = pulse_start
    if len(outside):
        last = outside[-1]
        settled = time[last + 1] if last + 1 < len(time) and time[last + 1] <= checked_until else time[-1]

    measure.print_figure("current_error_pct", current_error * 100)
    measure.print_figure("settled_us", (settled - pulse_end) * 1e6)
    measure.print_figure("preset_us", (release - pulse_end) * 1e6)
    measure.print_figure("preset_margin_us", (release - settled) * 1e6)


if __name__ == "__main__":
    measure.main(measure_pulse)
