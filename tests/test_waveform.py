from pathlib import Path

import numpy as np
import pytest

from trenva_trim.waveform import WaveformError, read_columns, read_raw, read_table, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_wrdata_good():
    scale, (vref, vdd) = read_wrdata(CASES / "wrdata_good.txt", 2)
    assert np.allclose(scale, [0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6], rtol=0, atol=1e-18)
    assert vref[-1] == 0.701
    assert vdd[2] == 0.9


def test_columns_from_wrdata():
    columns = read_columns(CASES / "wrdata_good.txt", ["time", "v(vref)", "v(vdd)"])
    assert list(columns) == ["time", "v(vref)", "v(vdd)"]
    assert columns["v(vref)"][3] == 0.63
    assert columns["v(vdd)"][3] == 1.26


def test_table_good():
    table = read_table(CASES / "table_good.txt")
    assert list(table) == ["temp", "vref"]
    assert np.array_equal(table["temp"], [0.0, 27.0, 70.0])
    assert table["vref"][1] == 0.70312


def test_columns_from_table():
    columns = read_columns(CASES / "table_good.txt", ["vref"])
    assert list(columns) == ["vref"]
    assert columns["vref"].size == 3


def test_table_skips_comment_line():
    table = read_table(CASES / "sweep_tt.txt")
    assert table["code"].size == 32 * 8


@pytest.mark.parametrize(
    "name, count, message",
    [
        ("absent.txt", 2, "no such file"),
        ("empty.txt", 2, "empty"),
        ("wrdata_truncated.txt", 2, r":4: 3 columns where 4"),
        ("wrdata_garbled.txt", 2, r":3: field '4.50000#0@0000000e-01'"),
        ("wrdata_nan.txt", 2, r":2: field 'nan' is not finite"),
        ("wrdata_scale_mismatch.txt", 2, "scale of vector 2"),
        ("wrdata_good.txt", 3, "columns where 6"),
    ],
)
def test_wrdata_bad(name, count, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, count)


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("absent.txt", ["time", "v(vref)"], "no such file"),
        ("empty.txt", ["time", "v(vref)"], "empty"),
        ("wrdata_truncated.txt", ["time", "v(vref)", "v(vdd)"], "columns"),
        ("wrdata_garbled.txt", ["time", "v(vref)", "v(vdd)"], "not a number"),
        ("wrdata_nan.txt", ["time", "v(vref)", "v(vdd)"], "not finite"),
        ("table_missing_column.txt", ["temp", "vref"], "missing column vref"),
    ],
)
def test_columns_bad(name, names, message):
    with pytest.raises(WaveformError, match=message):
        read_columns(CASES / name, names)


def test_table_needs_header():
    with pytest.raises(WaveformError, match="header"):
        read_table(CASES / "wrdata_good.txt")


def test_table_repeated_header(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text("time vref time\n0 0.7 0\n")
    with pytest.raises(WaveformError, match="repeats"):
        read_table(path)


def test_table_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("temp vref\n")
    with pytest.raises(WaveformError, match="no data"):
        read_table(path)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\xff\xfe\x00\x01binary")
    with pytest.raises(WaveformError, match="not a text file"):
        read_table(path)


# ascii raw files

def test_raw_good():
    names, values = read_raw(CASES / "raw_good.txt")
    assert names == ["temp-sweep", "v(vref)", "i(vdd)"]
    assert values.shape == (2, 3)
    assert np.array_equal(values[:, 0], [0.0, 70.0])
    assert values[0, 1] == 0.7816753197596547
    assert values[1, 1] == 0.79578699
    assert values[1, 2] == -1.96589586e-07


def test_raw_from_ngspice_layout(tmp_path):
    # the index of a point shares its line with the first value, and blank lines may separate points
    path = tmp_path / "walk.raw"
    path.write_text(
        "Title: * trim walk\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\nValues:\n"
        " 0\t0\n\t0.7\n 1\t2e-4\n\t0.71\n\n 2\t4e-4\n\t-0.72\n"
    )
    names, values = read_raw(path)
    assert names == ["time", "v(vref)"]
    assert np.array_equal(values, [[0.0, 0.7], [2e-4, 0.71], [4e-4, -0.72]])


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("empty.txt", "no 'Variables:' line"),
        ("wrdata_good.txt", "no 'Variables:' line"),
        ("raw_truncated.txt", "7 values where 2 points of 3 variables need 8"),
        ("raw_garbled.txt", r"point 1, v\(vref\): '7.95786#900000000e-01' is not a number"),
        ("raw_nan.txt", r"point 1, i\(vdd\) is not finite"),
        ("raw_complex.txt", "complex data"),
        ("raw_numbering.txt", "point 1 is numbered '2'"),
        ("raw_no_values.txt", "'Values:' expected"),
        ("raw_repeated.txt", "repeated"),
        ("raw_binary.txt", "binary raw file"),
        ("raw_points_garbled.txt", "'No. Points' is not a whole number"),
    ],
)
def test_raw_bad(name, message):
    with pytest.raises(WaveformError, match=message):
        read_raw(CASES / name)


def test_raw_too_many_values(tmp_path):
    # a second plot appended to the file must not pass for the first
    text = (CASES / "raw_good.txt").read_text()
    path = tmp_path / "two.raw"
    path.write_text(text + text[text.index("Values:") + len("Values:"):])
    with pytest.raises(WaveformError, match="16 values where"):
        read_raw(path)


def test_raw_binary_bytes(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: x\n\xff\xfe\x00\x01")
    with pytest.raises(WaveformError, match="not an ascii raw file"):
        read_raw(path)
