import re
from pathlib import Path

import numpy as np
import pytest

from trenva_trim import model
from trenva_trim.law import TrimError

TEMPS = np.array([0.0, 27.0, 70.0])
CODES = np.array([0, 3, 6, 9, 12, 15, 16, 18, 21, 24, 27, 30], dtype=float)
TRUE = model.MacroLaw(v27=0.712, s16=-57e-6, c16=0.22e-6, a=7.0e-3, b=145e-6, u=0.09, s_line=0.25e-3)


def table(law, vdd=1.8):
    return np.array([[model.vref(law, code, temp, vdd) for temp in TEMPS] for code in CODES])


def test_vref_at_mid_code_is_the_code_16_curve():
    assert model.vref(TRUE, 16, 27.0) == pytest.approx(0.712, abs=1e-12)
    assert model.vref(TRUE, 16, 70.0) == pytest.approx(0.712 - 57e-6 * 43 + 0.22e-6 * 43**2, abs=1e-12)


def test_code_term_sign_and_size():
    # more segments lower the slope: code 31 against 16 at u = 0.09
    term = model.code_term(31, 0.09)
    assert term == pytest.approx(2 * np.log(3.79 / 2.44), rel=1e-12)
    slope_31 = model.vref(TRUE, 31, 70.0) - model.vref(TRUE, 31, 0.0)
    slope_16 = model.vref(TRUE, 16, 70.0) - model.vref(TRUE, 16, 0.0)
    assert slope_31 - slope_16 == pytest.approx(-term * 145e-6 * 70, rel=1e-9)


def test_supply_term_is_referred_to_1v8():
    assert model.vref(TRUE, 16, 27.0, vdd=1.5) == pytest.approx(0.712 - 0.25e-3 * 0.3, abs=1e-12)


def test_fit_recovers_the_law():
    law, rms = model.fit(CODES, TEMPS, table(TRUE))
    assert rms < 1e-9
    assert law.a == pytest.approx(TRUE.a, rel=1e-4)
    assert law.b == pytest.approx(TRUE.b, rel=1e-4)
    assert law.u == pytest.approx(TRUE.u, rel=1e-4)
    assert law.v27 == pytest.approx(TRUE.v27, abs=1e-9)


def test_fit_refers_the_level_to_1v8():
    law, _ = model.fit(CODES, TEMPS, table(TRUE, vdd=1.5), vdd=1.5, s_line=TRUE.s_line)
    assert law.v27 == pytest.approx(TRUE.v27, abs=1e-9)
    assert model.vref(law, 11, 45.0, vdd=1.5) == pytest.approx(model.vref(TRUE, 11, 45.0, vdd=1.5), abs=1e-9)


def test_proportional_fit_misses_a_constant_code_term():
    # a code term of a + b*T cannot be matched by b*T alone: about a*code_term at code 0
    law, rms = model.fit(CODES, TEMPS, table(TRUE), proportional=True)
    assert law.a == 0.0
    assert rms > 1e-4
    full, _ = model.fit(CODES, TEMPS, table(TRUE))
    assert abs(model.vref(full, 11, 40.0) - model.vref(TRUE, 11, 40.0)) < 1e-7


def test_fit_reports_points_off_the_law():
    values = table(TRUE)
    values[3, 1] += 0.036
    _, rms = model.fit(CODES, TEMPS, values)
    assert 0.3e-3 < rms < 6e-3


def test_fit_without_the_mid_code():
    # the procedure's code is left out of the fit, and it can be 16
    codes = np.delete(CODES, 6)
    values = np.delete(table(TRUE), 6, axis=0)
    law, rms = model.fit(codes, TEMPS, values)
    assert rms < 1e-9
    assert law.v27 == pytest.approx(TRUE.v27, abs=1e-9)


def test_fit_rejects_two_temperatures():
    with pytest.raises(TrimError, match="three temperatures"):
        model.fit(CODES, TEMPS[:2], table(TRUE)[:, :2])


@pytest.mark.parametrize(
    "codes, values, message",
    [
        (CODES, np.full((CODES.size, 2), 0.7), "shape"),
        (CODES, np.where(np.eye(CODES.size, 3) > 0, np.nan, 0.7), "non-finite"),
        (np.array([0, 3, 16, 33], dtype=float), np.full((4, 3), 0.7), "codes must lie"),
        (np.array([16.0]), np.full((1, 3), 0.7), "at least"),
    ],
)
def test_fit_rejects_garbled_tables(codes, values, message):
    with pytest.raises(TrimError, match=message):
        model.fit(codes, TEMPS, values)


def test_supply_current_fit_recovers_its_terms():
    currents = np.array([
        [180e-9 * np.exp(0.012 * (temp - 27) - 0.4 * model.code_term(code, 0.09)) for temp in TEMPS]
        for code in CODES
    ])
    fitted = model.fit_supply_current(CODES, TEMPS, currents, 0.09)
    assert fitted["idd27"] == pytest.approx(180e-9, rel=1e-9)
    assert fitted["idd_tc"] == pytest.approx(0.012, rel=1e-9)
    assert fitted["idd_code"] == pytest.approx(0.4, rel=1e-9)


def test_supply_current_fit_rejects_a_dead_die():
    currents = np.full((CODES.size, 3), 150e-9)
    currents[0, 0] = 0.0
    with pytest.raises(TrimError, match="positive"):
        model.fit_supply_current(CODES, TEMPS, currents, 0.09)


def test_model_card_names_every_parameter_of_the_verilog_a():
    card = model.model_card("die", TRUE, 11e6, {"idd27": 2e-7, "idd_tc": 0.01, "idd_code": 0.4})
    words = card.split()
    assert words[:3] == [".model", "die", "trenva"]
    names = {word.split("=")[0] for word in words[3:]}
    source = (Path(__file__).resolve().parent.parent / "veriloga" / "trenva.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    assert names == declared - {"vdd_nom", "vlogic"}
