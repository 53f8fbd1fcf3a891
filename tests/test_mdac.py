import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mdac_mismatch_post as mdac
from sicapo_measure import MeasureError

LEVELS = [0.0, -0.1, 0.1, 0.0]


def test_gain_and_offset_known_answer():
    inputs = np.array(LEVELS)
    gain_error, offset, misfit = mdac.gain_and_offset(inputs, 4.02 * inputs + 0.004)
    assert gain_error == pytest.approx(0.5, abs=1e-9)
    assert offset == pytest.approx(0.001, abs=1e-12)
    assert misfit == pytest.approx(0, abs=1e-12)


def test_gain_and_offset_signs():
    inputs = np.array(LEVELS)
    gain_error, offset, _ = mdac.gain_and_offset(inputs, 3.98 * inputs - 0.002)
    assert gain_error == pytest.approx(-0.5, abs=1e-9)
    assert offset == pytest.approx(-0.0005, abs=1e-12)


def test_gain_and_offset_ignore_the_order_of_the_levels():
    inputs = np.array(LEVELS)
    residues = 4.01 * inputs + 0.001
    forward = mdac.gain_and_offset(inputs, residues)
    backward = mdac.gain_and_offset(inputs[::-1], residues[::-1])
    assert np.allclose(forward, backward)


def test_misfit_sees_a_bent_transfer():
    inputs = np.array(LEVELS)
    residues = 4 * inputs - 0.02 * inputs ** 2 / 0.01
    _, _, misfit = mdac.gain_and_offset(inputs, residues)
    assert misfit > 1e-4


def test_gain_and_offset_reject_bad_records():
    with pytest.raises(MeasureError):
        mdac.gain_and_offset([0.1, 0.1, 0.1], [0.4, 0.4, 0.4])
    with pytest.raises(MeasureError):
        mdac.gain_and_offset([0.0, 0.1], [0.0])
    with pytest.raises(MeasureError):
        mdac.gain_and_offset([-0.1, 0.1], [0.4, -0.4])


def record(kick=0.005, samples=4):
    # sampling edges of PH1E at 1.2 us + n x 100 ns; PH2E high from 1.5 ns after each
    # for 49 ns; the residue settles to 4 x input and is kicked as PH2E falls
    time = np.arange(0, 1.2e-6 + samples * 100e-9, 0.05e-9)
    inputs = np.zeros_like(time)
    ph1e = np.zeros_like(time)
    ph2e = np.zeros_like(time)
    residue = np.zeros_like(time)
    for n in range(13 + samples):
        edge = n * 100e-9
        level = LEVELS[n - 12] if 12 <= n < 12 + len(LEVELS) else 0.0
        ph1e[(time > edge - 45e-9) & (time <= edge)] = 1.8
        inputs[(time > edge - 90e-9) & (time <= edge + 10e-9)] = level
        amplify = (time > edge + 1.5e-9) & (time <= edge + 50.5e-9)
        ph2e[amplify] = 1.8
        residue[amplify] = 4 * level
        residue[(time > edge + 50.5e-9) & (time <= edge + 52e-9)] = 4 * level + kick
    return time, {"inp": 0.9 + inputs / 2, "inn": 0.9 - inputs / 2, "ph1e": ph1e,
                  "ph2e": ph2e, "o1p": 0.9 + residue / 2, "o1n": 0.9 - residue / 2}


def test_residue_is_read_before_the_kick_of_the_next_stage():
    time, data = record()
    inputs, residues = mdac.residues_at_samples(time, data)
    assert np.allclose(inputs, LEVELS, atol=1e-9)
    assert np.allclose(residues, 4 * np.array(LEVELS), atol=1e-9)


def test_a_short_record_fails():
    time, data = record(samples=2)
    with pytest.raises(MeasureError):
        mdac.residues_at_samples(time, data)
