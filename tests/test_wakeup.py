import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "wakeup_post.py")
PERIOD = 100e-9
RELEASE = 200e-9


def write_run(folder, good_from, valid_at, dv_rises=1):
    time = np.arange(0, 3.2e-6, 1e-9)
    sampling = 100e-9 + PERIOD * np.arange(32)
    ph1e = np.where((time % PERIOD) < 50e-9, 0.0, 1.8)
    ph1e[time < 50e-9] = 0.0
    pd = np.where(time < RELEASE, 1.8, 0.0)
    dv = np.zeros_like(time)
    for rise in range(dv_rises):
        start = RELEASE + valid_at + rise * 400e-9
        dv[(time >= start) & (time < start + (200e-9 if rise < dv_rises - 1 else 1))] = 1.8

    # the code of each sample leaves the register 4.5 periods after its sampling edge
    code = np.zeros(len(time), dtype=int)
    for index, instant in enumerate(sampling):
        after = sampling[sampling > RELEASE]
        value = 767 if instant > RELEASE and list(after).index(instant) >= good_from else 700
        code[time >= instant + 4.5 * PERIOD] = value
    bits = [1.8 * ((code >> bit) & 1) for bit in range(9, -1, -1)]

    columns = [np.full(len(time), 1.1), np.full(len(time), 0.7), ph1e, pd, dv] + bits
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(os.path.join(folder, "wakeup.dat"), table)


def run_post(folder):
    result = subprocess.run([sys.executable, SCRIPT, "hold"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_codes_after_dv_are_counted_only_while_dv_is_high(tmp_path):
    write_run(tmp_path, good_from=5, valid_at=1.0e-6)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(1.05, abs=2e-3)
    assert figures["valid_us"] == pytest.approx(1.0, abs=2e-3)
    assert figures["valid_late_codes"] == 0

    write_run(tmp_path, good_from=5, valid_at=0.3e-6)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["valid_late_codes"] == 5


def test_dv_that_never_rises_or_rises_twice_fails(tmp_path):
    write_run(tmp_path, good_from=5, valid_at=5e-6)
    assert run_post(tmp_path)[0] != 0
    write_run(tmp_path, good_from=5, valid_at=1.0e-6, dv_rises=2)
    assert run_post(tmp_path)[0] != 0


def test_missing_run_fails(tmp_path):
    assert run_post(tmp_path)[0] != 0
