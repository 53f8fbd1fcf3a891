import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bias_pulse_post.py")
RELEASE = 50e-9
PULSE_START = 1.5e-6
PULSE_END = 1.505e-6
RUNNING = np.array([19.4, 9.7, 9.7, 4.85, 4.85, 4.85, 4.85]) * 1e-6


def write_run(folder, restarts=True, preset_until=2.1e-6, settles_at=1.6e-6, end=3.6e-6, pulses=1):
    time = np.arange(0, end, 2e-9)
    pd = np.where(time < RELEASE, 1.8, 0.0)
    for index in range(pulses):
        start = PULSE_START + index * 0.5e-6
        pd[(time >= start) & (time < start + 5e-9)] = 1.8
    pre = np.where(time < 0.7e-6, 1.8, 0.0)
    if restarts:
        pre[(time >= PULSE_START) & (time < preset_until)] = 1.8

    # every output runs, drops to nothing in the pulse, and comes back at the settling time
    scale = np.ones_like(time)
    scale[time < 0.3e-6] = 0.0
    off = (time >= PULSE_START) & (time < (settles_at if restarts else end + 1))
    scale[off] = 0.0
    columns = [pd, pre] + [current * scale for current in RUNNING]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(os.path.join(folder, "bias_pulse.txt"), table)


def run_post(folder):
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_a_restart_with_a_preset_that_outlasts_the_settling(tmp_path):
    write_run(tmp_path)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["current_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settled_us"] == pytest.approx(0.095, abs=3e-3)
    assert figures["preset_us"] == pytest.approx(0.595, abs=3e-3)
    assert figures["preset_margin_us"] == pytest.approx(0.499, abs=3e-3)


def test_a_preset_shorter_than_the_settling_is_negative(tmp_path):
    write_run(tmp_path, preset_until=1.55e-6)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["preset_margin_us"] < 0


def test_a_reference_that_stays_off_fails_both_figures(tmp_path):
    write_run(tmp_path, restarts=False)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["current_error_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["preset_us"] == 0
    assert figures["preset_margin_us"] < -2


def test_a_short_record_or_a_second_pulse_is_refused(tmp_path):
    write_run(tmp_path, end=3.0e-6)
    assert run_post(tmp_path)[0] != 0
    write_run(tmp_path, pulses=2)
    assert run_post(tmp_path)[0] != 0
