import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import linearity
import sicapo_measure as measure

POINTS = 1 << 17
CYCLES = 12347


def quantise(levels, transitions):
    return np.searchsorted(transitions, levels)


def sine():
    return 1.02 * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS + 0.1)


def test_uniform_quantiser_has_flat_dnl_and_inl():
    transitions = np.linspace(-1, 1, 1025)[1:-1]
    dnl, inl = linearity.sine_histogram(quantise(sine(), transitions))
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_wide_code_shows_its_width_and_sign():
    step = 2 / 1024
    transitions = np.linspace(-1, 1, 1025)[1:-1].copy()
    transitions[600:] += 0.5 * step
    transitions[601:] -= 0.5 * step
    dnl, inl = linearity.sine_histogram(quantise(sine(), transitions))
    assert dnl[599] == pytest.approx(0.5, abs=0.1)
    assert dnl[600] == pytest.approx(-0.5, abs=0.1)
    assert inl[600] == pytest.approx(0.5, abs=0.1)
    assert np.max(np.abs(np.delete(dnl, [599, 600]))) < 0.1


def test_short_record_or_missing_end_codes_fail():
    transitions = np.linspace(-1, 1, 1025)[1:-1]
    with pytest.raises(measure.MeasureError):
        linearity.sine_histogram(quantise(sine()[:1000], transitions))
    with pytest.raises(measure.MeasureError):
        linearity.sine_histogram(quantise(0.9 * sine(), transitions))
