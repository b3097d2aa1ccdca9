#!/usr/bin/env python3

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LABELS = {"tt": "tt, 1.8 V", "ss_cold": "ss_cold, 1.5 V", "ff_hot": "ff_hot, 1.95 V"}
CORNER_TEMP = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
SAMPLES = 30
STARTUP_TEMPS = (0, 70)
EXTRACTED = "extracted core"
SIZE = (6, 4)
DPI = 100
MAX_BYTES = 80_000
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class RunError(RuntimeError):
    pass


def printed_figures(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise RunError(f"{path}: no figure printed")
    return found


def printed_figure(path, name):
    found = printed_figures(path)
    if name not in found:
        raise RunError(f"{path}: no figure {name}")
    return found[name]


def bench_folder(runs, bench, corner):
    hits = [folder / "spec" / bench / corner for folder in runs if (folder / "spec" / bench / corner).is_dir()]
    if len(hits) != 1:
        raise RunError(f"{len(hits)} run folders hold {bench} at {corner}, expected one")
    return hits[0]


def table(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunError(f"{path}: no rows")
    columns = {}
    for key in rows[0]:
        values = [row[key] for row in rows]
        try:
            columns[key] = np.array(values, dtype=float)
        except ValueError:
            columns[key] = np.array(values)
    return columns


def columns(path):
    # wrdata with one scale and vector names on its first line
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such waveform")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise RunError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RunError(f"{path} is {size} bytes, more than {MAX_BYTES}")


def axes(xlabel, ylabel):
    plot, axis = plt.subplots(figsize=SIZE)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return plot, axis


class Record:
    def __init__(self):
        self.rows = []

    def add(self, name, where, value, unit, run, netlist=EXTRACTED):
        self.rows.append((name, where, float(value), unit, run, netlist))

    def write(self, path, first_line):
        with open(path, "w", newline="") as handle:
            handle.write(f"# {first_line}\n")
            writer = csv.writer(handle)
            writer.writerow(["figure", "where", "value", "unit", "run", "netlist"])
            for name, where, value, unit, run, netlist in self.rows:
                writer.writerow([name, where, f"{value:.6g}", unit, run, netlist])


def temperature_curves(runs, out, record):
    for corner in CORNERS:
        folder = bench_folder(runs, "curves", corner)
        data = table(folder / "temperature.csv")
        found = printed_figures(folder / "command.log")
        plot, axis = axes("temperature (°C)", "VREF (mV)")
        for curve in ("0", "16", "31", "trimmed"):
            pick = data["curve"] == curve
            code = int(data["code"][pick][0])
            label = f"code {code}" if curve != "trimmed" else f"trimmed, code {code}"
            width = 2.0 if curve == "trimmed" else 1.2
            axis.plot(data["temp_c"][pick], data["vref_v"][pick] * 1e3, label=label, linewidth=width)
        axis.set_title(f"VREF over temperature, {LABELS[corner]}, 10 pF")
        axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(0.0, 0.69))
        save(plot, out / f"vref_temperature_{corner}.png")

        run = f"curves {corner}"
        record.add("vref_code16_27c", corner, found["vref16_mv"], "mV", run)
        record.add("vref_trimmed_27c", corner, found["vref_trimmed_mv"], "mV", run)
        record.add("procedure_code", corner, found["code"], "", run)
        record.add("tc_code16_box", corner, found["tc16_ppm"], "ppm/°C", run)
        record.add("tc_trimmed_box", corner, found["tc_ppm"], "ppm/°C", run)
        record.add("idd_code0_27c", corner, found["idd0_na"], "nA", run)
        record.add("idd_code16_27c", corner, found["idd16_na"], "nA", run)
        record.add("idd_code0_max_0_70c", corner, found["idd0_max_na"], "nA", run)
        record.add("idd_code0_max_supply", corner, found["idd0_max_supply_na"], "nA", run)
        record.add("line_code16", corner, found["line_pct_per_v"], "%/V", run)
        record.add("residual", corner, found["residual_lsb"], "LSB", run)
        record.add("startup_shift", corner, found["startup_shift_uv"], "µV", run)
        record.add("transient_check", corner, found["transient_check_uv"], "µV", run)


def slope_curve(runs, out):
    plot, axis = axes("trim code", "slope from 0 to 70 °C (µV/°C)")
    for corner in CORNERS:
        data = table(bench_folder(runs, "curves", corner) / "codes.csv")
        axis.plot(data["code"], data["slope_v_per_c"] * 1e6, "o", markersize=3, color=COLORS[corner],
                  label=f"{LABELS[corner]}, measured")
        axis.plot(data["code"], data["law_v_per_c"] * 1e6, "-", linewidth=1, color=COLORS[corner],
                  label=f"{corner}, law from the code-16 readings")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_title("Temperature slope against trim code")
    axis.legend(fontsize=7)
    save(plot, out / "slope_code.png")


def supply_curves(runs, out):
    plot, axis = axes("temperature (°C)", "supply current (nA)")
    for corner in CORNERS:
        data = table(bench_folder(runs, "curves", corner) / "current.csv")
        for code, style in ((0, "-"), (16, "--")):
            pick = data["code"] == code
            axis.plot(data["temp_c"][pick], data["idd_a"][pick] * 1e9, style, marker=".", color=COLORS[corner],
                      label=f"{LABELS[corner]}, code {code}")
    axis.set_title("Supply current over temperature")
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom, top + 0.25 * (top - bottom))
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    save(plot, out / "supply_temperature.png")

    plot, axis = axes("supply (V)", "supply current (nA)")
    for corner in CORNERS:
        data = table(bench_folder(runs, "curves", corner) / "supply.csv")
        for code, style in ((0, "-"), (16, "--")):
            pick = data["code"] == code
            axis.plot(data["vdd_v"][pick], data["idd_a"][pick] * 1e9, style, color=COLORS[corner],
                      label=f"{corner} process, code {code}")
    axis.set_title("Supply current over supply at 27 °C")
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom, top + 0.25 * (top - bottom))
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    save(plot, out / "supply_voltage.png")


