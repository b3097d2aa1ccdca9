import json
import tomllib
from pathlib import Path

import pytest

from trenva_trim import shipped
from trenva_trim.law import CODE_MAX, CODE_MIN, Coefficients, TrimError
from trenva_trim.modes import SlopeLine

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
GOOD = json.loads((CASES / "shipped_tt.json").read_text())


# the package's own file: valid, whatever the numbers of the circuit that made it

def test_package_file_is_valid():
    data = shipped.load()
    assert data.generated_by.startswith("make coefficients")
    assert data.coefficients.corner == "tt"
    assert CODE_MIN <= data.default_code <= CODE_MAX
    assert set(data.line.corners) >= {"tt", "ss_cold", "ff_hot"}


def test_package_file_is_package_data():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert shipped.PACKAGE_FILE in project["tool"]["setuptools"]["package-data"]["trenva_trim"]
    assert (ROOT / "src" / "trenva_trim" / shipped.PACKAGE_FILE).is_file()


def test_package_file_serves_as_coefficients():
    raw = json.loads((ROOT / "src" / "trenva_trim" / shipped.PACKAGE_FILE).read_text())
    assert Coefficients.from_json(raw) == shipped.load().coefficients


# reading

def test_read_test_file():
    data = shipped.read(CASES / "shipped_tt.json")
    assert data.coefficients == Coefficients(gain=275e-6, u=0.1, offset=5.4e-6, corner="tt")
    assert data.default_code == 13
    assert data.line == SlopeLine(
        v27=0.70312, slope=-3.3571428571428574e-05, gradient=1e-3, corners=("tt", "ss_cold", "ff_hot")
    )
    assert data.generated_by.startswith("hand-written test input")


def test_json_round_trip():
    data = shipped.read(CASES / "shipped_tt.json")
    assert shipped.Shipped.from_json(data.to_json()) == data
    assert data.to_json() == GOOD


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.json", "cannot read"),
        ("shipped_garbled.json", "not valid JSON"),
        ("shipped_no_line.json", "lack one_temperature"),
        ("coeffs_tt.json", "lack generated_by, default_code, one_temperature"),
        ("empty.txt", "not valid JSON"),
    ],
)
def test_read_bad_file(name, message):
    with pytest.raises(TrimError, match=message):
        shipped.read(CASES / name)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"generated_by": ""}, "generated_by"),
        ({"generated_by": None}, "generated_by"),
        ({"default_code": 32}, "default_code"),
        ({"default_code": -1}, "default_code"),
        ({"default_code": "13"}, "default_code"),
        ({"default_code": 13.0}, "default_code"),
        ({"default_code": True}, "default_code"),
        ({"u": 0.0}, "u must be"),
        ({"gain_v_per_c": -275e-6}, "gain must be positive"),
        ({"one_temperature": {"v27_v": 0.70312, "slope_v_per_c": -3e-5}}, "gradient_per_c"),
        ({"one_temperature": {"v27_v": 0.70312, "slope_v_per_c": -3e-5, "gradient_per_c": 1.0}}, "beyond"),
    ],
)
def test_bad_content(changes, message, tmp_path):
    path = tmp_path / "data.json"
    path.write_text(json.dumps({**GOOD, **changes}))
    with pytest.raises(TrimError, match=message):
        shipped.read(path)


def test_not_an_object(tmp_path):
    path = tmp_path / "data.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(TrimError, match="JSON object"):
        shipped.read(path)
