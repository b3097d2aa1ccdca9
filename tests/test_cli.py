import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SOURCE = Path(__file__).parent.parent / "src"
COEFFICIENTS = str(CASES / "coeffs_tt.json")


def run(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        part for part in (str(SOURCE), environment.get("PYTHONPATH")) if part
    )
    return subprocess.run(
        [sys.executable, "-m", "trenva_trim", *arguments],
        capture_output=True,
        text=True,
        env=environment,
        timeout=60,
    )


def test_solve_prints_code():
    result = run("solve", "--v27", "0.70312", "--v70", "0.70155", "--coefficients", COEFFICIENTS)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "13\n"
    assert result.stderr == ""


def test_solve_is_default_command():
    result = run("--v27", "0.70312", "--v70", "0.70155", "--coefficients", COEFFICIENTS)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "13\n"


def test_solve_json():
    result = run(
        "solve", "--v27", "0.70312", "--v70", "0.70155", "--coefficients", COEFFICIENTS, "--json"
    )
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    slope = (0.70155 - 0.70312) / 43 + 5.4e-6
    residual = slope - 275e-6 * math.log(2.3 / 2.6)
    assert report["code"] == 13
    assert report["neighbour"] == 14
    assert report["accepted"] is True
    assert report["residual_lsb"] == pytest.approx(residual / (275e-6 * math.log(2.4 / 2.3)), rel=1e-9)
    assert report["slope_ppm"] == pytest.approx(slope / 0.70312 * 1e6, rel=1e-9)
    assert report["residual_ppm"] == pytest.approx(residual / 0.70312 * 1e6, rel=1e-9)
    assert report["slope_ppm"] < 0 < report["residual_ppm"]


# readings of dies at the ends of the trim range, with the coefficients of coeffs_tt.json:
# the steps are 9.7 ppm/°C from code 31 to 30 and 37.4 ppm/°C from code 0 to 1 at 0.7 V
@pytest.mark.parametrize(
    "v27, v70, code",
    [
        ("0.7", "0.7052969", "31"),
        ("0.7", "0.6879166", "0"),
    ],
)
def test_solve_accepts_just_inside_the_range(v27, v70, code):
    result = run("solve", "--v27", v27, "--v70", v70, "--coefficients", COEFFICIENTS)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{code}\n"
    assert result.stderr == ""


@pytest.mark.parametrize(
    "v27, v70, code, reason",
    [
        (
            "0.7",
            "0.7053027",
            "31",
            "code 31 leaves +4.9 ppm/°C, 0.51 LSB of the 9.7 ppm/°C step to code 30",
        ),
        (
            "0.70",
            "0.75",
            "31",
            "code 31 leaves +1489.9 ppm/°C, 153.59 LSB of the 9.7 ppm/°C step to code 30",
        ),
        (
            "0.7",
            "0.6878941",
            "0",
            "code 0 leaves -19.1 ppm/°C, 0.51 LSB of the 37.4 ppm/°C step to code 1",
        ),
        (
            "0.75",
            "0.70",
            "0",
            "code 0 leaves -1192.8 ppm/°C, 34.13 LSB of the 34.9 ppm/°C step to code 1",
        ),
    ],
)
def test_solve_rejects_die_outside_the_range(v27, v70, code, reason):
    result = run("solve", "--v27", v27, "--v70", v70, "--coefficients", COEFFICIENTS)
    assert result.returncode == 3
    assert result.stdout == f"{code}\n"
    assert result.stderr == (
        f"trenva-trim: reject: {reason} (at most 0.5), so the die lies outside the trim range\n"
    )


def test_solve_json_reports_reject():
    result = run(
        "solve", "--v27", "0.70", "--v70", "0.75", "--coefficients", COEFFICIENTS, "--json"
    )
    assert result.returncode == 3
    report = json.loads(result.stdout)
    assert report["code"] == 31
    assert report["neighbour"] == 30
    assert report["accepted"] is False
    assert report["residual_ppm"] == pytest.approx(1489.907, abs=1e-3)
    assert report["residual_lsb"] == pytest.approx(153.588, abs=1e-3)
    assert result.stderr.startswith("trenva-trim: reject: code 31 ")


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--v70", "0.70155", "--coefficients", COEFFICIENTS], "--v27"),
        (["--v27", "abc", "--v70", "0.70155", "--coefficients", COEFFICIENTS], "'abc'"),
        (["--v27", "5.0", "--v70", "0.70155", "--coefficients", COEFFICIENTS], "outside"),
        (["--v27", "nan", "--v70", "0.70155", "--coefficients", COEFFICIENTS], "not finite"),
        (["--v27", "0.70312", "--v70", "0.70155"], "--coefficients"),
        (["--v27", "0.70312", "--v70", "0.70155", "--coefficients", str(CASES / "absent.json")], "cannot read"),
        (["--v27", "0.70312", "--v70", "0.70155", "--coefficients", str(CASES / "coeffs_bad_u.json")], "u must be"),
        (["--v27", "0.70312", "--v70", "0.70155", "--coefficients", str(CASES / "coeffs_garbled.json")], "not valid JSON"),
    ],
)
def test_solve_bad_input(arguments, message):
    result = run("solve", *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("trenva-trim: error:")
    assert message in lines[0]


def test_fit_writes_coefficients(tmp_path):
    out = tmp_path / "coeffs.json"
    result = run("fit", "--sweep", str(CASES / "sweep_tt.txt"), "--out", str(out), "--corner", "tt")
    assert result.returncode == 0, result.stderr

    data = json.loads(out.read_text())
    assert data["corner"] == "tt"
    assert data["gain_v_per_c"] == pytest.approx(275e-6, rel=0.02)
    assert data["u"] == pytest.approx(0.1, rel=0.02)
    assert data["offset_v_per_c"] == pytest.approx(5.4e-6, rel=0.02)

    solved = run("--v27", "0.70312", "--v70", "0.70155", "--coefficients", str(out))
    assert solved.stdout == "13\n"


def test_fit_missing_column(tmp_path):
    result = run(
        "fit", "--sweep", str(CASES / "table_good.txt"), "--out", str(tmp_path / "c.json")
    )
    assert result.returncode == 2
    assert "lacks column code" in result.stderr
    assert not (tmp_path / "c.json").exists()


def test_fit_incomplete_sweep(tmp_path):
    lines = (CASES / "sweep_tt.txt").read_text().splitlines()
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("\n".join(lines[:-1]) + "\n")
    result = run("fit", "--sweep", str(sweep), "--out", str(tmp_path / "c.json"))
    assert result.returncode == 2
    assert "lacks some code and temperature" in result.stderr


def test_fit_missing_sweep(tmp_path):
    result = run("fit", "--sweep", str(CASES / "absent.txt"), "--out", str(tmp_path / "c.json"))
    assert result.returncode == 2
    assert "no such file" in result.stderr