def startup_curves(runs, out, record):
    plot, axis = axes("time (ms)", "VREF (mV)")
    for corner in CORNERS:
        folder = bench_folder(runs, "startup_wave", corner)
        wave = columns(folder / "startup_wave.txt")
        axis.plot(wave["time"] * 1e3, wave["v(vref)"] * 1e3, color=COLORS[corner],
                  label=f"{LABELS[corner]}, {CORNER_TEMP[corner]} °C")
        found = printed_figures(folder / "run.log")
        run = f"startup_wave {corner}"
        record.add("startup_settle_corner_temp", corner, found["settle_us"], "µs", run)
        record.add("startup_overshoot_corner_temp", corner, found["overshoot_mv"], "mV", run)
    axis.set_title("Start-up from a 50 µs supply ramp, mid code, 10 pF")
    axis.legend(fontsize=8, loc="lower right")
    save(plot, out / "startup.png")


def psrr_curve(runs, out, record):
    plot, axis = axes("frequency (Hz)", "PSRR (dB)")
    for corner in CORNERS:
        folder = bench_folder(runs, "psrr_sweep", corner)
        sweep = columns(folder / "psrr_sweep.txt")
        axis.semilogx(sweep["frequency"], sweep["psrr_db"], color=COLORS[corner], label=LABELS[corner])
        found = printed_figures(folder / "run.log")
        for name in ("psrr_100hz_db", "psrr_1khz_db", "psrr_10khz_db", "psrr_100khz_db", "psrr_worst_db"):
            record.add(name[:-3], corner, found[name], "dB", f"psrr_sweep {corner}")
        record.add("psrr_worst_frequency", corner, found["psrr_worst_hz"], "Hz", f"psrr_sweep {corner}")
    axis.set_title(f"Supply rejection, mid code, 10 pF, at {', '.join(f'{t} °C' for t in CORNER_TEMP.values())}")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=8)
    save(plot, out / "psrr.png")


def noise_curve(runs, out, record):
    folder = bench_folder(runs, "curves", "tt")
    data = table(folder / "noise.csv")
    plot, axis = axes("frequency (Hz)", "output noise (V/√Hz)")
    axis.loglog(data["frequency_hz"], data["density_v_per_rthz"], color=COLORS["tt"])
    axis.set_title("Output noise density estimated by .noise, tt, 1.8 V, 27 °C, trimmed")
    axis.title.set_fontsize(9)
    save(plot, out / "noise.png")
    found = printed_figures(folder / "command.log")
    record.add("noise_10hz", "tt", found["noise_10hz_nv"], "nV/√Hz", "curves tt")
    record.add("noise_1khz", "tt", found["noise_1khz_nv"], "nV/√Hz", "curves tt")
    record.add("noise_0p1_10hz_rms", "tt", found["noise_01_10hz_uv"], "µV", "curves tt")
    record.add("rout", "tt", found["rout_kohm"], "kΩ", "curves tt")


