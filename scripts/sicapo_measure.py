import math
import os
import sys

import numpy as np

FULL_SCALE = 0.8
CODES = 1024
LSB = 2 * FULL_SCALE / CODES
LOGIC_THRESHOLD = 0.9


class MeasureError(Exception):
    pass


def read_columns(path, names):
    # wrdata writes a time column before every vector
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def read_numbers(path, count):
    try:
        with open(path) as text:
            words = text.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(words) != count:
        raise MeasureError(f"{path} holds {len(words)} numbers, expected {count}")
    try:
        numbers = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"{path} holds a word that is not a number") from error
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path} holds a value that is not finite")
    return numbers


def falling_edges(time, signal, threshold=LOGIC_THRESHOLD):
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return _crossing_times(time, signal, index, threshold)


def rising_edges(time, signal, threshold=LOGIC_THRESHOLD):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return _crossing_times(time, signal, index, threshold)


def _crossing_times(time, signal, index, threshold):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def codes_at(time, bits, instants):
    # bits are listed from the most significant down
    code = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = np.interp(instants, time, bit)
        if np.any(np.abs(level - LOGIC_THRESHOLD) < 0.3):
            raise MeasureError("an output bit is between logic levels when it is read")
        code = 2 * code + (level > LOGIC_THRESHOLD)
    return code


def _fit(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(codes) < 3:
        raise MeasureError("a fit needs at least three samples with one input each")
    design = np.column_stack([inputs, np.ones_like(inputs)])
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    return inputs, codes, gain, offset


def fitted_gain(inputs, codes):
    _, _, gain, _ = _fit(inputs, codes)
    if gain <= 0:
        raise MeasureError("the codes fall as the input rises")
    return float(gain)


def code_error_lsb(inputs, codes):
    inputs, codes, gain, offset = _fit(inputs, codes)
    return float(np.max(np.abs(codes - (gain * inputs + offset))))


def one_sided_power(codes, cycles):
    # power of each bin from DC to half the rate, counting both sides of the spectrum
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 4 or not 0 < cycles < count / 2:
        raise MeasureError("a spectrum needs a coherent record with the tone below half the rate")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the record holds a value that is not a number")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    if power[cycles] <= 0:
        raise MeasureError("the record holds no signal")
    return power


def sndr_db(codes, cycles):
    power = one_sided_power(codes, cycles)
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(power[cycles] / rest))


def sfdr_db(codes, cycles):
    power = one_sided_power(codes, cycles)
    spurs = np.delete(power[1:], cycles - 1)
    if spurs.max() <= 0:
        return math.inf
    return float(10 * math.log10(power[cycles] / spurs.max()))


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to take the worst of")
    return max(values)


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder {folder}")
    return folder


def main(measure):
    try:
        measure()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
