import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plates_post as plates
import sicapo_measure as measure


def test_reset_residue_is_read_before_the_edge():
    time = np.array([0.0, 9.0e-9, 9.6e-9, 10.0e-9, 11.0e-9])
    data = {
        "vcm": np.full(5, 0.9),
        "a": np.array([1.5, 0.9004, 0.9004, 0.85, 0.85]),
        "b": np.array([0.3, 0.8998, 0.8998, 0.85, 0.85]),
    }
    # 0.5 ns before the edge at 10 ns the plates are 0.4 mV and 0.2 mV from VCM
    assert plates.reset_residue(time, data, ["a", "b"], np.array([10e-9])) == pytest.approx(4e-4)
    assert plates.reset_residue(time, data, ["b", "a"], np.array([10e-9])) == pytest.approx(4e-4)


def test_threshold_error_known_answer():
    # 5/16 of 2 mV of unsettled plates and 0.5 V x 1 mV / 0.8 V of the short's residue
    error = plates.threshold_error([1e-3], [1e-3], [1e-3], [0.8], 5 / 16, 0.5)
    assert error == pytest.approx(0.625e-3 + 0.625e-3)


def test_threshold_error_takes_the_worst_edge_in_either_order():
    small = ([0.1e-3], [0.1e-3], [0.1e-3], [0.8])
    large = ([2e-3], [1e-3], [-2e-3], [-0.8])
    both = [a + b for a, b in zip(small, large)]
    reverse = [b + a for a, b in zip(small, large)]
    expected = 0.25 * 3e-3 + 0.4 * 2e-3 / 0.8
    assert plates.threshold_error(*both, 0.25, 0.4) == pytest.approx(expected)
    assert plates.threshold_error(*reverse, 0.25, 0.4) == pytest.approx(expected)


def test_threshold_error_needs_a_full_scale_input():
    with pytest.raises(measure.MeasureError):
        plates.threshold_error([0.0], [0.0], [1e-4], [0.01], 0.25, 0.4)


def test_latch_edges_pair_with_the_sampling_edge_before_them():
    edges = np.array([1.0, 2.0, 3.0])
    assert list(plates.previous(edges, np.array([1.5, 3.2]))) == [1.0, 3.0]
    with pytest.raises(measure.MeasureError):
        plates.previous(edges, np.array([0.5]))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        plates.measure_plates()


def test_record_with_a_missing_column_fails(tmp_path, monkeypatch):
    columns = len(plates.COLUMNS) - 1
    row = " ".join(["0 0.9"] * columns)
    (tmp_path / "plates.dat").write_text(row + "\n" + row.replace("0 0.9", "1e-9 0.9") + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        plates.measure_plates()