def signoff_rows(signoff, record):
    spec = signoff / "spec"
    for corner in CORNERS:
        supply = printed_figures(spec / "supply" / corner / "run.log")
        record.add("vref_code16", corner, supply["vref_mv"], "mV", f"sign-off supply {corner}")
        record.add("idd_code0", corner, supply["idd_na"], "nA", f"sign-off supply {corner}")
        trim = printed_figures(spec / "trim" / corner / "command.log")
        for name, unit in (("tc_ppm", "ppm/°C"), ("code", ""), ("vref_post_mv", "mV"), ("slope16_ppm", "ppm/°C"),
                           ("residual_lsb", "LSB")):
            record.add(f"trim_{name}", corner, trim[name], unit, f"sign-off trim {corner}")
        record.add("line_sensitivity", corner, printed_figure(spec / "line" / corner / "run.log", "line_pct_per_v"), "%/V",
                   f"sign-off line {corner}")
        record.add("psrr_100hz_signoff", corner, printed_figure(spec / "psrr" / corner / "run.log", "psrr_100hz_db"), "dB",
                   f"sign-off psrr {corner}")
        record.add("phase_margin", corner, printed_figure(spec / "loop" / corner / "run.log", "phase_margin_deg"), "°",
                   f"sign-off loop {corner}")
        for temp in STARTUP_TEMPS:
            log = spec / "startup" / f"{corner}_temp_{temp}" / "run.log"
            found = printed_figures(log)
            final = re.search(r"^final vref ([0-9.eE+-]+) V", log.read_text(), re.MULTILINE)
            if not final:
                raise RunError(f"{log}: no final vref")
            where = f"{corner} {temp} °C"
            run = f"sign-off startup {corner} {temp} °C"
            record.add("startup_settle", where, found["settle_us"], "µs", run)
            record.add("startup_peak", where, found["peak_vref_mv"], "mV", run)
            record.add("startup_overshoot", where, found["peak_vref_mv"] - float(final.group(1)) * 1e3, "mV", run)


def mismatch(signoff, out, record):
    samples = []
    for index in range(1, SAMPLES + 1):
        samples.append(printed_figures(signoff / "spec" / "trim" / f"tt_sample_{index}" / "command.log"))
    tc = np.array([sample["tc_ppm"] for sample in samples])
    before = np.array([sample["vref_pre_mv"] for sample in samples])
    after = np.array([sample["vref_post_mv"] for sample in samples])
    slope16 = np.array([sample["slope16_ppm"] for sample in samples])

    plot, axis = axes("trimmed TC, box 0 to 70 °C (ppm/°C)", "samples")
    axis.hist(tc, bins=np.arange(0, np.ceil(tc.max() / 2) * 2 + 2, 2), color=COLORS["tt"], edgecolor="black")
    axis.set_title(f"Trimmed TC of {SAMPLES} mismatch samples, tt, 1.8 V")
    save(plot, out / "mismatch_tc.png")

    plot, axis = axes("VREF at 27 °C (mV)", "samples")
    edges = np.arange(np.floor(before.min() / 5) * 5, np.ceil(after.max() / 5) * 5 + 5, 5)
    axis.hist(before, bins=edges, alpha=0.6, label="before trim, code 16", edgecolor="black")
    axis.hist(after, bins=edges, alpha=0.6, label="after trim, procedure's code", edgecolor="black")
    axis.set_title(f"VREF of {SAMPLES} mismatch samples, tt, 1.8 V")
    axis.legend(fontsize=8)
    save(plot, out / "mismatch_vref.png")

    run = f"sign-off trim, {SAMPLES} samples at tt"
    for name, values, unit in (("mismatch_tc_trimmed", tc, "ppm/°C"), ("mismatch_vref_code16", before, "mV"),
                               ("mismatch_vref_trimmed", after, "mV"), ("mismatch_slope16", slope16, "ppm/°C")):
        record.add(f"{name}_min", "tt samples", values.min(), unit, run)
        record.add(f"{name}_mean", "tt samples", values.mean(), unit, run)
        record.add(f"{name}_max", "tt samples", values.max(), unit, run)
        record.add(f"{name}_sigma", "tt samples", values.std(ddof=1), unit, run)


def area(core, record):
    path = core / "spec" / "values.csv"
    rows = table(path)
    pick = rows["row"] == "core_area"
    if pick.sum() != 1:
        raise RunError(f"{path}: no single core_area row")
    record.add("core_area", "layout", rows["value"][pick][0], "µm²", "sign-off core", "layout")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves and figures of the Trenva reference.")
    parser.add_argument("--runs", nargs="+", type=Path, default=[Path("build/datasheet")],
                        help="run folders of records/datasheet.toml")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/trenva"),
                        help="sign-off run folder of signoff/trenva.toml")
    parser.add_argument("--core", type=Path, default=Path("build/signoff/core"),
                        help="sign-off run folder of signoff/core.toml")
    parser.add_argument("--source", default="", help="words for the runs in the first line of figures.csv")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    record = Record()
    try:
        temperature_curves(arguments.runs, arguments.out, record)
        slope_curve(arguments.runs, arguments.out)
        supply_curves(arguments.runs, arguments.out)
        startup_curves(arguments.runs, arguments.out, record)
        psrr_curve(arguments.runs, arguments.out, record)
        noise_curve(arguments.runs, arguments.out, record)
        signoff_rows(arguments.signoff, record)
        mismatch(arguments.signoff, arguments.out, record)
        area(arguments.core, record)
    except (RunError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    source = arguments.source or (
        f"the runs of records/datasheet.toml in {', '.join(map(str, arguments.runs))}, "
        f"and the sign-off runs in {arguments.signoff} and {arguments.core}"
    )
    record.write(arguments.out / "figures.csv", f"generated by records/plots.py from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
