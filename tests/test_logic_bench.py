import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench
import sicapo_measure as measure

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_failures_known_answer():
    assert logic_bench.parse(case("failures_found.txt"), "failures", "failure at ") == 12


def test_reset_known_answer():
    assert logic_bench.parse(case("reset_clean.txt"), "reset_unknowns", "unknown at ") == 0


def test_figure_of_the_other_bench_fails():
    with pytest.raises(measure.MeasureError):
        logic_bench.parse(case("reset_clean.txt"), "failures", "failure at ")


def test_report_lines_of_the_other_bench_fail():
    with pytest.raises(measure.MeasureError):
        logic_bench.parse(case("failures_found.txt"), "failures", "unknown at ")


@pytest.mark.parametrize("name", ["no_figure.txt", "garbled_figure.txt", "stray_line.txt", "twice.txt"])
def test_bad_output_fails(name):
    with pytest.raises(measure.MeasureError):
        logic_bench.parse(case(name), "failures", "failure at ")


def test_empty_output_fails():
    with pytest.raises(measure.MeasureError):
        logic_bench.parse("", "failures", "failure at ")


@pytest.mark.parametrize("bench", ["broken_bench.sv", "fatal_bench.sv"])
def test_failed_compile_or_run_fails(tmp_path, bench):
    with pytest.raises(measure.MeasureError):
        logic_bench.run_bench(str(tmp_path), "failures", f"tests/cases/logic/{bench}", "failure at ")


def test_silent_run_prints_no_figure(tmp_path):
    text = logic_bench.run_bench(str(tmp_path), "failures", "tests/cases/logic/silent_bench.sv", "failure at ")
    with pytest.raises(measure.MeasureError):
        logic_bench.parse(text, "failures", "failure at ")
