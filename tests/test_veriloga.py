import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trenva_trim import model

ROOT = Path(__file__).resolve().parent.parent
LAW = model.MacroLaw(v27=0.712, s16=-57e-6, c16=0.22e-6, a=7.0e-3, b=145e-6, u=0.09, s_line=0.25e-3)
CURRENT = {"idd27": 160e-9, "idd_tc": 0.002, "idd_code": 0.19}
VDD = 1.6


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    out = tmp_path_factory.mktemp("va") / "trenva.osdi"
    result = subprocess.run(
        ["openvaf", str(ROOT / "veriloga" / "trenva.va"), "-o", str(out)], capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def simulate(osdi, folder, lines):
    deck = "\n".join([
        "model against its equations",
        model.model_card("die", LAW, 11e6, CURRENT),
        f"Vdd vdd 0 {VDD}",
        *lines,
        ".control",
        f"pre_osdi {osdi}",
        "set filetype=ascii",
        "dc temp 0 70 35",
        "wrdata out.txt v(a) v(b) v(c) i(vdd)",
        ".endc",
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(folder / "out.txt")
    assert table.shape == (3, 8)
    return table[:, 0], table[:, 1::2]


def test_output_follows_the_equations(osdi, tmp_path):
    # codes 0, 11 and 31 on pins at the rails
    temps, values = simulate(osdi, tmp_path, [
        "N1 vdd 0 a 0 0 0 0 0 die",
        "N2 vdd 0 b vdd vdd 0 vdd 0 die",
        "N3 vdd 0 c vdd vdd vdd vdd vdd die",
    ])
    assert np.allclose(temps, [0, 35, 70])
    for column, code in enumerate((0, 11, 31)):
        expected = model.vref(LAW, code, temps, vdd=VDD)
        assert np.max(np.abs(values[:, column] - expected)) < 1e-6


def test_pins_read_against_half_the_supply(osdi, tmp_path):
    # 0.4 and 0.6 of vdd on every pin read as code 0 and code 31; the edge is 20 mV wide
    temps, values = simulate(osdi, tmp_path, [
        f"Vlow low 0 {0.4 * VDD}",
        f"Vhigh high 0 {0.6 * VDD}",
        "N1 vdd 0 a low low low low low die",
        "N2 vdd 0 b high high high high high die",
        "N3 vdd 0 c 0 0 0 0 vdd die",
    ])
    assert np.max(np.abs(values[:, 0] - model.vref(LAW, 0, temps, vdd=VDD))) < 1e-6
    assert np.max(np.abs(values[:, 1] - model.vref(LAW, 31, temps, vdd=VDD))) < 1e-6
    assert np.max(np.abs(values[:, 2] - model.vref(LAW, 16, temps, vdd=VDD))) < 1e-6


def test_supply_current_of_three_macros(osdi, tmp_path):
    temps, values = simulate(osdi, tmp_path, [
        "N1 vdd 0 a 0 0 0 0 0 die",
        "N2 vdd 0 b 0 0 0 0 vdd die",
        "N3 vdd 0 c 0 0 0 0 vdd die",
    ])
    def each(code):
        return CURRENT["idd27"] * np.exp(CURRENT["idd_tc"] * (temps - 27) - CURRENT["idd_code"] * model.code_term(code, LAW.u))
    assert np.allclose(-values[:, 3], each(0) + 2 * each(16), rtol=1e-6)
