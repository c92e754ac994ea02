import numpy as np
import pytest

from ovafront.errors import InputError
from ovafront.worst import band_worst, worst


@pytest.mark.parametrize("values", [{"tt": 1.2, "ss": 0.8}, {"ss": 0.8, "tt": 1.2}])
def test_lower_limit_picks_smallest(values):
    assert worst(values, "min") == ("ss", 0.8)


@pytest.mark.parametrize("values", [{"tt": 1.2, "ss": 0.8}, {"ss": 0.8, "tt": 1.2}])
def test_upper_limit_picks_largest(values):
    assert worst(values, "max") == ("tt", 1.2)


@pytest.mark.parametrize("pairs", [[("a", -3.0), ("b", 2.0)], [("b", 2.0), ("a", -3.0)]])
def test_sequence_of_pairs(pairs):
    assert worst(pairs, "min") == ("a", -3.0)
    assert worst(pairs, "max") == ("b", 2.0)


def test_single_value():
    assert worst({"only": 0.5}, "max") == ("only", 0.5)


@pytest.mark.parametrize("values, limit", [
    ({}, "min"),
    ([], "max"),
    ({"a": 1.0, "b": float("nan")}, "min"),
    ({"a": 1.0}, "lower"),
    ({"a": 1.0}, None),
    ({"a": "1.0"}, "min"),
    ([("a", 1.0), ("a", 2.0)], "min"),
    ([("a", 1.0, 2.0)], "min"),
])
def test_bad_input(values, limit):
    with pytest.raises(InputError):
        worst(values, limit)


FREQ = np.array([1e9, 2e9, 3e9, 4e9, 5e9])


@pytest.mark.parametrize("values, expected_min, expected_max", [
    ([9.0, 1.5, 2.5, 3.5, 0.1], (2e9, 1.5), (4e9, 3.5)),
    ([0.1, 3.5, 2.5, 1.5, 9.0], (4e9, 1.5), (2e9, 3.5)),
])
def test_band_worst_looks_only_inside(values, expected_min, expected_max):
    assert band_worst(FREQ, values, 2e9, 4e9, "min") == expected_min
    assert band_worst(FREQ, values, 2e9, 4e9, "max") == expected_max


def test_band_without_points():
    with pytest.raises(InputError, match="no frequency point"):
        band_worst(FREQ, np.ones(5), 2.2e9, 2.8e9, "min")


@pytest.mark.parametrize("freq, values, f_low, f_high", [
    (FREQ, np.ones(4), 1e9, 5e9),
    (FREQ, [1, 1, np.nan, 1, 1], 1e9, 5e9),
    (FREQ, np.ones(5), 4e9, 2e9),
    ([], [], 1e9, 5e9),
])
def test_band_bad_input(freq, values, f_low, f_high):
    with pytest.raises(InputError):
        band_worst(freq, values, f_low, f_high, "min")
