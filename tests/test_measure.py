import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sicapo_measure as measure


def test_code_error_known_answer():
    inputs = np.array([-1.0, -1.0, 1.0, 1.0])
    codes = np.array([0, 2, 10, 12])
    assert measure.code_error_lsb(inputs, codes) == pytest.approx(1.0)


def test_code_error_doubles_with_the_error():
    inputs = np.array([-1.0, -1.0, 1.0, 1.0])
    codes = np.array([-1, 3, 9, 13])
    assert measure.code_error_lsb(inputs, codes) == pytest.approx(2.0)


def test_code_error_ignores_gain_and_offset():
    inputs = np.linspace(-0.7, 0.7, 16)
    assert measure.code_error_lsb(inputs, 512 + 640 * inputs) == pytest.approx(0, abs=1e-9)
    assert measure.code_error_lsb(inputs, 300 + 1280 * inputs) == pytest.approx(0, abs=1e-9)


def test_code_error_takes_the_worst_sample_in_either_order():
    inputs = np.linspace(-0.7, 0.7, 16)
    codes = 512 + 640 * inputs
    early = codes.copy()
    early[2] += 3
    early[12] -= 1
    late = codes.copy()
    late[2] -= 1
    late[12] += 3
    assert measure.code_error_lsb(inputs, early) > 2.5
    assert measure.code_error_lsb(inputs, late) > 2.5


def test_code_error_rejects_short_or_unequal_records():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([0.1, 0.2], [1, 2])
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([0.1, 0.2, 0.3], [1, 2])


def test_codes_falling_with_the_input_fail():
    inputs = np.linspace(-0.7, 0.7, 16)
    with pytest.raises(measure.MeasureError):
        measure.fitted_gain(inputs, 512 - 640 * inputs)


def test_fitted_gain_known_answer():
    inputs = np.linspace(-0.7, 0.7, 16)
    assert measure.fitted_gain(inputs, 512 + 320 * inputs) == pytest.approx(320)


def test_sndr_known_answer():
    n = np.arange(16)
    codes = np.sin(2 * np.pi * 3 * n / 16) + 0.1 * np.sin(2 * np.pi * 5 * n / 16)
    assert measure.sndr_db(codes, 3) == pytest.approx(20.0, abs=1e-6)
    codes = np.sin(2 * np.pi * 3 * n / 16) + 0.2 * np.sin(2 * np.pi * 5 * n / 16)
    assert measure.sndr_db(codes, 3) == pytest.approx(13.979, abs=1e-3)


def test_sndr_uses_the_named_bin():
    n = np.arange(16)
    codes = 0.1 * np.sin(2 * np.pi * 3 * n / 16) + np.sin(2 * np.pi * 5 * n / 16)
    assert measure.sndr_db(codes, 3) == pytest.approx(-20.0, abs=1e-6)


def test_sndr_rejects_a_tone_above_half_the_rate():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.zeros(16), 9)


def test_edges_are_found_on_their_own_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert measure.rising_edges(time, clock) == pytest.approx([0.5, 4.5])
    assert measure.falling_edges(time, clock) == pytest.approx([2.5])


def test_codes_read_most_significant_bit_first():
    time = np.array([0.0, 1.0])
    high = np.array([1.8, 1.8])
    low = np.array([0.0, 0.0])
    assert list(measure.codes_at(time, [high, low, low], [0.5])) == [4]
    assert list(measure.codes_at(time, [low, low, high], [0.5])) == [1]


def test_codes_between_levels_fail():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, [np.array([0.0, 1.8])], [0.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    time, data = measure.read_columns(path, ["a", "b"])
    assert list(time) == [0, 1]
    assert list(data["a"]) == [1, 3]
    assert list(data["b"]) == [2, 4]


def test_figures_must_be_finite(capsys):
    measure.print_figure("power_mw", 4.25)
    assert capsys.readouterr().out == "power_mw = 4.25\n"
    with pytest.raises(measure.MeasureError):
        measure.print_figure("power_mw", math.nan)


def test_worst_in_either_order():
    assert measure.worst([0.8, 3.5]) == 3.5
    assert measure.worst([3.5, 0.8]) == 3.5


def test_worst_needs_finite_values():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])


def test_numbers_are_read_in_order(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("1.5e-06 8e-07\n")
    assert measure.read_numbers(path, 2) == [1.5e-06, 8e-07]


def test_numbers_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "currents.txt"
    with pytest.raises(measure.MeasureError):
        measure.read_numbers(path, 2)
    path.write_text("1.5e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.read_numbers(path, 2)
    path.write_text("1.5e-06 $&clock_low\n")
    with pytest.raises(measure.MeasureError):
        measure.read_numbers(path, 2)


def test_sndr_counts_the_half_rate_bin_once():
    n = np.arange(16)
    codes = np.sin(2 * np.pi * 3 * n / 16) + 0.1 * np.cos(np.pi * n)
    assert measure.sndr_db(codes, 3) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1e-6)


def test_sfdr_takes_the_largest_spur():
    n = np.arange(64)
    codes = np.sin(2 * np.pi * 5 * n / 64) + 0.01 * np.sin(2 * np.pi * 10 * n / 64) \
        + 0.03 * np.sin(2 * np.pi * 15 * n / 64)
    assert measure.sfdr_db(codes, 5) == pytest.approx(30.458, abs=1e-3)
    assert measure.sndr_db(codes, 5) == pytest.approx(10 * np.log10(1 / (0.01**2 + 0.03**2)), abs=1e-6)


def test_spectrum_of_an_empty_or_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(np.zeros(64), 5)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(np.array([0.0, 1.0, np.nan, 2.0, 1.0, 0.0, 1.0, 2.0]), 1)
