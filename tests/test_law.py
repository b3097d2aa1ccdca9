import math

import numpy as np
import pytest

from trenva_trim.law import (
    Coefficients,
    TrimError,
    assess,
    assess_slope,
    code_for_slope,
    fit,
    neighbour,
    predict,
    solve,
    sweep_grid,
)
from trenva_trim import law

GAIN = 275e-6
U = 0.1
CURVATURE = -2e-7
OFFSET = -27 * CURVATURE
CODES = np.arange(32)
TEMPS = np.array([0.0, 10.0, 20.0, 27.0, 40.0, 50.0, 60.0, 70.0])
NOMINAL = Coefficients(gain=GAIN, u=U, offset=OFFSET, corner="tt")


def sweep(gain=GAIN, u=U, s16=40e-6, noise=1e-6, codes=CODES, temps=TEMPS):
    # bowed so that the 27 to 70 °C slope differs from the 0 to 70 °C one by OFFSET
    slopes = s16 - gain * np.log((1 + codes * u) / (1 + 16 * u))
    vref = 0.7 + slopes[:, None] * temps[None, :] + CURVATURE * temps * (temps - 70)
    rng = np.random.default_rng(7)
    return vref + rng.normal(0.0, noise, vref.shape)


def readings(coefficients, s16, v27=0.7):
    return v27, v27 + (s16 - coefficients.offset) * 43


# fit

def test_fit_recovers_coefficients():
    fitted = fit(CODES, TEMPS, sweep())
    assert fitted.gain == pytest.approx(GAIN, rel=0.02)
    assert fitted.u == pytest.approx(U, rel=0.02)
    assert fitted.offset == pytest.approx(OFFSET, rel=0.02)


def test_fit_recovers_other_coefficients():
    fitted = fit(CODES, TEMPS, sweep(gain=180e-6, u=0.2, s16=-20e-6))
    assert fitted.gain == pytest.approx(180e-6, rel=0.02)
    assert fitted.u == pytest.approx(0.2, rel=0.02)
    assert fitted.offset == pytest.approx(OFFSET, rel=0.02)


def test_fit_with_minimum_temperatures():
    temps = np.array([0.0, 27.0, 70.0])
    fitted = fit(CODES, temps, sweep(temps=temps, noise=0.0))
    assert fitted.gain == pytest.approx(GAIN, rel=1e-6)
    assert fitted.u == pytest.approx(U, rel=1e-6)
    assert fitted.offset == pytest.approx(OFFSET, rel=1e-6)


def test_fit_flipped_gain_raises():
    with pytest.raises(TrimError, match="gain"):
        fit(CODES, TEMPS, sweep(gain=-GAIN))


def test_fit_off_law_raises():
    slopes = 1e-5 * np.abs(CODES - 16.0)
    vref = 0.7 + slopes[:, None] * TEMPS[None, :]
    with pytest.raises(TrimError, match="does not follow"):
        fit(CODES, TEMPS, vref)


@pytest.mark.parametrize("missing", [0.0, 27.0, 70.0])
def test_fit_needs_tester_temperatures(missing):
    keep = TEMPS != missing
    with pytest.raises(TrimError, match=f"{missing:g} °C"):
        fit(CODES, TEMPS[keep], sweep()[:, keep])


def test_fit_needs_eight_codes():
    codes = np.arange(0, 28, 4)
    with pytest.raises(TrimError, match="at least 8"):
        fit(codes, TEMPS, sweep(codes=codes))


def test_fit_non_finite_raises():
    vref = sweep()
    vref[5, 3] = math.nan
    with pytest.raises(TrimError, match="non-finite"):
        fit(CODES, TEMPS, vref)


def test_fit_shape_mismatch_raises():
    with pytest.raises(TrimError, match="shape"):
        fit(CODES, TEMPS, sweep()[:, :-1])


# law

def test_predict_falls_with_code():
    assert predict(NOMINAL, 10e-6, 16) == pytest.approx(10e-6, rel=1e-12)
    assert predict(NOMINAL, 10e-6, 26) == pytest.approx(10e-6 - GAIN * math.log(3.6 / 2.6), rel=1e-12)
    assert predict(NOMINAL, 10e-6, 31) < predict(NOMINAL, 10e-6, 0)


