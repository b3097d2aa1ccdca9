import math

import numpy as np
import pytest

from trenva_trim.measure import (
    MeasurementError,
    codes_to_widen,
    residual_lsb,
    residual_on_codes,
    trim_window,
)

GAIN = 275e-6
U = 0.1
CODES = np.arange(32)


def zero_at(place, u=U):
    # slopes of the trim law whose zero lies at the fractional code place
    return GAIN * np.log((1 + place * u) / (1 + CODES * u))


def measured(slopes, codes):
    return {int(code): float(slopes[code]) for code in codes}


# window

@pytest.mark.parametrize(
    "code, expected",
    [
        (11, [0, 8, 9, 10, 11, 12, 13, 14, 31]),
        (2, [0, 1, 2, 3, 4, 5, 31]),
        (0, [0, 1, 2, 3, 31]),
        (31, [0, 28, 29, 30, 31]),
        (29, [0, 26, 27, 28, 29, 30, 31]),
    ],
)
def test_window_about_the_code_with_both_ends(code, expected):
    assert trim_window(code, 3, 0, 31) == expected


def test_window_reach():
    assert trim_window(16, 1, 0, 31) == [0, 15, 16, 17, 31]
    assert trim_window(16, 0, 0, 31) == [0, 16, 31]


@pytest.mark.parametrize(
    "code, reach, first, last, message",
    [
        (32, 3, 0, 31, "outside"),
        (-1, 3, 0, 31, "outside"),
        (11.0, 3, 0, 31, "whole number"),
        (True, 3, 0, 31, "whole number"),
        ("11", 3, 0, 31, "whole number"),
        (11, -1, 0, 31, "reach"),
        (11, 1.5, 0, 31, "reach"),
        (11, 3, 31, 0, "empty"),
    ],
)
def test_window_bad_input(code, reach, first, last, message):
    with pytest.raises(MeasurementError, match=message):
        trim_window(code, reach, first, last)


# widening

def test_zero_inside_the_window_needs_nothing():
    for place in (8.2, 11.3, 11.7, 13.9):
        slopes = zero_at(place)
        assert codes_to_widen(measured(slopes, trim_window(11, 3, 0, 31)), U, 0, 31) == []


def test_zero_above_the_window():
    # the law's slopes put the zero at 20.4 exactly on the scale ln(1 + c·u)
    slopes = zero_at(20.4)
    window = measured(slopes, trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, U, 0, 31) == [19, 20, 21]

    wider = measured(slopes, [*window, 19, 20, 21])
    assert codes_to_widen(wider, U, 0, 31) == []
    assert codes_to_widen(measured(slopes, trim_window(9, 3, 0, 31)), U, 0, 31) == [19, 20, 21]


def test_zero_below_the_window():
    slopes = zero_at(3.6)
    window = measured(slopes, trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, U, 0, 31) == [3, 4, 5]


def test_zero_placed_by_u():
    # a factor of 2 in u moves the estimated zero by a code
    window = measured(zero_at(3.6), trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, 2 * U, 0, 31) == [2, 3, 4]
    window = measured(zero_at(20.4), trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, U / 2, 0, 31) == [20, 21, 22]


def test_zero_at_the_edge_of_the_window():
    # the zero between codes 8 and 9 needs no code 7
    window = measured(zero_at(8.2), trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, U, 0, 31) == []
    assert residual_on_codes(window, 0, 31)[1:] == (8, 9)


@pytest.mark.parametrize(
    "slopes, expected",
    [
        ({8: 3e-6, 10: 1e-6, 12: 2e-6}, [9, 11]),
        ({8: 1e-6, 10: 3e-6, 12: 2e-6}, [7, 9]),
    ],
)
def test_best_code_without_a_crossing_wants_both_neighbours(slopes, expected):
    assert codes_to_widen(slopes, U, 0, 31) == expected


@pytest.mark.parametrize("place, expected", [(33.0, [30]), (-2.0, [1])])
def test_zero_beyond_the_range_wants_the_end_code_and_its_neighbour(place, expected):
    window = measured(zero_at(place), trim_window(11, 3, 0, 31))
    assert codes_to_widen(window, U, 0, 31) == expected


@pytest.mark.parametrize(
    "slopes, expected",
    [
        ({0: 3e-4, 10: 1e-6, 14: -3e-6, 31: -3e-4}, [11, 12]),
        ({0: 3e-4, 10: 3e-6, 14: -1e-6, 31: -3e-4}, [12, 13]),
    ],
)
def test_widening_follows_the_smaller_slope(slopes, expected):
    assert codes_to_widen(slopes, U, 0, 31) == expected


@pytest.mark.parametrize(
    "slopes, u, message",
    [
        ([1e-6, -1e-6], U, "map codes"),
        ({11: 1e-6}, U, "at least 2"),
        ({11: 1e-6, 12: math.nan}, U, "not finite"),
        ({11: 1e-6, 12: "x"}, U, "not a number"),
        ({11: 1e-6, 32: -1e-6}, U, "outside"),
        ({11: 1e-6, 12.0: -1e-6}, U, "whole number"),
        ({11: 1e-6, 12: -1e-6}, 0.0, "u must be positive"),
        ({11: 1e-6, 12: -1e-6}, math.nan, "not finite"),
    ],
)
def test_widening_bad_input(slopes, u, message):
    with pytest.raises(MeasurementError, match=message):
        codes_to_widen(slopes, u, 0, 31)


# residual on the measured codes

def test_residual_on_codes_matches_every_code():
    for place in np.linspace(0.3, 30.7, 153):
        slopes = zero_at(place)
        code = int(round(place))
        window = measured(slopes, trim_window(code, 3, 0, 31))
        assert residual_on_codes(window, 0, 31) == residual_lsb(slopes)


@pytest.mark.parametrize(
    "place, best, neighbour",
    [(11.3, 11, 12), (11.7, 12, 11), (10.49, 10, 11), (10.51, 11, 10)],
)
def test_residual_on_codes_known_answer(place, best, neighbour):
    slopes = zero_at(place)
    residual, found, other = residual_on_codes(measured(slopes, trim_window(11, 3, 0, 31)), 0, 31)
    assert (found, other) == (best, neighbour)
    assert residual == pytest.approx(abs(slopes[best]) / abs(slopes[best] - slopes[neighbour]), rel=1e-12)
    assert residual < 0.5


def test_residual_on_codes_at_the_end_of_the_range():
    slopes = zero_at(33.0)
    residual, best, neighbour = residual_on_codes(measured(slopes, trim_window(31, 3, 0, 31)), 0, 31)
    assert (best, neighbour) == (31, 30)
    assert residual > 1


def test_residual_on_codes_needs_the_neighbours_of_the_best_code():
    window = measured(zero_at(20.4), trim_window(11, 3, 0, 31))
    with pytest.raises(MeasurementError, match="code 15 beside the best code 14"):
        residual_on_codes(window, 0, 31)
    with pytest.raises(MeasurementError, match="code 11 beside the best code 12"):
        residual_on_codes({10: 5e-6, 12: 2e-6, 13: 4e-6}, 0, 31)


def test_residual_on_codes_equal_slopes_raise():
    with pytest.raises(MeasurementError, match="same slope"):
        residual_on_codes({0: 1e-6, 1: 1e-6, 31: -3e-4}, 0, 31)
