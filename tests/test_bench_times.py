import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times


def write_run(spec, bench, run, logs, start=1000.0, end=1600.0):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    for index, path in enumerate(sorted(folder.iterdir())):
        stamp = start if index == 0 else end
        os.utime(path, (stamp, stamp))
    return folder


def analysis(seconds):
    return f"Circuit: x\nTotal analysis time (seconds) = {seconds}\n"


def test_a_run_sums_the_analysis_times_of_its_decks(tmp_path):
    folder = write_run(tmp_path, "converter", "tt", {"converter.log": analysis(600), "sampling.log": analysis(120),
                                                      "run.log": "code_error_lsb = 0.5\n"})
    assert bench_times.run_seconds(folder) == pytest.approx(720)


def test_minutes_span_the_runs_of_a_bench(tmp_path):
    write_run(tmp_path, "residue", "tt", {"run.log": analysis(540)})
    write_run(tmp_path, "residue", "ss_cold", {"run.log": analysis(660)})
    wall = tmp_path / "wall.txt"
    wall.write_text("1500\n")
    text = bench_times.table([("sicapo", str(tmp_path))], str(wall))
    assert "| sicapo | residue | 2 | 9.0 to 11.0 |" in text
    assert "25.0 minutes of wall time" in text
    assert "20 CPU minutes" in text


def test_a_bench_without_ngspice_is_timed_by_its_folder(tmp_path):
    write_run(tmp_path, "flow", "tt", {"run.log": "setup_slack_ns = 9\n", "flow.log": "done\n"}, 0.0, 300.0)
    wall = tmp_path / "wall.txt"
    wall.write_text("60")
    assert "| sicapo | flow | 1 | 5.0 (wall) |" in bench_times.table([("sicapo", str(tmp_path))], str(wall))


def test_a_run_without_its_time_among_timed_runs_fails(tmp_path):
    write_run(tmp_path, "wakeup", "tt", {"run.log": analysis(300)})
    write_run(tmp_path, "wakeup", "ff_hot", {"run.log": "wake_us = 1\n"})
    wall = tmp_path / "wall.txt"
    wall.write_text("60")
    with pytest.raises(bench_times.TimesError):
        bench_times.table([("sicapo", str(tmp_path))], str(wall))


def test_garbled_times_and_missing_inputs_fail(tmp_path):
    write_run(tmp_path, "bias", "tt", {"run.log": "Total analysis time (seconds) = 1.2.3\n"})
    with pytest.raises(bench_times.TimesError):
        bench_times.run_seconds(tmp_path / "bias" / "tt")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_runs(str(tmp_path / "absent"))
    (tmp_path / "bias" / "tt" / "run.log").write_text(analysis(6))
    with pytest.raises(bench_times.TimesError):
        bench_times.table([("sicapo", str(tmp_path))], str(tmp_path / "no_wall.txt"))
