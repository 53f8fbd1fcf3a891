import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

PERIOD = 100e-9
OUTPUT_DELAY = 4.5 * PERIOD
READ_DELAY = 4.75 * PERIOD
SETTLED_SAMPLES = 4
BITS = [f"d{i}" for i in range(9, -1, -1)]


def wake_case(filename, alternating):
    path = os.path.join(measure.run_folder(), filename)
    time, data = measure.read_columns(path, ["inp", "inn", "ph1e", "pd", "dv"] + BITS)

    releases = measure.falling_edges(time, data["pd"])
    if len(releases) != 1:
        raise measure.MeasureError(f"{filename}: expected one power-down release, found {len(releases)}")
    release = releases[0]

    samples = measure.falling_edges(time, data["ph1e"])
    samples = samples[(samples > release) & (samples + READ_DELAY < time[-1])]
    if len(samples) < 4 * SETTLED_SAMPLES:
        raise measure.MeasureError(f"{filename}: only {len(samples)} samples after release")
    codes = measure.codes_at(time, [data[bit] for bit in BITS], samples + READ_DELAY)

    # settled codes from the end of the run, one for each input level
    phases = 2 if alternating else 1
    settled = np.zeros(len(codes))
    for phase in range(phases):
        tail = codes[phase::phases][-SETTLED_SAMPLES:]
        settled[phase::phases] = np.median(tail)

    outside = np.abs(codes - settled) > 1
    if outside[-1]:
        raise measure.MeasureError(f"{filename}: the last code is not settled")
    first = int(np.argmax(~outside))
    late = [(samples[i], codes[i], settled[i]) for i in range(first, len(codes)) if outside[i]]
    for instant, code, target in late:
        print(f"{filename}: code {code} at {instant * 1e9:.1f} ns lies more than 1 LSB from {target:.0f}")
    wake = samples[first] + OUTPUT_DELAY - release
    print(f"{filename}: settled codes {sorted(set(settled.astype(int)))}, first within 1 LSB is sample {first}")

    # codes that leave the output register while DV is high
    valid_rises = measure.rising_edges(time, data["dv"])
    if len(valid_rises) != 1:
        raise measure.MeasureError(f"{filename}: expected DV to rise once after release, it rose {len(valid_rises)} times")
    valid = np.interp(samples + READ_DELAY, time, data["dv"]) > measure.LOGIC_THRESHOLD
    if not np.any(valid):
        raise measure.MeasureError(f"{filename}: no code is read while DV is high")
    valid_late = [i for i in range(len(codes)) if valid[i] and outside[i]]
    for i in valid_late:
        print(f"{filename}: code {codes[i]} at {samples[i] * 1e9:.1f} ns lies more than 1 LSB from settled after DV")
    valid_us = (valid_rises[0] - release) * 1e6
    print(f"{filename}: DV rose {valid_us:.3f} us after release")
    return wake * 1e6, len(late), valid_us, len(valid_late)


def measure_wakeup():
    if len(sys.argv) != 2 or sys.argv[1] not in ("hold", "swing"):
        raise measure.MeasureError("usage: wakeup_post.py hold|swing")
    wake_us, late, valid_us, valid_late = wake_case("wakeup.dat", alternating=sys.argv[1] == "swing")
    measure.print_figure("wake_us", wake_us)
    measure.print_figure("late_codes", float(late))
    measure.print_figure("valid_us", valid_us)
    measure.print_figure("valid_late_codes", float(valid_late))


if __name__ == "__main__":
    measure.main(measure_wakeup)