# solve

def test_solve_tester_readings():
    # s = -0.00157 / 43 + 5.4e-6 gives c* = 13.22, and code 13 leaves +2.6e-6 V/°C
    assert solve(NOMINAL, 0.70312, 0.70155) == 13


def test_solve_picks_code_nearest_zero():
    for s16 in np.linspace(-120e-6, 140e-6, 521):
        v27, v70 = readings(NOMINAL, s16)
        code = solve(NOMINAL, v27, v70)
        assert isinstance(code, int)
        s = (v70 - v27) / 43 + NOMINAL.offset
        best = int(np.argmin(np.abs(predict(NOMINAL, s, CODES))))
        assert code == best


def test_solve_double_gain_changes_code():
    s16 = GAIN * math.log(3.2 / 2.6)
    v27, v70 = readings(NOMINAL, s16)
    doubled = Coefficients(gain=2 * GAIN, u=U, offset=OFFSET)
    assert solve(NOMINAL, v27, v70) == 22
    assert solve(doubled, v27, v70) == 19


def test_solve_sign_of_slope_matters():
    s16 = GAIN * math.log(3.2 / 2.6)
    assert solve(NOMINAL, *readings(NOMINAL, s16)) == 22
    assert solve(NOMINAL, *readings(NOMINAL, -s16)) == 11


def test_solve_clips_to_code_range():
    assert solve(NOMINAL, 0.7, 0.75) == 31
    assert solve(NOMINAL, 0.75, 0.7) == 0


# reject

def step(code, other):
    return abs(predict(NOMINAL, 0.0, code) - predict(NOMINAL, 0.0, other))


def test_neighbour_across_zero():
    # the zero lies between codes 13 and 14 for this slope
    s16 = GAIN * math.log(2.35 / 2.6)
    assert neighbour(NOMINAL, s16, 13) == 14
    assert neighbour(NOMINAL, s16, 14) == 13


def test_neighbour_towards_zero_without_a_crossing():
    assert predict(NOMINAL, 100e-6, 20) > 0 and predict(NOMINAL, 100e-6, 21) > 0
    assert neighbour(NOMINAL, 100e-6, 20) == 21
    assert predict(NOMINAL, -200e-6, 5) < 0 and predict(NOMINAL, -200e-6, 4) < 0
    assert neighbour(NOMINAL, -200e-6, 5) == 4


def test_neighbour_at_the_ends():
    assert neighbour(NOMINAL, 1e-3, 31) == 30
    assert neighbour(NOMINAL, -1e-3, 0) == 1


@pytest.mark.parametrize(
    "code, other, fraction, accepted",
    [
        (31, 30, 0.49, True),
        (31, 30, 0.51, False),
        (0, 1, -0.49, True),
        (0, 1, -0.51, False),
    ],
)
def test_assess_at_the_ends(code, other, fraction, accepted):
    residual = fraction * step(code, other)
    s16 = residual + GAIN * math.log((1 + code * U) / (1 + 16 * U))
    verdict = assess(NOMINAL, *readings(NOMINAL, s16))
    assert verdict.code == code
    assert verdict.neighbour == other
    assert verdict.step == pytest.approx(step(code, other), rel=1e-9)
    assert verdict.residual == pytest.approx(residual, rel=1e-6)
    assert verdict.residual_lsb == pytest.approx(abs(fraction), rel=1e-6)
    assert verdict.accepted is accepted


def test_assess_accepts_every_die_inside_the_range():
    low = predict(NOMINAL, 0.0, 0) - predict(NOMINAL, 0.0, 16)
    high = predict(NOMINAL, 0.0, 31) - predict(NOMINAL, 0.0, 16)
    for s16 in np.linspace(-high, -low, 401):
        v27, v70 = readings(NOMINAL, s16)
        verdict = assess(NOMINAL, v27, v70)
        assert verdict.code == solve(NOMINAL, v27, v70)
        assert verdict.accepted, s16


def test_assess_rejects_the_clipped_codes():
    assert assess(NOMINAL, 0.7, 0.75).accepted is False
    assert assess(NOMINAL, 0.75, 0.7).accepted is False


