import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sicapo_measure as measure
import sicapo_model_run as model

IDEAL = os.path.join(os.path.dirname(__file__), "..", "model", "ideal_parameters.txt")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def parameters(tmp_path, **changes):
    lines = open(IDEAL).read().split("\n")[:-1]
    values = dict(line.split() for line in lines)
    values.update({name: str(value) for name, value in changes.items()})
    path = tmp_path / "parameters.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return str(path)


def ideal_codes(inputs):
    return np.clip(np.floor(np.asarray(inputs) / measure.LSB) + 512, 0, 1023)


def test_ideal_model_is_the_ideal_quantiser(tmp_path):
    inputs = np.array([-1.2, -0.8, -0.5003, -0.0007, 0.0007, 0.1001, 0.4003, 0.7999, 1.2])
    codes = model.run(str(tmp_path), parameters(tmp_path), inputs, np.zeros(len(inputs)))
    assert list(codes) == list(ideal_codes(inputs))


def test_ideal_sine_gives_the_quantisation_limit(tmp_path):
    inputs, slopes = model.sine(1024, 245, 0.8 * 10 ** (-1 / 20), 0.3)
    codes = model.run(str(tmp_path), parameters(tmp_path), inputs, slopes)
    assert measure.sndr_db(codes, 245) == pytest.approx(60.96, abs=0.3)


def test_front_gain_error_and_offset_move_the_codes(tmp_path):
    inputs = np.array([0.0503, 0.0503])
    half = model.run(str(tmp_path), parameters(tmp_path, front_gain=0.5), inputs, np.zeros(2))
    assert list(half) == list(ideal_codes(inputs / 2))
    raised = model.run(str(tmp_path), parameters(tmp_path, front_offset_0=0.04), inputs, np.zeros(2))
    assert list(raised) == list(ideal_codes(inputs + 0.01))


def test_sampling_lag_follows_the_slope(tmp_path):
    inputs = np.array([0.01, 0.01])
    slopes = np.array([5e6, 5e6])
    codes = model.run(str(tmp_path), parameters(tmp_path, mdac_tau=1e-9), inputs, slopes)
    assert list(codes) == list(ideal_codes(inputs - 5e-3))


def test_noise_is_drawn_only_when_asked(tmp_path):
    inputs = np.full(64, 0.1003)
    path = parameters(tmp_path, front_ktc=2e-3)
    quiet = model.run(str(tmp_path), path, inputs, np.zeros(64))
    noisy = model.run(str(tmp_path), path, inputs, np.zeros(64), noise_seed=1)
    again = model.run(str(tmp_path), path, inputs, np.zeros(64), noise_seed=1)
    assert len(set(quiet)) == 1
    assert len(set(noisy)) > 3
    assert list(noisy) == list(again)


def test_missing_or_unknown_parameters_fail(tmp_path):
    lines = open(IDEAL).read().split("\n")[:-1]
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in lines[1:]))
    with pytest.raises(measure.MeasureError):
        model.run(str(tmp_path), str(short), [0.1], [0.0])
    unknown = tmp_path / "unknown.txt"
    unknown.write_text("".join(line + "\n" for line in lines[1:]) + "front_gian 1\n")
    with pytest.raises(measure.MeasureError):
        model.run(str(tmp_path), str(unknown), [0.1], [0.0])
    with pytest.raises(measure.MeasureError):
        model.run(str(tmp_path), str(tmp_path / "absent.txt"), [0.1], [0.0])


def test_capacitor_draw_needs_a_mismatch_seed(tmp_path):
    inputs = np.linspace(-0.7, 0.7, 64) + 0.0003
    path = parameters(tmp_path, stage_cap_sigma=0.02, half_cap_sigma=0.02)
    nominal = model.run(str(tmp_path), path, inputs, np.zeros(64))
    drawn = model.run(str(tmp_path), path, inputs, np.zeros(64), mismatch_seed=3)
    assert list(nominal) == list(ideal_codes(inputs))
    assert np.any(drawn != nominal)
