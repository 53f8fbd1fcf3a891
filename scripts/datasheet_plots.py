import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import residue_post
import sicapo_measure as measure
import wakeup_post

SIZE = (6, 3.4)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plot.close(figure)


def spectrum(record, cycles, path):
    codes = np.loadtxt(record, dtype=int)
    power = measure.one_sided_power(codes, cycles)
    level = 10 * np.log10(np.maximum(power / power[cycles], 1e-14))
    frequency = np.arange(len(power)) / len(codes) * 10
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(frequency[1:], level[1:] - 1, linewidth=0.6)
    axes.set_xlabel("frequency (MHz) at 10 MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    axes.set_title(f"model, -1 dBFS at {cycles}/{len(codes)} of the clock, {len(codes)} points")
    save(figure, path)


def residue(data, path):
    names = ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n", "vrefp", "vrefn"] + residue_post.COMPARATORS
    time, columns = measure.read_columns(data, names)
    samples = measure.falling_edges(time, columns["ph1e"])
    samples = samples[samples > residue_post.FIRST_SAMPLE_TIME - residue_post.PERIOD / 2]
    samples = samples[:residue_post.LEVELS + residue_post.PROBES]
    ends = residue_post.amplify_ends(time, columns, samples)
    inputs = np.interp(samples, time, columns["inp"] - columns["inn"])
    residues = np.interp(ends, time, columns["o1p"] - columns["o1n"])
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(inputs, residues, "o", markersize=3)
    for threshold in residue_post.THRESHOLDS:
        axes.axvline(threshold, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("stage-1 residue (V)")
    axes.grid(alpha=0.3)
    save(figure, path)


def wakeup(data, path):
    names = ["inp", "inn", "ph1e", "pd", "dv"] + wakeup_post.BITS
    time, columns = measure.read_columns(data, names)
    samples = measure.falling_edges(time, columns["ph1e"])
    samples = samples[samples + wakeup_post.READ_DELAY < time[-1]]
    codes = measure.codes_at(time, [columns[bit] for bit in wakeup_post.BITS], samples + wakeup_post.READ_DELAY)
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[1, 2])
    top.plot(time * 1e6, columns["pd"], label="PD")
    top.plot(time * 1e6, columns["dv"], label="DV")
    top.set_ylabel("V")
    top.legend(loc="center right")
    bottom.step((samples + wakeup_post.OUTPUT_DELAY) * 1e6, codes, where="post")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("output code")
    bottom.grid(alpha=0.3)
    save(figure, path)


def main():
    usage = ("usage: datasheet_plots.py spectrum RECORD CYCLES PNG | residue RESIDUE.dat PNG"
             " | wakeup WAKEUP.dat PNG")
    arguments = sys.argv[1:]
    try:
        if len(arguments) == 4 and arguments[0] == "spectrum":
            spectrum(arguments[1], int(arguments[2]), arguments[3])
        elif len(arguments) == 3 and arguments[0] == "residue":
            residue(arguments[1], arguments[2])
        elif len(arguments) == 3 and arguments[0] == "wakeup":
            wakeup(arguments[1], arguments[2])
        else:
            raise SystemExit(usage)
    except (measure.MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"datasheet_plots.py: {error}")


if __name__ == "__main__":
    main()
