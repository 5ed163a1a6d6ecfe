"""Worst values of the datasheet's result tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402


def entries(*rows):
    return [{"row": row, "where": where, "value": value} for row, where, value in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_samples_in_both_orders(order):
    values = entries(("decision_time", "slow vcm=0.6 sample 1", "2.5"), ("decision_time", "slow vcm=0.6 sample 2", "2.9"))
    values = values[::order]
    assert results.worst(values, "decision_time", "slow", "", "max") == 2.9
    assert results.worst(values, "decision_time", "slow", "", "min") == 2.5


def test_condition_and_corner_are_whole_words():
    values = entries(("noise", "tt vcm=0.6", "0.3"), ("noise", "tt vcm=0.15", "0.8"), ("noise", "fast vcm=0.6", "0.9"))
    assert results.worst(values, "noise", "tt", "vcm=0.6", "max") == 0.3
    assert results.worst(values, "noise", "tt", "vcm=0.15", "max") == 0.8
    assert results.worst(values, "noise", "slow", "vcm=0.6", "max") is None


def test_sigma_place_with_a_comma():
    values = entries(("offset_sigma", "fast vcm=0.15, sigma of 30 samples", "4.5"))
    assert results.worst(values, "offset_sigma", "fast", "vcm=0.15", "max") == 4.5


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        results.worst(entries(("sndr", "tt sample 1", "n/a")), "sndr", "tt", "", "min")


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        results.read_values(path)
