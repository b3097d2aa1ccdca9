import math

import numpy as np
import pytest

from trenva_trim import measure
from trenva_trim.measure import (
    MeasurementError,
    best_code,
    box_tc_ppm,
    endpoint_slopes,
    hold_value,
    largest_difference,
    residual_lsb,
    settling_time,
    slope_ppm,
    worst,
)

GAIN = 275e-6
U = 0.1
TEMPS = np.arange(0.0, 71.0, 10.0)


def law_slopes(s16):
    codes = np.arange(32)
    return s16 - GAIN * np.log((1 + codes * U) / (1 + 16 * U))


def step(code):
    return GAIN * math.log((1 + (code + 1) * U) / (1 + code * U))


def slopes_with_zero(code, fraction):
    # zero of the slope placed at code + fraction, between code and code + 1
    at_code = law_slopes(0.0)[code]
    return law_slopes(fraction * step(code) - at_code)


# box tc

def test_box_tc_linear():
    vref = 0.7 + 1e-4 * TEMPS
    expected = 7e-3 / (0.7035 * 70) * 1e6
    assert box_tc_ppm(TEMPS, vref) == pytest.approx(expected, rel=1e-9)


def test_box_tc_parabolic():
    vref = 0.7 - 2e-6 * (TEMPS - 35) ** 2
    expected = 2.4e-3 / (0.69895 * 70) * 1e6
    assert box_tc_ppm(TEMPS, vref) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temps, vref",
    [
        ([], []),
        ([0, 70], [0.7]),
        ([0, 70], [0.7, math.nan]),
        ([0], [0.7]),
        ([70, 0], [0.7, 0.71]),
        ([0, 0, 70], [0.7, 0.7, 0.71]),
    ],
)
def test_box_tc_bad_input(temps, vref):
    with pytest.raises(MeasurementError):
        box_tc_ppm(temps, vref)


# slope

def test_slope_ppm_falling_is_negative():
    value = slope_ppm(27, 0.70312, 70, 0.70155, 0.70312)
    assert value < 0
    assert value == pytest.approx(-0.00157 / 43 / 0.70312 * 1e6, rel=1e-12)


def test_slope_ppm_rising_is_positive():
    assert slope_ppm(0, 0.700, 70, 0.707, 0.7) == pytest.approx(142.857142857, rel=1e-9)


@pytest.mark.parametrize(
    "arguments",
    [(27, 0.7, 27, 0.71, 0.7), (0, 0.7, 70, 0.71, 0.0), (0, math.nan, 70, 0.7, 0.7), (0, "x", 70, 0.7, 0.7)],
)
def test_slope_ppm_bad_input(arguments):
    with pytest.raises(MeasurementError):
        slope_ppm(*arguments)


# endpoint slopes and best code

def test_endpoint_slopes_per_code():
    slopes = np.array([30e-6, 5e-6, -20e-6])
    table = 0.7 + slopes[:, None] * TEMPS[None, :] + 1e-7 * TEMPS * (TEMPS - 70)
    assert np.allclose(endpoint_slopes(TEMPS, table), slopes, rtol=1e-9, atol=0)


def test_endpoint_slopes_mismatch_raises():
    with pytest.raises(MeasurementError):
        endpoint_slopes(TEMPS, np.ones((3, TEMPS.size - 1)))


def test_best_code_uses_magnitude():
    assert best_code([30e-6, 4e-6, -3e-6, -25e-6]) == 2
    assert best_code([-30e-6, -4e-6, 5e-6]) == 1


# residual

@pytest.mark.parametrize("code", [14, 15, 16])
@pytest.mark.parametrize("fraction", [0.49, 0.51])
def test_residual_around_carry(code, fraction):
    slopes = slopes_with_zero(code, fraction)
    residual, best, neighbour = residual_lsb(slopes)

    if fraction < 0.5:
        assert (best, neighbour) == (code, code + 1)
        expected = fraction
    else:
        assert (best, neighbour) == (code + 1, code)
        expected = 1 - fraction
    assert residual == pytest.approx(expected, abs=1e-6)
    assert residual < 0.5


