import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("record", ROOT / "records" / "record.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

CONFIG = record.read_toml(ROOT / "records" / "startup_supply.toml")
MISS = ("dip", "tt dip=300u low=0.7 temp=70")
PEAK = 59.9


def figures(bench, where):
    if bench == "dip":
        return {"overshoot_pct": PEAK if (bench, where) == MISS else 0.4, "settle_supply_us": 166.0}
    return {"overshoot_pct": 0.5, "settle_supply_us": 900.0, "releases": 1, "standing_na": 0.07}


def about(row):
    return row.get("about", row["name"])


def status_line(row, worst, where, status):
    limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
    return f"| {about(row)} | {limit} | {worst} | {row.get('unit', '')} | {where} |  |  | {status} |"


@pytest.fixture
def run_folder(tmp_path):
    # a folder laid out as signoff sim leaves it, with one dip case over its limit
    runs = record.planned_runs(CONFIG, tmp_path)
    for (bench, where), run in runs.items():
        run.folder.mkdir(parents=True)
        lines = ["regulated: vref 0.72 V"] + [f"{name} = {value:g}" for name, value in figures(bench, where).items()]
        (run.folder / "run.log").write_text("\n".join(lines + ["ngspice-45 done"]) + "\n")

    values = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in CONFIG["spec"]:
        bench, name = row["figure"].split(".")
        planned = [where for (each, where), run in runs.items() if each == bench and row["name"] in run.rows]
        values += [f"{row['name']},{where},{figures(bench, where)[name]},{row.get('unit', '')},schematic"
                   for where in planned]
        if row["name"] == "dip_overshoot":
            table.append(status_line(row, PEAK, MISS[1], "missed on the schematic"))
        else:
            table.append(status_line(row, figures(bench, planned[0])[name], planned[0], "met on the schematic"))
    finish_folder(tmp_path, values, table)
    return tmp_path


def finish_folder(folder, values, table):
    # the tables of signoff sim and the netlists that record.py names
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "netlists").mkdir()
    for name in ("core", "ota", "startup"):
        (folder / "netlists" / f"{name}.schematic.spice").write_text("")


def written(folder):
    return "\n".join(record.write_startup_supply(CONFIG, Path("records/startup_supply.toml"), folder))


def test_dip_tables_cover_every_case(run_folder):
    text = written(run_folder)
    assert text.count("Dips at ") == 6
    assert "59.90 %, 166 µs" in text
    assert "   * - 1.4 V" in text


def test_miss_is_listed(run_folder):
    text = written(run_folder)
    misses = text.split("Misses and failed runs")[1]
    assert f"peak VREF above its regulated value after a dip: {PEAK:g} % at {MISS[1]}, missed" in misses


def test_cut_log_is_a_failed_run(run_folder):
    log = run_folder / "spec" / "dip" / "tt_dip_1m_low_0.9_temp_0" / "run.log"
    log.write_text(log.read_text().splitlines()[0] + "\n")
    text = written(run_folder)
    failed = text.split("These runs failed")[1]
    assert "- tt, dip 1m, low 0.9, 0 °C, dip bench: values.csv holds dip_overshoot (overshoot_pct)" in failed
    assert "no value" in text.split("Dips at tt, 1.8 V, 0 °C")[1].split("Dips at")[0]


def test_missing_bench_is_listed(run_folder):
    for folder in (run_folder / "spec" / "ramp").iterdir():
        (folder / "run.log").unlink()
        folder.rmdir()
    (run_folder / "spec" / "ramp").rmdir()
    text = written(run_folder)
    assert "ramp bench: signoff did not run it (no folder spec/ramp), so its 12 runs are missing." in text


MISMATCH = record.read_toml(ROOT / "records" / "startup_mismatch.toml")
PARTIAL = 7  # the sample whose run prints every figure but the regulated point's


@pytest.fixture
def mismatch_folder(tmp_path):
    # the start-up mismatch record's runs, one of which lacks the regulated point's figures
    runs = record.planned_runs(MISMATCH, tmp_path)
    values = ["row,where,value,unit,netlist"]
    for (bench, where), run in runs.items():
        run.folder.mkdir(parents=True)
        partial = run.sample == PARTIAL and run.params.get("code") == 31 and run.temp == 0
        figures = {"settle_us": 1000.0, "standing_na": 31.2 if partial else 0.07, "overshoot_pct": 0.2,
                   "settle_supply_us": 950.0}
        if not partial:
            figures["vref_dc_error_pct"] = 0.001
        lines = [f"{name} = {value:g}" for name, value in figures.items()]
        (run.folder / "run.log").write_text("\n".join(lines + ["ngspice-45 done"]) + "\n")
        for row in MISMATCH["spec"]:
            name = row["figure"].split(".")[1]
            if name in figures:
                values.append(f"{row['name']},{where},{figures[name]},{row.get('unit', '')},schematic")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    table += [status_line(row, 0, "tt", "met on the schematic") for row in MISMATCH["spec"]]
    finish_folder(tmp_path, values, table)
    return tmp_path


def test_mismatch_summary_keeps_a_partial_run(mismatch_folder):
    text = "\n".join(record.write_startup_mismatch(MISMATCH, Path("records/startup_mismatch.toml"), mismatch_folder))
    summary = text.split("Summary")[1].split("Failed runs")[0]
    group = summary.split("   * - standing_na\n     - code 31, 0 °C\n")[1].split("   * - ")[0]
    assert f"31.2 (sample {PARTIAL})" in group
    regulated = summary.split("   * - vref_dc_error_pct\n     - code 31, 0 °C\n")[1].split("   * - ")[0]
    assert f"     - {PARTIAL}\n" in regulated
