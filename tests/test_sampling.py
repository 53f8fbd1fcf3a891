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
OUTER_ANGLE = np.arcsin(0.5 / 0.8)
INSTANT = -0.3e-9
MARGIN = 3e-9
OUTER_HELD = 0.8 * np.sin(OUTER_ANGLE - np.pi * MARGIN / PERIOD)


def edge(n):
    return (n + 1) * PERIOD + 1e-9


def input_at(t, margin=MARGIN):
    # warm-up at zero, DC levels of +-0.439 V at samples 8 and 9, then a full-scale sine at
    # half the clock rate through zero at the instant of samples 10 and 11, and through
    # +0.5 V and -0.5 V 3 ns after it at samples 12 and 13
    t = np.asarray(t, dtype=float)
    value = np.zeros_like(t)
    value[(t > edge(7) + 10e-9) & (t <= edge(8) + 10e-9)] = OUTER_HELD
    value[(t > edge(8) + 10e-9) & (t <= edge(9) + 10e-9)] = -OUTER_HELD
    zero = (t > edge(9) + 10e-9) & (t <= edge(11) + 10e-9)
    value[zero] = 0.8 * np.sin(np.pi * (t[zero] - edge(10) - INSTANT) / PERIOD)
    outer = t > edge(11) + 10e-9
    value[outer] = 0.8 * np.sin(np.pi * (t[outer] - edge(12) - INSTANT - margin) / PERIOD + OUTER_ANGLE)
    return value


def digit(value):
    return sum(value > threshold for threshold in THRESHOLDS) - 3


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


def write_record(path, mdac_delay, flash_delays, mdac_offset=3e-3, flash_gain=0.6, outer_delays=None,
                 kick=0.0, dac_error=0.0, margin=MARGIN):
    # outer_delays replace flash_delays for the samples near +-0.5 V; kick moves each plate
    # by its comparator's decision, and dac_error each residue by its digit
    t = np.arange(0, edge(13) + 60e-9, STEP)
    edges = [edge(n) for n in range(14)]
    outer = [n >= 12 for n in range(14)]
    vin = input_at(t, margin)
    columns = [0.9 + vin / 2, 0.9 - vin / 2]
    columns.append(falling_clock(t, edges))
    columns.append(falling_clock(t, [instant + 50e-9 for instant in edges]))
    mdac_held = [input_at([e + mdac_delay], margin)[0] for e in edges]
    residue = held_trace(t, edges, [4 * (v - 0.2 * digit(v)) + dac_error * digit(v) + mdac_offset
                                    for v in mdac_held])
    columns += [0.9 + residue / 2, 0.9 - residue / 2]
    outer_delays = outer_delays or flash_delays
    for k in range(6):
        held = []
        for e, late in zip(edges, outer):
            v = input_at([e + (outer_delays[k] if late else flash_delays[k])], margin)[0]
            held.append(flash_gain * (v - THRESHOLDS[k]) + kick * np.sign(v - THRESHOLDS[k]))
        plates = held_trace(t, edges, held)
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
    assert result["mdac_delay_plus_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["mdac_delay_minus_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["flash1_delay_minus_ns"] == pytest.approx(-0.40, abs=2e-3)
    assert result["flash6_delay_plus_ns"] == pytest.approx(-0.30, abs=2e-3)
    # 0.1 ns at 25.1 mV/ns through zero and at 19.6 mV/ns through -0.5 V, the flash
    # sampling earlier than the MDAC
    assert result["skew_zero_mv"] == pytest.approx(-2.513, abs=0.02)
    assert result["skew_outer_mv"] == pytest.approx(-1.963, abs=0.02)
    assert result["skew_mv"] == pytest.approx(-2.513, abs=0.02)


def test_a_late_flash_gives_a_positive_skew(tmp_path, monkeypatch, capsys):
    delays = [-0.30e-9] * 5 + [0.50e-9]
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    result = figures(capsys)
    assert result["skew_mv"] == pytest.approx(20.11, abs=0.05)
    assert result["skew_outer_mv"] == pytest.approx(15.71, abs=0.05)


def test_a_lag_at_the_outer_threshold_alone_is_the_worst(tmp_path, monkeypatch, capsys):
    delays = [-0.30e-9] * 6
    outer = [-1.50e-9] + [-0.30e-9] * 5
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays, outer_delays=outer)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    result = figures(capsys)
    assert result["skew_zero_mv"] == pytest.approx(0, abs=0.05)
    # 1.2 ns early at 19.6 mV/ns
    assert result["skew_outer_mv"] == pytest.approx(-23.56, abs=0.1)
    assert result["skew_mv"] == pytest.approx(-23.56, abs=0.1)


def test_offsets_gains_kicks_and_dac_steps_do_not_move_the_delays(tmp_path, monkeypatch, capsys):
    delays = [-0.30e-9] * 6
    write_record(tmp_path / "sampling.dat", -0.30e-9, delays, mdac_offset=-20e-3, flash_gain=0.3,
                 kick=2e-3, dac_error=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampling.measure_sampling()
    result = figures(capsys)
    assert result["mdac_delay_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["mdac_delay_plus_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["flash6_delay_plus_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["flash1_delay_minus_ns"] == pytest.approx(-0.30, abs=2e-3)
    assert result["skew_mv"] == pytest.approx(0, abs=0.05)


def test_a_decision_unlike_the_dc_level_fails(tmp_path, monkeypatch):
    # the sine passes +-0.5 V at the instant, so the outer samples stand on the threshold
    write_record(tmp_path / "sampling.dat", -0.30e-9, [-0.30e-9] * 5 + [0.5e-9], margin=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        sampling.measure_sampling()


def test_digits_known_answer():
    assert list(sampling.flash_digits([0.439, -0.439, 0.05, 0.55])) == [2, -2, 0, 3]
    digits = sampling.mdac_digits([0.06, -0.05, 0.01], [0.46, -0.45, 0.01])
    assert list(digits) == [2, -2, 0]
    with pytest.raises(measure.MeasureError):
        sampling.mdac_digits([0.15], [0.46])


def test_level_crossing_known_answer():
    t = np.arange(0, 20e-9, 0.5e-9)
    v = 0.025e9 * (t - 7.3e-9)
    assert sampling.level_crossing(t, v, 8e-9) == pytest.approx(7.3e-9)
    assert sampling.level_crossing(t, v + 0.5, 8e-9, 0.5) == pytest.approx(7.3e-9)
    assert sampling.level_crossing(t, -v - 0.5, 8e-9, -0.5) == pytest.approx(7.3e-9)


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


def test_delays_known_answer():
    # held values 5 mV below the crossing at 25 mV/ns, rising and falling
    assert sampling.sampling_delays([0, 1e-7], [1e-9, 101e-9], [2.5e7, -2.5e7], [-5e-3, 5e-3]) \
        == pytest.approx(0.8e-9)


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