def mean_step_residual(slopes):
    best = int(np.argmin(np.abs(slopes)))
    mean = (abs(slopes[best] - slopes[best - 1]) + abs(slopes[best + 1] - slopes[best])) / 2
    return abs(slopes[best]) / mean


def test_mean_step_would_overstate_residual():
    # steps shrink as the code rises, so at code 16 the mean of both steps is
    # smaller than the step across the zero. A zero 0.49 of a step from a code
    # is too far from mid-step to show this, so 0.499 and 0.501 are added.
    cases = [(15, 0.49), (15, 0.51), (15, 0.499), (15, 0.501)]
    defined = []
    averaged = []
    for code, fraction in cases:
        slopes = slopes_with_zero(code, fraction)
        defined.append(residual_lsb(slopes)[0])
        averaged.append(mean_step_residual(slopes))

    assert max(defined) < 0.5
    assert max(averaged) > 0.5
    assert averaged[1] == pytest.approx(0.49 * step(15) / ((step(15) + step(16)) / 2), rel=1e-9)


def test_residual_top_end_code():
    fraction = 0.8
    slopes = law_slopes(0.0)
    slopes = slopes - slopes[31] + fraction * step(30)
    assert np.all(slopes > 0)

    residual, best, neighbour = residual_lsb(slopes)
    assert (best, neighbour) == (31, 30)
    assert residual == pytest.approx(fraction, abs=1e-9)


def test_residual_bottom_end_code():
    slopes = law_slopes(0.0)
    slopes = slopes - slopes[0] - 0.3 * step(0)
    residual, best, neighbour = residual_lsb(slopes)
    assert (best, neighbour) == (0, 1)
    assert residual == pytest.approx(0.3, abs=1e-9)


def test_residual_interior_without_crossing_follows_trend():
    slopes = np.array([9e-6, 6e-6, 4e-6, 4.5e-6, 7e-6])
    residual, best, neighbour = residual_lsb(slopes)
    assert (best, neighbour) == (2, 3)
    assert residual == pytest.approx(4e-6 / 0.5e-6, rel=1e-12)


def test_residual_zero_step_raises():
    with pytest.raises(MeasurementError):
        residual_lsb([5e-6, 5e-6])


def test_residual_needs_two_codes():
    with pytest.raises(MeasurementError):
        residual_lsb([5e-6])


# settling

TAU = 100e-6


def exponential(final=0.7, overshoot=-1.0, delay=0.0):
    t = np.linspace(0, 20 * TAU, 200001)
    shape = np.where(t < delay, 1.0, np.exp(-(t - delay) / TAU))
    return t, final * (1 + overshoot * shape)


def test_settling_first_order():
    t, v = exponential()
    assert settling_time(t, v) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_negative_final():
    t, v = exponential(final=-0.7)
    assert settling_time(t, v) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_from_above_depends_on_deviation():
    t, v = exponential(overshoot=2.0)
    assert settling_time(t, v) == pytest.approx(TAU * math.log(200), rel=0.01)


def test_settling_delayed_edge():
    t, v = exponential(delay=5 * TAU)
    assert settling_time(t, v) == pytest.approx(5 * TAU + TAU * math.log(100), rel=0.01)


def test_settling_tolerance_scales_time():
    t, v = exponential()
    assert settling_time(t, v, tolerance=0.001) == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_explicit_final():
    t, v = exponential()
    assert settling_time(t, v, final=0.7) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_ramp_never_settles():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasurementError):
        settling_time(t, 0.7 * t / t[-1])


def test_settling_last_sample_out_of_band():
    t, v = exponential()
    v[-1] = 0.8
    with pytest.raises(MeasurementError):
        settling_time(t, v, final=0.7)


