import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table

CASES = "tests/cases/results"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def lines_of(text):
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}


def test_rows_come_in_file_order_with_the_included_ones_first():
    rows, corners = results_table.rows_and_corners(f"{CASES}/project.toml")
    assert [row["name"] for row in rows] == ["gain", "error", "sndr", "skew", "wake"]
    assert corners == ["tt", "ss_cold"]


def test_a_row_missed_at_either_corner_says_where():
    lines = lines_of(results_table.table(f"{CASES}/project.toml", results_table.read_values(f"{CASES}/values.csv")))
    assert lines["gain"].endswith("| schematic | missed at ss_cold |")
    assert lines["error"].endswith("| extracted | missed at tt |")
    assert "| 84.9 | 71.5 |" in lines["gain"]


def test_a_stretch_row_says_where_it_is_missed_and_gates_nothing():
    lines = lines_of(results_table.table(f"{CASES}/project.toml", results_table.read_values(f"{CASES}/values.csv")))
    assert lines["wake"].endswith("| schematic | stretch, missed at ss_cold, printed only |")


def test_a_row_with_both_bounds_is_met_inside_them():
    lines = lines_of(results_table.table(f"{CASES}/project.toml", results_table.read_values(f"{CASES}/values.csv")))
    assert "at least -20 and at most 20" in lines["skew"]
    assert lines["skew"].startswith("| skew | at least -20 and at most 20 | mV | -3.5 | -21 |")


def test_the_worst_sample_stands_for_its_corner_and_sets_the_margin():
    lines = lines_of(results_table.table(f"{CASES}/project.toml", results_table.read_values(f"{CASES}/values.csv")))
    assert lines["skew"].endswith("| -1 | schematic, worst of 3 samples | missed at ss_cold |")
    assert "| 84.9 | 71.5 | -0.5 |" in lines["gain"]
    assert "| 0.9 | 0.2 | -0.1 |" in lines["error"]


def test_a_garbled_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.read_values(f"{CASES}/garbled.csv")


def test_a_missing_file_fails():
    with pytest.raises(results_table.TableError):
        results_table.read_values(f"{CASES}/absent.csv")


def test_the_markers_must_be_there_once():
    begin, end = results_table.BEGIN, results_table.END
    assert results_table.replace_between_markers(f"a\n{begin}\nold\n{end}\nb", "new") == f"a\n{begin}\nnew\n{end}\nb"
    with pytest.raises(results_table.TableError):
        results_table.replace_between_markers("no markers", "new")
    with pytest.raises(results_table.TableError):
        results_table.replace_between_markers(f"{begin}{end}{begin}{end}", "new")


def test_crossings_keep_their_own_corners_and_the_rows_that_ran():
    values = results_table.read_values(f"{CASES}/values.csv")
    lines = lines_of(results_table.table(f"{CASES}/project.toml", values, ["ss_cold"], only_run=True))
    assert "tt" not in lines["Row"]
    assert set(lines) == {"Row", "gain", "error", "skew", "wake"}
    assert lines["gain"].endswith("| missed at ss_cold |")
    assert lines["error"].endswith("| met |")


def test_a_model_row_says_so_and_names_its_blocks():
    lines = lines_of(results_table.table(f"{CASES}/project.toml", results_table.read_values(f"{CASES}/values.csv")))
    assert lines["sndr"].endswith("| 57.9 |  | 1.9 | model on layout blocks, worst of 2 samples | met |")
