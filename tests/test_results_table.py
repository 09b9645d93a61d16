"""Tests of the results rows that the README and the datasheet share."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

FLOOR = {"name": "window_low", "min": 4.8}
CEILING = {"name": "window_high", "max": 5.25}


@pytest.mark.parametrize("first, second", [(4.85, 4.95), (4.95, 4.85)])
def test_worst_is_the_least_of_a_min_row(first, second):
    found = {"tt vref=1.176": first, "tt vref=1.224": second, "ss_cold": 4.9, "ss_hot": 5.0, "ff_hot": 4.81}
    assert results_table.corner_cells(FLOOR, found) == (["4.85 (2 runs)", "4.9", "5", "4.81"], "met")


@pytest.mark.parametrize("first, second", [(5.1, 5.3), (5.3, 5.1)])
def test_worst_is_the_largest_of_a_max_row(first, second):
    found = {"tt": 5.0, "ss_cold sample 1": first, "ss_cold sample 2": second, "ss_hot": 5.2, "ff_hot": 5.0}
    assert results_table.corner_cells(CEILING, found) == (["5", "5.3 (2 runs)", "5.2", "5"], "missed")


def test_a_missing_corner_is_not_measured():
    found = {"tt": 5.3, "ss_cold": 5.0, "ff_hot": 5.0}
    assert results_table.corner_cells(CEILING, found) == (["5.3", "5", "not measured", "5"], "not measured")


def test_corners_that_do_not_apply_stay_empty():
    typical = {"name": "supply_current", "max": 150, "corners": ["tt"]}
    assert results_table.corner_cells(typical, {}) == (["not measured", "", "", ""], "not measured")
    assert results_table.corner_cells(typical, {"tt": 120.5}) == (["120.5", "", "", ""], "met")
    samples = {"name": "mismatch", "max": 5.5, "samples": 8}
    assert results_table.corner_cells(samples, {"tt sample 1": 5.2}) == (["5.2", "", "", ""], "met")


def test_a_stretch_row_says_so():
    stretch = {"name": "isolation_stretch", "min": 25, "stretch": True}
    found = {"tt": 23.4, "ss_cold": 26, "ss_hot": 26, "ff_hot": 30}
    assert results_table.corner_cells(stretch, found)[1] == "missed (stretch)"


def test_rows_from_a_values_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    body = results_table.result_rows(ROOT / "tests" / "cases" / "results_values.csv")
    assert len(body) == len(results_table.rows())
    records = {record[0]: record for record in body}
    assert records["isolation"] == ["isolation", "at least 20 dB", "23.46", "19.9", "not measured", "24",
                                    "extracted core", "not measured"]
    assert records["regulation_window_low"][2:4] == ["4.85 (2 runs)", "4.9"]