def test_settling_oscillation_never_settles():
    t = np.linspace(0, 1e-3, 10001)
    v = 0.7 + 0.05 * np.sin(2 * np.pi * t / 1e-4)
    with pytest.raises(MeasurementError):
        settling_time(t, v, final=0.7)


def test_settling_non_increasing_time():
    with pytest.raises(MeasurementError):
        settling_time([0, 2, 1], [0.7, 0.7, 0.7])


# worst

@pytest.mark.parametrize(
    "values, mode, expected",
    [
        ([1, 3], "max", (1, 3.0)),
        ([3, 1], "max", (0, 3.0)),
        ([1, 3], "min", (0, 1.0)),
        ([3, 1], "min", (1, 1.0)),
    ],
)
def test_worst(values, mode, expected):
    assert worst(values, mode) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_bad_values(values):
    with pytest.raises(MeasurementError):
        worst(values)


def test_worst_bad_mode():
    with pytest.raises(MeasurementError):
        worst([1, 2], "median")


# end of a hold

def decay(tau=150e-6, step=2e-3):
    t = np.linspace(0, 3e-3, 30001)
    return t, 0.7 + step * np.exp(-t / tau)


def test_hold_value_of_a_decay():
    t, v = decay()
    value, drift = hold_value(t, v, 3e-3, 0.6e-3)
    assert value == pytest.approx(0.7 + 2e-3 * math.exp(-20), abs=1e-15)
    assert drift == pytest.approx(2e-3 * (math.exp(-16) - math.exp(-20)), rel=1e-6)


def test_hold_value_drift_has_no_sign():
    t, v = decay(step=-2e-3)
    _, drift = hold_value(t, v, 2e-3, 0.5e-3)
    assert drift == pytest.approx(2e-3 * (math.exp(-10) - math.exp(-40 / 3)), rel=1e-6)


def test_hold_value_slow_decay_drifts_more():
    t, v = decay(tau=300e-6)
    _, fast = hold_value(*decay(), 3e-3, 0.6e-3)
    _, slow = hold_value(t, v, 3e-3, 0.6e-3)
    assert slow == pytest.approx(2e-3 * (math.exp(-8) - math.exp(-10)), rel=1e-6)
    assert slow > 100 * fast


def test_hold_value_between_samples():
    t = np.array([0.0, 1e-3, 2e-3, 3e-3])
    v = np.array([0.70, 0.71, 0.73, 0.76])
    value, drift = hold_value(t, v, 2.5e-3, 1e-3)
    assert value == pytest.approx(0.745, abs=1e-12)
    assert drift == pytest.approx(0.025, abs=1e-12)


@pytest.mark.parametrize(
    "t, v, end, window",
    [
        ([0, 1e-3, 2e-3], [0.7, 0.7, 0.7], 2.5e-3, 1e-3),
        ([0, 1e-3, 2e-3], [0.7, 0.7, 0.7], 1e-3, 1.5e-3),
        ([0, 1e-3, 2e-3], [0.7, 0.7, 0.7], 2e-3, 0.0),
        ([0, 1e-3, 2e-3], [0.7, 0.7, 0.7], 2e-3, -1e-3),
        ([0, 1e-3, 2e-3], [0.7, 0.7], 2e-3, 1e-3),
        ([0, 1e-3, 2e-3], [0.7, math.nan, 0.7], 2e-3, 1e-3),
        ([0, 2e-3, 1e-3], [0.7, 0.7, 0.7], 2e-3, 1e-3),
        ([0, 1e-3, 2e-3], [0.7, 0.7, 0.7], "end", 1e-3),
        ([], [], 2e-3, 1e-3),
    ],
)
def test_hold_value_bad_input(t, v, end, window):
    with pytest.raises(MeasurementError):
        hold_value(t, v, end, window)


# largest difference

