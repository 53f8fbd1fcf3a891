import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sampling_post as sampling
import sicapo_measure as measure

PERIOD = 100e-9
STEP = 0.5e-9
THRESHOLDS = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]


def edge(n):
    return (n + 1) * PERIOD + 1e-9


def input_at(t, crossing_delay=0.3e-9):
    # warm-up at zero, DC levels at samples 8 and 9, then a full-scale sine at half the
    # clock rate crossing zero 0.3 ns after each sampling edge
    t = np.asarray(t, dtype=float)
    value = np.zeros_like(t)
    value[(t > edge(7) + 10e-9) & (t <= edge(8) + 10e-9)] = -0.04
    value[(t > edge(8) + 10e-9) & (t <= edge(9) + 10e-9)] = 0.04
    moving = t > edge(9) + 10e-9
    value[moving] = 0.8 * np.sin(np.pi * (t[moving] - edge(10) - crossing_delay) / PERIOD)
    return value


def falling_clock(t, edges):
    level = np.full_like(t, 1.8)
    for instant in edges:
        near = np.abs(t - instant) < 0.5e-9
        level[near] = 0.9 - 1.8 * (t[near] - instant) / 1e-9
        level[(t >= instant + 0.5e-9) & (t < instant + 5e-9)] = 0.0
    return level


def held_trace(t, edges, held):
    # each held value from 10 ns after its sampling edge to the next one
    trace = np.zeros_like(t)
    for instant, value in zip(edges, held):
        trace[t > instant + 10e-9] = value
    return trace


def write_record(path, mdac_delay, flash_delays, mdac_offset=3e-3, flash_gain=0.6):
    t = np.arange(0, edge(13) + 60e-9, STEP)
    edges = [edge(n) for n in range(14)]
    vin = input_at(t)
    columns = [0.9 + vin / 2, 0.9 - vin / 2]
    columns.append(falling_clock(t, edges))
    columns.append(falling_clock(t, [instant + 50e-9 for instant in edges]))
    residue = held_trace(t, edges, [4 * input_at([e + mdac_delay])[0] + mdac_offset for e in edges])
    columns += [0.9 + residue / 2, 0.9 - residue / 2]
    for k, delay in enumerate(flash_delays):
        plates = held_trace(t, edges, [flash_gain * (input_at([e + delay])[0] - THRESHOLDS[k]) for e in edges])
        columns += [0.9 + plates / 2, 0.9 - plates / 2]
    table = np.column_stack([np.column_stack([t, column]) for column in columns])
    np.savetxt(path, table)


def figures(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_delays_and_skew_known_answer(tmp_path, monkeypatch, capsys):
    delays = [-0.40e-9, -0.30e-9, -0.30e-9, -0.30e-9, -0.25e-9, -0.30e-9]
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    result = figures(capsys)
    assert result["mdac_delay_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["flash1_delay_ns"] == pytest.approx(-0.40, abs=2e-3)
    assert result["flash5_delay_ns"] == pytest.approx(-0.25, abs=2e-3)
    # 0.1 ns at 25.1 mV/ns, the flash sampling earlier than the MDAC
    assert result["skew_mv"] == pytest.approx(-2.513, abs=0.02)


def test_a_late_flash_gives_a_positive_skew(tmp_path, monkeypatch, capsys):
    delays = [-0.30e-9] * 5 + [0.50e-9]
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    assert figures(capsys)["skew_mv"] == pytest.approx(20.11, abs=0.05)


def test_offsets_and_gains_do_not_move_the_delays(tmp_path, monkeypatch, capsys):
    delays = [-0.30e-9] * 6
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays, mdac_offset=-20e-3, flash_gain=0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    result = figures(capsys)
    assert result["mdac_delay_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["skew_mv"] == pytest.approx(0, abs=0.05)


def test_zero_crossing_known_answer():
    t = np.arange(0, 20e-9, 0.5e-9)
    v = 0.025e9 * (t - 7.3e-9)
    assert sampling.zero_crossing(t, v, 8e-9) == pytest.approx(7.3e-9)


def test_calibration_known_answer():
    gain, offset = sampling.calibration([-0.04, 0.04], [-0.157, 0.163])
    assert gain == pytest.approx(4.0)
    assert offset == pytest.approx(0.003)


def test_calibration_needs_two_levels():
    with pytest.raises(measure.MeasureError):
        sampling.calibration([0.04], [0.16])
    with pytest.raises(measure.MeasureError):
        sampling.calibration([0.04, 0.04], [0.16, 0.16])


def test_delays_need_both_slopes():
    with pytest.raises(measure.MeasureError):
        sampling.sampling_delays([0, 1e-7], [0, 1e-7], [2.5e7, 2.5e7], [0, 0])


def test_worst_skew_keeps_its_sign_in_either_order():
    assert sampling.worst_skew([1e-3, -4e-3, 2e-3]) == -4e-3
    assert sampling.worst_skew([2e-3, -4e-3, 1e-3]) == -4e-3
    assert sampling.worst_skew([-1e-3, 4e-3]) == 4e-3


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        sampling.measure_sampling()


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "sampling.dat").write_text("0 0.9 0 0.9\n1e-9 0.9 1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        sampling.measure_sampling()
