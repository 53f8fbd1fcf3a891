import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_measure as loop
from sicapo_measure import MeasureError

# an inverting transconductor with a capacitive feedback network
GM = 2e-3
GO = 1e-8
CO = 0.5e-12
CF = 0.25e-12
CX = 0.2e-12
CY = 1.0e-12
FREQUENCY = np.logspace(2, 10, 161)


def bode_loop_gain(frequency):
    s = 2j * np.pi * frequency
    inside = CX + CY
    return GM * CF / ((CF + inside) * (GO + s * CO) + s * CF * inside)


def two_port_impedance(frequency, gm=GM):
    s = 2j * np.pi * frequency
    inside = CX + CY
    admittance = np.empty((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = s * (inside + CF)
    admittance[:, 0, 1] = -s * CF
    admittance[:, 1, 0] = gm - s * CF
    admittance[:, 1, 1] = GO + s * (CO + CF)
    return np.linalg.inv(admittance)


def broken_loop(frequency, voltage, current):
    # nodes x (op-amp side), y (return side) and o, with a source from x to y
    results = []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.array([
            [s * CX, 0, 0, 1],
            [0, s * (CY + CF), -s * CF, -1],
            [GM, -s * CF, GO + s * (CO + CF), 0],
            [1, -1, 0, 0],
        ], dtype=complex)
        results.append(np.linalg.solve(matrix, np.array([current, 0, 0, voltage], dtype=complex)))
    return np.array(results)


def test_two_port_return_ratio_is_the_loop_gain():
    expected = bode_loop_gain(FREQUENCY)
    measured = loop.return_ratio(two_port_impedance(FREQUENCY))
    assert np.allclose(measured, expected, rtol=1e-6)


def test_two_port_return_ratio_ignores_the_scale_of_the_injections():
    impedance = two_port_impedance(FREQUENCY)
    assert np.allclose(loop.return_ratio(2 * impedance), loop.return_ratio(impedance), rtol=1e-9)


def test_tian_gives_the_loop_gain_of_a_broken_loop():
    driven = broken_loop(FREQUENCY, 1, 0)
    injected = broken_loop(FREQUENCY, 0, 1)
    measured = loop.tian(driven[:, 0], driven[:, 1], injected[:, 3])
    assert np.allclose(measured, bode_loop_gain(FREQUENCY), rtol=1e-6)


def test_tian_combines_a_pair_driven_in_antiphase():
    driven = broken_loop(FREQUENCY, 1, 0)
    injected = broken_loop(FREQUENCY, 0, 1)
    forward = (driven[:, 0], -driven[:, 0])
    back = (driven[:, 1], -driven[:, 1])
    branch = (injected[:, 3], -injected[:, 3])
    measured = loop.tian(forward, back, branch, -1)
    assert np.allclose(measured, bode_loop_gain(FREQUENCY), rtol=1e-6)


def test_tian_rejects_a_loop_with_no_response():
    with pytest.raises(MeasureError):
        loop.tian(np.zeros(3), np.ones(3), np.ones(3))


def test_closed_loop_gain_recovers_the_loop_gain():
    expected = bode_loop_gain(FREQUENCY)
    for ideal in (-3.0, 1.0):
        gain = ideal * expected / (1 + expected)
        assert np.allclose(loop.closed_loop_gain(gain, ideal), expected, rtol=1e-6)


def test_closed_loop_gain_beyond_its_ideal_fails():
    with pytest.raises(MeasureError):
        loop.closed_loop_gain(np.array([-3.001, -2.0]), -3.0)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_margins_of_a_two_pole_loop():
    gain, first, second = 1e4, 3e3, 50e6
    # |T| = 1 is a quadratic in the square of the frequency
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossing = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    dc_gain, measured_crossing, measured_margin = loop.margins(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
    assert dc_gain == pytest.approx(80.0, abs=0.01)
    assert measured_crossing == pytest.approx(crossing, rel=0.01)
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert 40 < margin < 80


def test_margins_see_a_lower_second_pole():
    _, _, wide = loop.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 3e3, 200e6))
    _, _, narrow = loop.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 3e3, 30e6))
    assert wide > narrow + 20


def test_margins_reject_positive_feedback():
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, -two_pole(FREQUENCY, 1e4, 3e3, 50e6))
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, loop.return_ratio(two_port_impedance(FREQUENCY, gm=-GM)))


def test_margins_need_a_crossing():
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 3e3, 50e6))
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY[:20], two_pole(FREQUENCY[:20], 1e4, 3e3, 50e6))


def test_lowest_in_either_order():
    assert loop.lowest([61.0, 48.5, 75.0]) == 48.5
    assert loop.lowest([75.0, 48.5, 61.0]) == 48.5
    with pytest.raises(MeasureError):
        loop.lowest([60.0, float("nan")])
    with pytest.raises(MeasureError):
        loop.lowest([])


def test_read_ac_known_values(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("1e2 1 2 3 4\n1e3 5 6 7 8\n")
    frequency, (first, second) = loop.read_ac(path, 2)
    assert list(frequency) == [100.0, 1000.0]
    assert first[1] == 5 + 6j
    assert second[0] == 3 + 4j


@pytest.mark.parametrize("text", [
    "1e2 1 2 3\n1e3 5 6 7\n",
    "1e2 1 2 3 4\n1e3 5 nan 7 8\n",
    "1e3 1 2 3 4\n1e2 5 6 7 8\n",
    "1e2 1 2 3 4\n",
    "1e2 1 2 x 4\n1e3 5 6 7 8\n",
])
def test_read_ac_rejects_a_garbled_sweep(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.read_ac(path, 2)


def test_read_ac_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_ac(tmp_path / "none.dat", 2)


def test_read_values(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text("1.8 -0.8 1e-6 2e-5\n")
    assert list(loop.read_values(path, 3)) == [-0.8, 1e-6, 2e-5]
    with pytest.raises(MeasureError):
        loop.read_values(path, 2)
    path.write_text("")
    with pytest.raises(MeasureError):
        loop.read_values(path, 3)