@pytest.mark.parametrize(
    "reference, values, expected",
    [
        ([0.7, 0.8], [0.7 + 2e-6, 0.8 - 5e-6], (1, 5e-6)),
        ([0.8, 0.7], [0.8 - 5e-6, 0.7 + 2e-6], (0, 5e-6)),
        ([0.7, 0.8], [0.7 - 6e-6, 0.8 + 3e-6], (0, 6e-6)),
        ([0.8, 0.7], [0.8 + 3e-6, 0.7 - 6e-6], (1, 6e-6)),
    ],
)
def test_largest_difference(reference, values, expected):
    index, difference = largest_difference(reference, values)
    assert index == expected[0]
    assert difference == pytest.approx(expected[1], rel=1e-6)
    assert largest_difference(values, reference)[1] == pytest.approx(expected[1], rel=1e-6)


@pytest.mark.parametrize(
    "reference, values",
    [
        ([], []),
        ([0.7, 0.8], [0.7]),
        ([0.7, 0.8], [0.7, math.nan]),
        ([0.7, math.inf], [0.7, 0.8]),
        ([0.7, 0.8], ["a", 0.8]),
        ([[0.7, 0.8]], [[0.7, 0.8]]),
    ],
)
def test_largest_difference_bad_input(reference, values):
    with pytest.raises(MeasurementError):
        largest_difference(reference, values)


FREQUENCY = np.logspace(-1, 5, 61)


def test_spot_density_of_a_flicker_spectrum():
    density = 2e-6 / np.sqrt(FREQUENCY)
    assert measure.spot_density(FREQUENCY, density, 10.0) == pytest.approx(2e-6 / math.sqrt(10), rel=1e-9)
    assert measure.spot_density(FREQUENCY, density, 1e3) == pytest.approx(2e-6 / math.sqrt(1e3), rel=1e-9)
    # between two analysis points
    assert measure.spot_density(FREQUENCY, density, 33.0) == pytest.approx(2e-6 / math.sqrt(33), rel=1e-9)


def test_integrated_noise_of_flat_and_flicker_spectra():
    flat = np.full(FREQUENCY.size, 1e-6)
    assert measure.integrated_noise(FREQUENCY, flat, 0.1, 10.0) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-4)
    flicker = 2e-6 / np.sqrt(FREQUENCY)
    assert measure.integrated_noise(FREQUENCY, flicker, 0.1, 10.0) == pytest.approx(
        2e-6 * math.sqrt(math.log(100.0)), rel=1e-4
    )


def test_integrated_noise_grows_with_the_band_in_both_orders_of_input():
    flat = np.full(FREQUENCY.size, 1e-6)
    narrow = measure.integrated_noise(FREQUENCY, flat, 1.0, 10.0)
    wide = measure.integrated_noise(FREQUENCY, flat, 0.1, 100.0)
    assert wide > narrow
    with pytest.raises(measure.MeasurementError, match="increasing"):
        measure.integrated_noise(FREQUENCY[::-1], flat, 0.1, 10.0)


@pytest.mark.parametrize(
    "frequency, density, low, high, message",
    [
        (FREQUENCY, np.full(FREQUENCY.size, 1e-6), 0.01, 10.0, "outside"),
        (FREQUENCY, np.full(FREQUENCY.size, 1e-6), 10.0, 1e6, "outside"),
        (FREQUENCY, np.full(FREQUENCY.size, -1e-6), 0.1, 10.0, "positive"),
        (FREQUENCY, np.full(FREQUENCY.size - 1, 1e-6), 0.1, 10.0, "points"),
        (FREQUENCY, np.where(FREQUENCY > 1, np.nan, 1e-6), 0.1, 10.0, "non-finite"),
        (FREQUENCY, np.full(FREQUENCY.size, 1e-6), 10.0, 1.0, "outside|empty"),
        ([], [], 0.1, 10.0, "empty"),
    ],
)
def test_noise_measures_reject_garbled_spectra(frequency, density, low, high, message):
    with pytest.raises(measure.MeasurementError, match=message):
        measure.integrated_noise(frequency, density, low, high)
