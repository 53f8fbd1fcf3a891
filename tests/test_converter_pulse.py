import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter_pulse_bench as bench
from sicapo_measure import MeasureError

PERIOD = 100e-9
PULSE_START = 1.5e-6
PULSE_END = 1.505e-6
VALID = 3.25e-6


def record(end=5.0e-6, valid=VALID, valid_fall=None):
    time = np.arange(0, end, 0.5e-9)
    ph1e = np.where((time % PERIOD) < 50e-9, 0.0, 1.8)
    ph1e[time < 50e-9] = 0.0
    pd = np.where((time < 50e-9) | ((time >= PULSE_START) & (time < PULSE_END)), 1.8, 0.0)
    dv = np.where(time >= valid, 1.8, 0.0)
    if valid_fall is not None:
        dv[time >= valid_fall] = 0.0
    return time, {"ph1e": ph1e, "pd": pd, "dv": dv}


def test_picks_the_codes_read_while_dv_is_high():
    time, data = record()
    pulse_end, valid, edges = bench.pick_samples(time, data, 16)
    assert pulse_end == pytest.approx(PULSE_END, abs=1e-9)
    assert valid == pytest.approx(VALID, abs=1e-9)
    assert len(edges) == 16
    assert edges[0] == pytest.approx(2.8e-6, abs=1e-9)
    assert np.diff(edges) == pytest.approx(np.full(15, PERIOD), abs=1e-9)


def test_dv_before_the_pulse_is_ignored():
    time, data = record()
    data["dv"][(time > 1.0e-6) & (time < PULSE_START)] = 1.8
    assert bench.pick_samples(time, data, 16)[1] == pytest.approx(VALID, abs=1e-9)


@pytest.mark.parametrize("case", [{"valid": 6e-6}, {"valid_fall": 4e-6}, {"end": 4.7e-6}])
def test_missing_rise_fall_or_short_record_fails(case):
    time, data = record(**case)
    with pytest.raises(MeasureError):
        bench.pick_samples(time, data, 16)
