import math

import numpy as np

from sicapo_measure import MeasureError


def read_ac(path, count):
    # wrdata with wr_singlescale writes the frequency, then the real and imaginary part of each vector
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 1 + 2 * count:
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {1 + 2 * count}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} has no rising frequency scale")
    vectors = [table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i] for i in range(count)]
    return frequency, vectors


def read_values(path, count):
    # wrdata of scalars writes one line, a scale and then each value
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape != (1, 1 + count) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} does not hold one line of {count} finite values")
    return table[0, 1:]


def same_scale(*frequencies):
    first = frequencies[0]
    for other in frequencies[1:]:
        if len(other) != len(first) or not np.allclose(other, first, rtol=1e-9):
            raise MeasureError("two sweeps of one loop have different frequency points")
    return first


def tian(forward, back, branch, sign=None):
    """Loop gain of a loop broken by a series source, from its two injections.

    forward and back are the node voltages on the op-amp side and the return side of the
    source while the source drives, branch the current through the source, from the
    op-amp side to the return side, while a unit current is injected on the op-amp side.
    For a broken pair of links, each argument holds the two sides and sign says whether
    the second was driven in phase (+1) or in antiphase (-1).
    """
    if sign is None:
        driven, returned, current, total = forward, back, branch, 1.0
    else:
        driven = forward[0] + sign * forward[1]
        returned = back[0] + sign * back[1]
        current = branch[0] + sign * branch[1]
        total = 2.0
    if np.any(driven == 0) or np.any(current == total):
        raise MeasureError("a loop injection gave no response")
    voltage_ratio = -returned / driven
    current_ratio = current / (total - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def return_ratio(impedance):
    """Return ratio of an amplifier from the two-port at its input and output nodes.

    impedance[..., row, column] is the voltage at node row (0 the input, 1 the output)
    for a unit current into node column, with the loop closed. The amplifier is taken to
    pass nothing back from its output to its input, and the network around it to be
    passive and reciprocal, so its forward transadmittance is Y21 - Y12.
    """
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape[-2:] != (2, 2):
        raise MeasureError("a two-port needs a 2 x 2 impedance matrix")
    try:
        admittance = np.linalg.inv(impedance)
    except np.linalg.LinAlgError as error:
        raise MeasureError("the two-port impedance matrix is singular") from error
    y11 = admittance[..., 0, 0]
    y12 = admittance[..., 0, 1]
    y21 = admittance[..., 1, 0]
    y22 = admittance[..., 1, 1]
    forward = y21 - y12
    determinant = y11 * y22 - y12 * y12
    if np.any(determinant == 0):
        raise MeasureError("the network around the amplifier is singular")
    return -forward * y12 / determinant


def closed_loop_gain(gain, ideal):
    """Loop gain of a feedback amplifier from its closed-loop gain and the ideal one.

    A closed loop with no path around its amplifier has the gain ideal * T / (1 + T).
    """
    gain = np.asarray(gain, dtype=complex)
    if ideal == 0 or np.any(gain == ideal):
        raise MeasureError("the closed-loop gain equals its ideal value, so its loop gain cannot be told")
    loop = gain / (ideal - gain)
    if loop[0].real <= 0 or abs(loop[0].imag) > abs(loop[0].real):
        raise MeasureError("the closed-loop gain lies beyond its ideal value, so the loop is not negative feedback")
    return loop


def margins(frequency, loop):
    """DC gain in dB, unity-gain frequency and phase margin in degrees of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(loop) < 2:
        raise MeasureError("a loop gain needs one value for each of two or more frequencies")
    if loop[0].real <= 0 or abs(loop[0].imag) > abs(loop[0].real):
        raise MeasureError("the loop gain at the lowest frequency is not positive, so the loop is not negative feedback")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain never exceeds unity")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain does not fall to unity in the sweep")
    last = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log10(magnitude[last - 1:last + 1])
    scale = np.log10(frequency[last - 1:last + 1])
    share = level[0] / (level[0] - level[1])
    crossing = 10 ** (scale[0] + share * (scale[1] - scale[0]))
    crossing_phase = phase[last - 1] + share * (phase[last] - phase[last - 1])
    return 20 * math.log10(magnitude[0]), crossing, 180 + crossing_phase


def lowest(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to take the lowest of")
    return min(values)
