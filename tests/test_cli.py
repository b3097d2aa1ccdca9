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
SHIPPED = str(CASES / "shipped_tt.json")
PACKAGE_FILE = str(SOURCE / "trenva_trim" / "coefficients.json")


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
        (["--v27", "0.70312", "--v70", "0.70155", "--coefficients"], "--coefficients"),
        (["--v27", "0.70312"], "--v70 is required"),
        (["--v27", "0.70312", "--v70", "0.70155", "--one-temperature"], "--v70 is not read"),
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


# the package's own coefficients

@pytest.mark.parametrize(
    "v27, v70",
    [("0.70312", "0.70155"), ("0.712", "0.7099"), ("0.73", "0.7265"), ("0.70", "0.75")],
)
def test_solve_defaults_to_the_package_file(v27, v70):
    default = run("solve", "--v27", v27, "--v70", v70)
    named = run("solve", "--v27", v27, "--v70", v70, "--coefficients", PACKAGE_FILE)
    assert default.returncode in (0, 3)
    assert (default.returncode, default.stdout, default.stderr) == (named.returncode, named.stdout, named.stderr)


def test_solve_reads_a_trim_data_file_as_coefficients():
    result = run("solve", "--v27", "0.70312", "--v70", "0.70155", "--coefficients", SHIPPED)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "13\n"


# one-temperature procedure

@pytest.mark.parametrize("v27, code", [("0.70312", "13"), ("0.72312", "15"), ("0.68312", "11")])
def test_one_temperature(v27, code):
    result = run("solve", "--v27", v27, "--one-temperature", "--coefficients", SHIPPED)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{code}\n"


def test_one_temperature_json():
    result = run("solve", "--v27", "0.72312", "--one-temperature", "--coefficients", SHIPPED, "--json")
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    assert report["code"] == 15
    assert report["slope_ppm"] == pytest.approx(-13.5714e-6 / 0.72312 * 1e6, rel=1e-4)
    assert report["accepted"] is True


def test_one_temperature_rejects():
    result = run("solve", "--v27", "0.9", "--one-temperature", "--coefficients", SHIPPED)
    assert result.returncode == 3
    assert result.stdout == "31\n"
    assert result.stderr.startswith("trenva-trim: reject: code 31 ")


def test_one_temperature_defaults_to_the_package_file():
    default = run("solve", "--v27", "0.712", "--one-temperature")
    named = run("solve", "--v27", "0.712", "--one-temperature", "--coefficients", PACKAGE_FILE)
    assert default.returncode in (0, 3)
    assert (default.returncode, default.stdout) == (named.returncode, named.stdout)


@pytest.mark.parametrize(
    "name, message",
    [
        ("coeffs_tt.json", "lack generated_by"),
        ("shipped_no_line.json", "lack one_temperature"),
        ("shipped_garbled.json", "not valid JSON"),
        ("absent.json", "cannot read"),
    ],
)
def test_one_temperature_needs_trim_data(name, message):
    result = run("solve", "--v27", "0.712", "--one-temperature", "--coefficients", str(CASES / name))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


# default code

def test_default_code():
    result = run("default", "--coefficients", SHIPPED)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "13\n"


def test_default_code_of_the_package():
    result = run("default")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{json.loads(Path(PACKAGE_FILE).read_text())['default_code']}\n"


def test_default_code_bad_file():
    result = run("default", "--coefficients", COEFFICIENTS)
    assert result.returncode == 2
    assert "lack generated_by" in result.stderr


# trim data

def readings(*corners):
    tables = {"tt": "readings_tt.txt", "ss_cold": "readings_ss.txt", "ff_hot": "readings_ff.txt"}
    arguments = []
    for corner in corners:
        arguments += ["--readings", f"{corner}={CASES / tables[corner]}"]
    return arguments


def test_ship_writes_trim_data(tmp_path):
    out = tmp_path / "data.json"
    result = run(
        "ship", "--coefficients", COEFFICIENTS, *readings("tt", "ss_cold", "ff_hot"),
        "--generated-by", "hand-written test input: the coefficients of coeffs_tt.json and the line of the readings_*.txt tables",
        "--out", str(out),
    )
    assert result.returncode == 0, result.stderr
    data = json.loads(out.read_text())
    expected = json.loads(Path(SHIPPED).read_text())
    assert data.keys() == expected.keys()
    assert data["default_code"] == 13
    line = data["one_temperature"]
    assert line["corners"] == ["tt", "ss_cold", "ff_hot"]
    assert line["gradient_per_c"] == pytest.approx(1e-3, rel=1e-6)
    assert line["slope_v_per_c"] == pytest.approx(-33.5714286e-6, rel=1e-6)
    assert line["v27_v"] == pytest.approx(0.70312, rel=1e-12)

    solved = run("solve", "--v27", "0.68312", "--one-temperature", "--coefficients", str(out))
    assert solved.stdout == "11\n"


def test_ship_default_code_follows_the_readings_of_the_corner(tmp_path):
    # the same coefficients name ss_cold as their corner, whose readings at 27 and 70 °C give code 16
    coefficients = tmp_path / "ss.json"
    coefficients.write_text(json.dumps({**json.loads(Path(COEFFICIENTS).read_text()), "corner": "ss_cold"}))
    out = tmp_path / "data.json"
    result = run(
        "ship", "--coefficients", str(coefficients), *readings("tt", "ss_cold"), "--generated-by", "test",
        "--out", str(out),
    )
    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text())["default_code"] == 16


@pytest.mark.parametrize(
    "arguments, message",
    [
        (readings("ss_cold", "ff_hot"), "no readings of corner 'tt'"),
        (readings("tt"), "at least 2 readings"),
        (readings("tt", "tt"), "more than one table"),
        (["--readings", f"tt:{CASES / 'readings_tt.txt'}", *readings("ss_cold")], "CORNER=TABLE"),
        (["--readings", f"tt={CASES / 'readings_no_mid.txt'}", *readings("ss_cold")], "rows of code 16"),
        (["--readings", f"tt={CASES / 'absent.txt'}", *readings("ss_cold")], "no such file"),
        (["--readings", f"tt={CASES / 'table_missing_column.txt'}", *readings("ss_cold")], "lacks column"),
    ],
)
def test_ship_bad_input(arguments, message, tmp_path):
    out = tmp_path / "data.json"
    result = run("ship", "--coefficients", COEFFICIENTS, *arguments, "--generated-by", "test", "--out", str(out))
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_ship_needs_a_generator(tmp_path):
    out = tmp_path / "data.json"
    result = run("ship", "--coefficients", COEFFICIENTS, *readings("tt", "ss_cold"), "--generated-by", " ", "--out", str(out))
    assert result.returncode == 2
    assert "generated_by" in result.stderr
    assert not out.exists()
