import math

import numpy as np
import pytest

from trenva_trim.law import Coefficients, TrimError, predict
from trenva_trim.modes import SlopeLine, box_slope, code16_readings, fit_line, one_temperature

NOMINAL = Coefficients(gain=275e-6, u=0.1, offset=5.4e-6, corner="tt")
LINE = SlopeLine(v27=0.70312, slope=-0.00235 / 70, gradient=1e-3, corners=("tt", "ss_cold", "ff_hot"))


# line

def test_fit_line_through_three_corners():
    line = fit_line([0.70312, 0.72312, 0.68312], [-33.5714e-6, -13.5714e-6, -53.5714e-6], ["tt", "ss_cold", "ff_hot"])
    assert line.gradient == pytest.approx(1e-3, rel=1e-9)
    assert line.v27 == pytest.approx(0.70312, rel=1e-12)
    assert line.slope == pytest.approx(-33.5714e-6, rel=1e-9)
    assert line.corners == ("tt", "ss_cold", "ff_hot")


def test_fit_line_does_not_depend_on_the_order():
    forward = fit_line([0.68312, 0.70312, 0.72312], [-53.5714e-6, -33.5714e-6, -13.5714e-6])
    backward = fit_line([0.72312, 0.70312, 0.68312], [-13.5714e-6, -33.5714e-6, -53.5714e-6])
    assert forward.gradient == pytest.approx(backward.gradient, rel=1e-12)
    assert forward.slope == pytest.approx(backward.slope, rel=1e-12)


def test_fit_line_sign_of_the_gradient():
    falling = fit_line([0.68312, 0.72312], [-13.5714e-6, -53.5714e-6])
    assert falling.gradient == pytest.approx(-1e-3, rel=1e-9)


def test_fit_line_least_squares_over_three_points():
    # the middle point 3 uV/°C above the line of the outer two lifts the fitted line by 1 uV/°C
    line = fit_line([0.68, 0.70, 0.72], [-50e-6, -27e-6, -10e-6])
    assert line.gradient == pytest.approx(1e-3, rel=1e-9)
    assert line.slope == pytest.approx(-29e-6, rel=1e-9)


def test_line_predicts():
    assert LINE.predict(0.70312) == pytest.approx(-33.5714286e-6, rel=1e-7)
    assert LINE.predict(0.72312) == pytest.approx(-13.5714286e-6, rel=1e-7)
    assert LINE.predict(0.68312) == pytest.approx(-53.5714286e-6, rel=1e-7)


@pytest.mark.parametrize(
    "v27, slopes, message",
    [
        ([0.7], [-30e-6], "at least 2"),
        ([0.7, 0.7], [-30e-6, -20e-6], "no gradient"),
        ([0.7, 0.72], [-30e-6], "equal length"),
        ([0.7, math.nan], [-30e-6, -20e-6], "non-finite"),
        ([0.7, 0.72], [-30e-6, math.inf], "non-finite"),
    ],
)
def test_fit_line_bad_input(v27, slopes, message):
    with pytest.raises(TrimError, match=message):
        fit_line(v27, slopes)


@pytest.mark.parametrize(
    "fields, message",
    [
        ({"v27": 1.5}, "outside"),
        ({"v27": "0.7"}, "must be a number"),
        ({"slope": 2e-3}, "beyond"),
        ({"slope": math.nan}, "not finite"),
        ({"gradient": 0.05}, "beyond"),
        ({"gradient": True}, "must be a number"),
        ({"corners": "tt"}, "corners"),
    ],
)
def test_line_bad_values(fields, message):
    values = {"v27": 0.70312, "slope": -33e-6, "gradient": 1e-3, "corners": ("tt",), **fields}
    with pytest.raises(TrimError, match=message):
        SlopeLine(**values)


def test_line_json_round_trip():
    assert SlopeLine.from_json(LINE.to_json()) == LINE


@pytest.mark.parametrize(
    "data, message",
    [
        ([0.7, -33e-6, 1e-3], "JSON object"),
        ({"v27_v": 0.7, "slope_v_per_c": -33e-6}, "lacks gradient_per_c"),
        ({"v27_v": 0.7, "slope_v_per_c": None, "gradient_per_c": 1e-3}, "must be a number"),
    ],
)
def test_line_bad_json(data, message):
    with pytest.raises(TrimError, match=message):
        SlopeLine.from_json(data)


# code-16 readings

def test_code16_readings_of_a_sweep():
    codes = np.array([10, 16, 20])
    temps = np.array([0.0, 27.0, 70.0])
    vref = np.array([[0.71, 0.711, 0.712], [0.7039, 0.70312, 0.70155], [0.69, 0.689, 0.687]])
    v0, v27, v70 = code16_readings(codes, temps, vref)
    assert (v0, v27, v70) == (0.7039, 0.70312, 0.70155)
    assert box_slope(v0, v70) == pytest.approx(-0.00235 / 70, rel=1e-12)


@pytest.mark.parametrize(
    "codes, temps, message",
    [
        ([10, 15, 20], [0.0, 27.0, 70.0], "0 rows of code 16"),
        ([10, 16, 20], [0.0, 25.0, 70.0], "27 °C"),
        ([10, 16, 20], [0.0, 27.0], "shape"),
    ],
)
def test_code16_readings_bad_sweep(codes, temps, message):
    vref = np.full((3, 3), 0.7)
    with pytest.raises(TrimError, match=message):
        code16_readings(np.array(codes), np.array(temps), vref)


# one-temperature procedure

@pytest.mark.parametrize("v27, code", [(0.70312, 13), (0.72312, 15), (0.68312, 11)])
def test_one_temperature_codes(v27, code):
    verdict = one_temperature(NOMINAL, LINE, v27)
    assert verdict.code == code
    assert verdict.slope == pytest.approx(LINE.predict(v27), rel=1e-12)
    assert verdict.residual == pytest.approx(predict(NOMINAL, verdict.slope, code), rel=1e-12)
    assert verdict.accepted


def test_one_temperature_follows_the_sign_of_the_gradient():
    flipped = SlopeLine(v27=LINE.v27, slope=LINE.slope, gradient=-LINE.gradient)
    assert one_temperature(NOMINAL, flipped, 0.72312).code == 11
    assert one_temperature(NOMINAL, flipped, 0.68312).code == 15


def test_one_temperature_uses_the_gain():
    doubled = Coefficients(gain=2 * NOMINAL.gain, u=NOMINAL.u, offset=NOMINAL.offset)
    # the zero moves from code 11.4 to 13.6
    assert one_temperature(NOMINAL, LINE, 0.68312).code == 11
    assert one_temperature(doubled, LINE, 0.68312).code == 14


def test_one_temperature_rejects_a_die_beyond_the_range():
    verdict = one_temperature(NOMINAL, LINE, 0.90)
    assert verdict.code == 31
    assert not verdict.accepted


@pytest.mark.parametrize("v27", [0.2, 1.3, math.nan, "0.7", None])
def test_one_temperature_bad_reading(v27):
    with pytest.raises(TrimError):
        one_temperature(NOMINAL, LINE, v27)
