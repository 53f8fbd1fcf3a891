import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import core_residue_levels as levels
import core_residue_post as post
import residue_levels
import residue_post
import sicapo_measure as measure


def test_levels_follow_their_mirrors_and_keep_clear_of_thresholds():
    sequence = levels.levels()
    assert all(sequence[i + 1] == -sequence[i] for i in range(0, len(sequence), 2))
    distances = [abs(level - threshold) for level in sequence for threshold in residue_levels.THRESHOLDS]
    assert min(distances) >= 0.0125 - 1e-12


def test_levels_cover_every_digit():
    assert {residue_post.ideal_digit(level) for level in levels.levels()} == set(range(-3, 4))


def test_digit_lines_in_the_amplify_phase():
    # 0.3125 V lies above the comparators at -0.5, -0.3, -0.1, 0.1 and 0.3 V, below 0.5 V
    index = levels.levels().index(0.3125)
    middle = levels.sampling_edge(index) + 20e-9
    for comparator, above in enumerate([True, True, True, True, True, False]):
        for kind, expected in (("p", above), ("n", not above), ("pb", not above), ("nb", above)):
            points = levels.line_points(comparator, kind)
            level = _level_at(points, middle)
            assert level == ("{vdd}" if expected else "0"), (comparator, kind)


def test_digit_lines_idle_while_sampling():
    sampling = levels.sampling_edge(3) - 10e-9
    for comparator in range(6):
        for kind in ("p", "n"):
            assert _level_at(levels.line_points(comparator, kind), sampling) == "0"
        for kind in ("pb", "nb"):
            assert _level_at(levels.line_points(comparator, kind), sampling) == "{vdd}"


def _level_at(points, instant):
    value = points[0][1]
    for time, level in points:
        if time <= instant:
            value = level
    return value


def _record(residue_error):
    # ideal phases and a residue off by residue_error x 4 at every level
    period = residue_levels.PERIOD
    time = np.arange(0, levels.sampling_edge(len(levels.levels())) + period, 0.25e-9)
    phase = np.mod(time, period)
    ph1e = np.where((phase > 51e-9) & (phase < 99.9e-9), 1.8, 0.0)
    ph2e = np.where((phase > 2e-9) & (phase < 48.9e-9), 1.8, 0.0)
    difference = np.zeros_like(time)
    residue = np.zeros_like(time)
    for index, level in enumerate(levels.levels()):
        edge = levels.sampling_edge(index)
        difference[(time > edge - 90e-9) & (time <= edge + 10e-9)] = level
        digit = residue_post.ideal_digit(level)
        residue[(time > edge) & (time <= edge + period)] = 4 * level - digit * 0.8 + 4 * residue_error[index]
    return time, {
        "inp": 0.9 + difference / 2, "inn": 0.9 - difference / 2, "ph1e": ph1e, "ph2e": ph2e,
        "o1p": 0.9 + residue / 2, "o1n": 0.9 - residue / 2,
        "vrefp": np.full_like(time, 1.3), "vrefn": np.full_like(time, 0.5),
    }


def test_error_known_answer():
    count = len(levels.levels())
    time, data = _record(np.full(count, 0.0004))
    _, _, errors = post.core_errors(time, data)
    assert errors == pytest.approx(np.full(count, 0.0004), abs=2e-6)


def test_error_sign_follows_the_residue():
    count = len(levels.levels())
    time, data = _record(np.full(count, -0.0004))
    _, _, errors = post.core_errors(time, data)
    assert np.all(errors < -0.0003)


def test_worst_error_in_either_order():
    count = len(levels.levels())
    first = np.zeros(count)
    first[1] = 0.001
    first[9] = 0.0002
    last = np.zeros(count)
    last[1] = 0.0002
    last[9] = -0.001
    for pattern in (first, last):
        time, data = _record(pattern)
        _, _, errors = post.core_errors(time, data)
        assert np.max(np.abs(errors)) == pytest.approx(0.001, abs=2e-6)


def test_short_record_fails():
    count = len(levels.levels())
    time, data = _record(np.zeros(count))
    cut = time < levels.sampling_edge(count - 2)
    with pytest.raises(measure.MeasureError):
        post.core_errors(time[cut], {name: values[cut] for name, values in data.items()})


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.measure_core_residue()


def test_residue_is_read_just_before_the_early_phase_falls():
    time = np.linspace(0, 300e-9, 3001)
    early = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    data = {"ph2e": early}
    samples = np.array([20e-9, 120e-9])
    ends = residue_post.amplify_ends(time, data, samples)
    assert ends == pytest.approx([50e-9 - residue_post.READ_AHEAD, 150e-9 - residue_post.READ_AHEAD], abs=0.2e-9)
    assert residue_post.READ_AHEAD == pytest.approx(1e-9)


def test_residue_levels_span_every_digit_range_clear_of_thresholds():
    sequence = residue_levels.residue_levels()
    assert sequence[0] == 0.0
    assert all(sequence[i + 1] == -sequence[i] for i in range(1, len(sequence), 2))
    distances = [abs(level - threshold) for level in sequence for threshold in residue_levels.THRESHOLDS]
    assert min(distances) >= 0.0125 - 1e-12
    for digit in range(-3, 4):
        assert sum(residue_post.ideal_digit(level) == digit for level in sequence) == 3


def test_residue_probes_and_record_end():
    probes = residue_levels.probes()
    assert len(probes) == 12
    assert all(abs(abs(probe - threshold) - 0.005) < 1e-12 for probe, threshold
               in zip(probes, np.repeat(residue_levels.THRESHOLDS, 2)))
    assert residue_levels.record_end(residue_levels.levels()) == pytest.approx(4.6e-6)