@pytest.mark.parametrize(
    "v27, v70",
    [(0.2, 0.7), (0.7, 1.3), (math.nan, 0.7), (0.7, math.inf), ("0.7", 0.7)],
)
def test_solve_bad_voltage_raises(v27, v70):
    with pytest.raises(TrimError):
        solve(NOMINAL, v27, v70)


# coefficients

@pytest.mark.parametrize(
    "gain, u, offset",
    [
        (0.0, U, 0.0),
        (-GAIN, U, 0.0),
        (GAIN, 0.0, 0.0),
        (GAIN, -1.0, 0.0),
        (GAIN, 1.5, 0.0),
        (GAIN, U, 2 * GAIN),
        (math.nan, U, 0.0),
        (GAIN, math.inf, 0.0),
    ],
)
def test_coefficients_outside_law_raise(gain, u, offset):
    with pytest.raises(TrimError):
        Coefficients(gain=gain, u=u, offset=offset)


def test_coefficients_round_trip():
    data = NOMINAL.to_json()
    assert data == {"gain_v_per_c": GAIN, "u": U, "offset_v_per_c": OFFSET, "corner": "tt"}
    assert Coefficients.from_json(data) == NOMINAL


def test_coefficients_missing_key_raises():
    with pytest.raises(TrimError, match="u"):
        Coefficients.from_json({"gain_v_per_c": GAIN, "offset_v_per_c": 0.0})


# the finer trim step

def test_fit_recovers_a_finer_step():
    # u = 1/36 at the trim bench's sweep: codes 0 to 30 in threes at 0, 27 and 70 °C
    codes = np.arange(0, 31, 3)
    temps = np.array([0.0, 27.0, 70.0])
    fitted = fit(codes, temps, sweep(gain=298e-6, u=1 / 36, s16=-50e-6, noise=0.3e-6, codes=codes, temps=temps))
    assert fitted.gain == pytest.approx(298e-6, rel=0.02)
    assert fitted.u == pytest.approx(1 / 36, rel=0.02)
    assert fitted.offset == pytest.approx(OFFSET, rel=0.05)


def test_solve_with_a_finer_step():
    finer = Coefficients(gain=298e-6, u=1 / 36, offset=OFFSET)
    for s16 in np.linspace(-150e-6, 60e-6, 211):
        code = solve(finer, *readings(finer, s16))
        assert code == int(np.argmin(np.abs(predict(finer, s16, CODES))))


# code from a slope

def test_code_for_slope_matches_solve():
    # zeros at codes 13.3 and 19.01
    s16 = GAIN * math.log(2.33 / 2.6)
    assert code_for_slope(NOMINAL, s16) == solve(NOMINAL, *readings(NOMINAL, s16)) == 13
    assert code_for_slope(NOMINAL, -s16) == 19


@pytest.mark.parametrize("s16", [math.nan, math.inf, "1e-5", None, True])
def test_code_for_slope_bad_slope(s16):
    with pytest.raises(TrimError):
        code_for_slope(NOMINAL, s16)


def test_assess_slope_matches_assess():
    v27, v70 = readings(NOMINAL, 20e-6)
    assert assess_slope(NOMINAL, law.tester_slope(NOMINAL, v27, v70)) == assess(NOMINAL, v27, v70)


# sweep tables

def test_sweep_grid_sorts_the_rows():
    codes, temps, grid = sweep_grid([3, 0, 3, 0], [70, 0, 0, 70], [0.4, 0.1, 0.3, 0.2])
    assert codes.tolist() == [0, 3]
    assert temps.tolist() == [0.0, 70.0]
    assert grid.tolist() == [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize(
    "codes, temps, vref, message",
    [
        ([0, 0], [0, 0], [0.1, 0.2], "repeats"),
        ([0, 3, 3], [0, 0, 70], [0.1, 0.2, 0.3], "lacks"),
        ([0.5, 3], [0, 0], [0.1, 0.2], "not an integer"),
        ([0, 3], [0, 0], [0.1], "equal length"),
        ([], [], [], "empty"),
        ([0, 3], [0, 0], [0.1, float("nan")], "non-finite"),
        ([0, "x"], [0, 0], [0.1, 0.2], "not numeric"),
    ],
)
def test_sweep_grid_bad_table(codes, temps, vref, message):
    with pytest.raises(TrimError, match=message):
        sweep_grid(codes, temps, vref)
