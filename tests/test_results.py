# ============================================================================
# test_results.py  Results tables of a sign-off run
# ============================================================================

import pytest

from arosh import results

CASE = "tests/cases/results"


def test_worst_of_a_maximum_in_both_orders():
    row = {"max": 2.5}
    assert results.nearest_bound([1.0, 4.3], row) == 4.3
    assert results.nearest_bound([4.3, 1.0], row) == 4.3


def test_worst_of_a_minimum_in_both_orders():
    row = {"min": 24}
    assert results.nearest_bound([30.7, 38.6], row) == 30.7
    assert results.nearest_bound([38.6, 30.7], row) == 30.7


def test_worst_of_a_window_is_farthest_from_its_centre():
    row = {"min": 6.8, "max": 9.2}
    assert results.nearest_bound([7.1, 8.8, 7.9], row) == 7.1
    assert results.nearest_bound([8.9, 7.2, 8.0], row) == 8.9


def table_rows(text):
    """Cells of each row of a list-table."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows}


def test_characteristics_table(monkeypatch, capsys):
    monkeypatch.chdir(results.Path(__file__).parent.parent)
    assert results.main([f"{CASE}/config.toml", CASE, "--rst"]) == 0
    rows = table_rows(capsys.readouterr().out)
    assert rows["Charge gain"] == ["7.2", "8.1", "8.8", "at least 6.8, at most 9.2", "mV/fC", "E"]
    assert rows["Delay difference, ss_cold only"] == ["", "4.3", "", "at most 2.5", "ns", "S"]


def test_missing_run_fails(monkeypatch):
    monkeypatch.chdir(results.Path(__file__).parent.parent)
    with pytest.raises(FileNotFoundError):
        results.main([f"{CASE}/config.toml", f"{CASE}/nowhere", "--rst"])


def test_garbled_value_fails(monkeypatch):
    monkeypatch.chdir(results.Path(__file__).parent.parent)
    with pytest.raises(ValueError):
        results.main([f"{CASE}/config.toml", "tests/cases/results_garbled", "--rst"])
