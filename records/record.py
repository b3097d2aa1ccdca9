#!/usr/bin/env python3
"""Write the record of a signoff sim run outside CI as reStructuredText.

    python3 records/record.py crossings RUN_FOLDER doc/crossings.rst
    python3 records/record.py startup-mismatch RUN_FOLDER doc/startup_mismatch.rst
    python3 records/record.py startup-supply RUN_FOLDER doc/startup_supply.rst
"""

import argparse
import csv
import itertools
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIGS = {
    "crossings": Path("records/crossings.toml"),
    "startup-mismatch": Path("records/startup_mismatch.toml"),
    "startup-supply": Path("records/startup_supply.toml"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
PRINT_LINE = re.compile(r"^\s*print\s+(.+)$", re.IGNORECASE)
NGSPICE_END = re.compile(r"^ngspice-\S+ done$")
FAILURE_HINT = re.compile(
    r"error|does not|has not|not in regulation|outside|too small|singular|converge|abort|fail|killed|time-?out",
    re.IGNORECASE,
)


class RecordError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: dict
    temp: float
    sample: int | None
    folder: Path
    params: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    failure: str | None = None
    rows: set = field(default_factory=set)


def read_toml(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


# run folders and their logs

def param_text(value):
    return value if isinstance(value, str) else f"{value:g}"


def run_name(corner, at, sample):
    # signoff names a run by its corner, the row's at values in key order, then the sample
    name = corner + "".join(f"_{key}_{param_text(value)}" for key, value in sorted(at.items()))
    return name if sample is None else f"{name}_sample_{sample}"


def where_name(corner, at, sample):
    name = corner + "".join(f" {key}={param_text(value)}" for key, value in sorted(at.items()))
    return name if sample is None else f"{name} sample {sample}"


def at_points(row):
    at = row.get("at", {})
    keys = sorted(at)
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [dict(zip(keys, values)) for values in itertools.product(*lists)]


def planned_runs(config, run_folder):
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = {}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        samples = range(1, row["samples"] + 1) if row.get("samples") else [None]
        for corner_name in row.get("corners", list(corners)):
            if corner_name not in corners:
                raise RecordError(f"row {row['name']} names the unknown corner {corner_name}")
            for at in at_points(row):
                for sample in samples:
                    key = (bench, where_name(corner_name, at, sample))
                    if key in runs:
                        runs[key].rows.add(row["name"])
                        continue
                    folder = run_folder / "spec" / bench / run_name(corner_name, at, sample)
                    corner = corners[corner_name]
                    params = {name: value for name, value in at.items() if name != "temp"}
                    runs[key] = Run(bench, corner, at.get("temp", corner["temp"]), sample, folder, params=params,
                                    rows={row["name"]})
    return runs


def failure_reason(log_lines):
    hints = [line.strip() for line in log_lines if FAILURE_HINT.search(line) and line.strip()]
    if hints:
        return "; ".join(dict.fromkeys(hints[-3:]))
    tail = [line.strip() for line in log_lines if line.strip() and not NGSPICE_END.match(line.strip())]
    if tail:
        return f"no figure printed, the log ends with: {tail[-1]}"
    return "run.log is empty"


def read_run(run, wanted):
    # a deck bench logs to run.log, a command bench to command.log
    log = run.folder / "run.log"
    if not log.is_file():
        log = run.folder / "command.log"
    if not run.folder.is_dir():
        run.failure = "no run folder: signoff did not run it"
        return
    if not log.is_file():
        run.failure = "neither run.log nor command.log in its folder"
        return
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            run.figures[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in run.figures]
    if missing:
        run.failure = failure_reason(lines)


def read_values(run_folder):
    path = run_folder / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the signoff sim run did not finish")
    values = {}
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                values[(entry["row"], entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable line {entry}")
    return values


def read_table(run_folder):
    path = run_folder / "spec" / "table.md"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the signoff sim run did not finish")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{path}: unreadable line {line!r}")
        rows.append(cells)
    if not rows:
        raise RecordError(f"{path} holds no row")
    return rows


def printed_figures(config, bench):
    # the figures that a deck prints; None for a command bench, whose printed figures are all kept
    item = next((item for item in config["bench"] if item["name"] == bench), {})
    if "command" in item:
        return None
    deck = item.get("deck")
    if deck is None or not Path(deck).is_file():
        raise RecordError(f"bench {bench} has no deck file")
    names = []
    for line in Path(deck).read_text().splitlines():
        match = PRINT_LINE.match(line)
        if match:
            names += match.group(1).split()
    return names


def bound_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"exactly {row['min']:g}{unit}"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


# runs against signoff's values and table

def collect(config, run_folder):
    values = read_values(run_folder)
    statuses = read_table(run_folder)
    runs = planned_runs(config, run_folder)
    rows_by_bench = {}
    for row in config["spec"]:
        rows_by_bench.setdefault(row["figure"].split(".")[0], []).append(row)

    # signoff writes no value of a row that a failed run left unjudged
    unjudged = {cells[0] for cells in statuses if cells[7].startswith("not measured")}

    for (bench, where), run in runs.items():
        wanted = [row["figure"].split(".")[1] for row in rows_by_bench[bench]]
        read_run(run, wanted)
        lost = []
        for row in rows_by_bench[bench]:
            if row["name"] not in run.rows:
                continue
            name = row["figure"].split(".")[1]
            recorded = values.get((row["name"], where))
            logged = run.figures.get(name)
            if logged is None and recorded is not None:
                lost.append(f"{row['name']} ({name})")
                continue
            if recorded is None and logged is not None and run.failure is None and row.get("about") not in unjudged:
                run.failure = f"signoff recorded no value of {row['name']} ({name} = {logged:g} in run.log)"
            if recorded is not None and abs(recorded - logged) > 1e-4 * max(abs(logged), 1e-12) + 1e-9:
                run.failure = f"{row['name']} is {recorded:g} in values.csv and {logged:g} in the log"

        # a log that lost its figures fails the run even where signoff recorded them
        if lost:
            run.failure = f"values.csv holds {', '.join(lost)}, which the log lacks; {run.failure}"
    return runs, rows_by_bench, statuses


def miss_line(cells, logged=None):
    if not cells[2]:
        return f"- {cells[0]}: {cells[7]}, because a run gave no value (below)" + (f"; {logged}." if logged else ".")
    return f"- {cells[0]}: {cells[2]} {cells[3]} at {cells[4]}, {cells[7]}."


def absent_rows(config, statuses):
    # signoff's table names a row by its about words, or else by its name
    listed = {cells[0] for cells in statuses}
    return [row for row in config["spec"] if row.get("about", row["name"]) not in listed]


def verdict_section(verdicts, misses, failures, over, where, absent=(), logged=None):
    lines = title("Verdicts", "-")
    lines += [f"signoff judged each row {over} as follows.", ""]
    lines += verdicts
    lines += title("Misses and failed runs", "-")
    if not misses and not failures and not absent:
        return lines + [f"signoff found every row met {where}, and every run finished.", ""]
    if misses:
        lines += ["signoff found these rows not met:", ""]
        lines += [miss_line(cells, (logged or {}).get(cells[0])) for cells in misses] + [""]
    if absent:
        lines += ["signoff's table holds no verdict of these rows, so they are not judged:", ""]
        lines += [f"- {row.get('about', row['name'])} ({row['name']})." for row in absent] + [""]
    if failures:
        lines += ["These runs failed, with the reason from their logs:", ""]
        lines += [f"- {text}" for text in failures] + [""]
    return lines


def verdict_lines(statuses):
    # the rows as signoff judged them, in its own words
    lines = list_table(["Row", "Limit", "Worst", "Unit", "Where", "Status"],
                       [[cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]] for cells in statuses])
    misses = [cells for cells in statuses if not cells[7].startswith("met")]
    return lines, misses


# reStructuredText

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=92) + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def number(value):
    return f"{value:.5g}"


def corner_label(corner, temp):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    passives = f"passives {res}" if res == cap else f"res {res}, cap {cap}"
    return f"{corner['process']}, {corner['vdd']:g} V, {temp:g} °C, {passives}"


def names_text(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def netlist_sentence(config, run_folder):
    # signoff writes NAME.spice for an extracted cell and NAME.schematic.spice for a schematic
    folder = run_folder / "netlists"
    extracted, schematic = [], []
    for cell in config["cell"]:
        if (folder / f"{cell['name']}.spice").is_file():
            extracted.append(cell["name"])
        elif (folder / f"{cell['name']}.schematic.spice").is_file():
            schematic.append(cell["name"])
        else:
            raise RecordError(f"{folder} holds no netlist of {cell['name']}")
    parts = []
    if extracted:
        parts.append(f"{names_text(extracted)} extracted from its layout (capacitance only)")
    if schematic:
        parts.append(f"{'the ' if extracted else ''}{names_text(schematic)} cells as schematics")
    as_in_ci = set(extracted) == {cell["name"] for cell in config["cell"] if cell.get("layout")}
    ending = ", as in CI." if as_in_ci else ", not as in CI, where the drawn cells are extracted."
    return "Every figure comes from the " + ", with ".join(parts) + ending


def provenance(target, config_path, benches):
    return [
        f".. Generated by records/record.py from the runs of `make {target}`",
        f"   (signoff sim {config_path} {' '.join(benches)}).",
        "   Do not edit it by hand.",
        "",
    ]


def write_crossings(config, config_path, run_folder):
    runs, rows_by_bench, statuses = collect(config, run_folder)
    benches = list(rows_by_bench)
    corners = config["corner"]

    # a run at a temperature from the row's at list goes with the corner that has that temperature
    def place(run):
        same = [index for index, corner in enumerate(corners)
                if corner_label(corner, corner["temp"]) == corner_label(run.corner, run.temp)]
        index = same[0] if same else corners.index(run.corner) + 0.5
        return index, run.temp, benches.index(run.bench), run.params.get("code", -1)

    ordered = sorted(runs.values(), key=place)

    # a run at a trim code that a row names carries the code in its label
    def run_label(run):
        label = corner_label(run.corner, run.temp)
        return f"{label}, code {param_text(run.params['code'])}" if "code" in run.params else label

    results, failures = [], []
    for run in ordered:
        bench = run.bench
        label = run_label(run)
        if run.failure:
            failures.append(f"{label}, {bench} bench: {run.failure}.")
        for row in rows_by_bench[bench]:
            if row["name"] not in run.rows:
                continue
            name = row["figure"].split(".")[1]
            shown = "no value" if run.failure else number(run.figures[name])
            results.append([label, bench, name, shown, bound_text(row) + (" (stretch)" if row.get("stretch") else "")])
    verdicts, misses = verdict_lines(statuses)

    others = []
    for run in ordered:
        bench = run.bench
        printed = printed_figures(config, bench)
        extra = list(run.figures) if printed is None else [name for name in printed if name in run.figures]
        judged = {row["figure"].split(".")[1] for row in rows_by_bench[bench]}
        shown = ", ".join(f"{name} {number(run.figures[name])}" for name in extra if name not in judged)
        if shown:
            others.append([run_label(run), bench, shown])

    lines = provenance("crossings", config_path, benches)
    lines += title("Corner crossings", "=")
    lines += paragraph(
        "The three corners of CI move process, supply, temperature and the passives together",
        "(tt at 1.8 V and 27 °C, ss_cold at 1.5 V and 0 °C with the passives high, ff_hot at",
        "1.95 V and 70 °C with the passives low). The crossings below combine them the other way,",
        "and the shortest bench of each block runs once at each crossing: supply for the core,",
        "psrr and line for the OTA, and startup for the start-up branch.",
        "The skewed processes sf and fs run at 1.5 V because the low supply leaves the least headroom.",
        "The startup bench runs at 0 and 70 °C at every crossing, so the cold and hot crossings of",
        "a skewed process share its runs; the project's own start-up rows run at codes 0, 16, 30",
        "and 31, and the specification's row at mid code. The line bench sweeps the supply itself, so its figure",
        "does not depend on the supply of the crossing. The trim bench runs at sf and fs at 1.5 V",
        "on the mismatch-free die and sweeps 0 to 70 °C itself, so it runs once for each skewed",
        "process; its slopes at codes 0, 16 and 31 show the reach of the trim range there.",
        "The macro holds no resistor of the PDK, and",
        "the extracted wiring capacitance does not follow the corner, so the passives corner moves",
        "only the Miller MIM capacitor of the OTA and shows in the start-up and AC figures alone.",
        netlist_sentence(config, run_folder),
        "These runs are made by ``make crossings`` and are not part of CI.",
    )
    lines += list_table(
        ["Corner", "Process", "Supply", "Temperature", "Passives"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C",
          corner.get("res", "typical") if corner.get("res") == corner.get("cap") else
          f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"]
         for corner in corners],
    )

    lines += title("Results", "-")
    lines += paragraph(
        "Each figure is listed with the limit of the row of the configuration that holds it.",
        "The supply current is bounded at tt only by the specification, so its row here is a stretch",
        "row that gates nothing.",
    )
    lines += list_table(["Crossing", "Bench", "Figure", "Value", "Limit"], results,
                        widths=[30, 10, 18, 10, 22])
    lines += verdict_section(verdicts, misses, failures, "over all the crossings", "at every crossing")

    if others:
        lines += title("Other printed figures", "-")
        lines += ["The benches print these figures beside the judged ones.", ""]
        lines += list_table(["Crossing", "Bench", "Figures"], others, widths=[30, 10, 60])
    return lines


def write_startup_mismatch(config, config_path, run_folder):
    runs, rows_by_bench, statuses = collect(config, run_folder)
    if list(rows_by_bench) != ["startup"]:
        raise RecordError(f"{config_path} must hold startup rows only")
    limits = {row["figure"].split(".")[1]: row for row in rows_by_bench["startup"]}
    columns = list(limits) + [name for name in printed_figures(config, "startup") if name not in limits]
    corner_name = config["corner"][0]["name"]

    # runs are grouped by trim code (where the rows name codes) and temperature
    codes = sorted({run.params["code"] for run in runs.values() if "code" in run.params})

    def group_label(code, temp):
        return f"code {param_text(code)}, {temp:g} °C" if code is not None else f"{temp:g} °C"

    per_sample, failures, groups = [], [], {}
    ordered = sorted(runs.items(), key=lambda item: (item[1].sample, item[1].params.get("code", -1), item[1].temp))
    for (bench, where), run in ordered:
        code = run.params.get("code")
        groups.setdefault((-1 if code is None else code, run.temp), []).append(run)
        cells = [number(run.figures[name]) if name in run.figures else "no value" for name in columns]
        lead = [str(run.sample)] + ([param_text(code) if code is not None else "mid"] if codes else [])
        per_sample.append(lead + [f"{run.temp:g} °C"] + cells)
        if run.failure:
            failures.append(f"sample {run.sample} at {group_label(code, run.temp)}: {run.failure}.")
    verdicts, misses = verdict_lines(statuses)

    summary = []
    for (code, temp), entries in sorted(groups.items()):
        label = group_label(None if code == -1 else code, temp)
        for name in columns:
            limit = bound_text(limits[name]) if name in limits else "none"
            # a run that printed this figure counts here even where it lacks another one
            present = [(run.figures[name], run.sample) for run in entries if name in run.figures]
            lacking = [str(run.sample) for run in entries if name not in run.figures]
            without = ", ".join(lacking) if lacking else "none"
            if not present:
                summary.append([name, label, "no value", "no value", without, limit])
                continue
            least, greatest = min(present), max(present)
            if least[0] == greatest[0]:
                low = high = "every sample with a value" if lacking else "every sample"
            else:
                low, high = f"sample {least[1]}", f"sample {greatest[1]}"
            summary.append([name, label, f"{number(least[0])} ({low})", f"{number(greatest[0])} ({high})",
                            without, limit])

    samples = max(row["samples"] for row in limits.values())
    temps = " and ".join(f"{temp:g}" for temp in sorted({run.temp for run in runs.values()}))
    code_text = ("at the trim codes " + ", ".join(param_text(code) for code in codes)) if codes else "at mid code"
    corner = config["corner"][0]
    lines = provenance("startup-mismatch", config_path, ["startup"])
    lines += title("Start-up under mismatch", "=")
    lines += paragraph(
        f"The startup bench ramps vdd from 0 V in 50 µs with the trim pins {code_text} and 10 pF on",
        "vref, and the settling time is the last exit of vref from the 1 % band around its final value;",
        "vref_dc_error_pct compares that final value with the regulated operating point at the same code.",
        f"Here it runs at {corner_name} ({corner['vdd']:g} V) at {temps} °C on each of {samples}",
        f"mismatch samples with the fixed seeds 1 to {samples}, the seeds of the trim bench's",
        "mismatch rows. Every unit of the drawn core has its own draw.",
        netlist_sentence(config, run_folder),
        "These runs are made by ``make startup-mismatch`` and are not part of CI.",
    )
    lines += title("Summary", "-")
    lines += paragraph(
        "The limit of settle_us is the specification's start-up row. The limits of the other",
        "judged figures are the start-up rows of the project's own in signoff/trenva.toml. Every",
        "sample must meet each of them. The remaining figures are printed by the bench and have no limit.",
        "Least and greatest are taken over every run that printed the figure, and the samples whose",
        "run printed no value of it are listed beside them.",
    )
    group_header = "Code and temperature" if codes else "Temperature"
    lines += list_table(["Figure", group_header, "Least", "Greatest", "Samples without a value", "Limit"], summary)
    lines += ["signoff judged the rows over all the runs as follows.", ""]
    lines += verdicts
    if misses:
        lines += [f"- not met: {cells[0]}, {cells[2]} {cells[3]} at {cells[4]}, {cells[7]}." for cells in misses] + [""]
    lines += title("Failed runs", "-")
    if failures:
        lines += ["These runs failed, with the reason from their logs:", ""]
        lines += [f"- {text}" for text in failures] + [""]
    else:
        lines += [f"All {len(runs)} runs finished with every figure printed.", ""]
    lines += title("Samples", "-")
    lines += list_table(["Sample"] + (["Code"] if codes else []) + ["Temperature"] + columns, per_sample)
    return lines


def length_text(value):
    # a SPICE time such as 300u or 1m as words of the table
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([munp]?)", param_text(value))
    if not match:
        raise RecordError(f"unreadable dip length {value!r}")
    return f"{match.group(1)} {dict(m='ms', u='µs', n='ns', p='ps').get(match.group(2), 's')}"


def dip_cell(run, peak, settle):
    if run is None:
        return "not planned"
    if run.failure or peak not in run.figures or settle not in run.figures:
        return "no value"
    return f"{run.figures[peak]:.2f} %, {run.figures[settle]:.0f} µs"


def dip_tables(config, runs, rows_by_bench):
    # one table for each corner and temperature, depths down and lengths across
    rows = rows_by_bench["dip"]
    figures = [row["figure"].split(".")[1] for row in rows]
    if sorted(figures) != ["overshoot_pct", "settle_supply_us"]:
        raise RecordError("the dip rows must judge overshoot_pct and settle_supply_us")
    at = rows[0].get("at", {})
    if any(row.get("at", {}) != at for row in rows):
        raise RecordError("the dip rows must share their at lists")
    depths, lengths, temps = at.get("low"), at.get("dip"), at.get("temp")
    if not all(isinstance(values, list) for values in (depths, lengths, temps)):
        raise RecordError("the dip rows must list low, dip and temp in their at")
    found = {(run.corner["name"], run.temp, run.params["low"], run.params["dip"]): run
             for run in runs.values() if run.bench == "dip"}
    limits = {row["figure"].split(".")[1]: bound_text(row) for row in rows}

    lines = []
    for corner in config["corner"]:
        for temp in temps:
            lines += title(f"Dips at {corner['name']}, {corner['vdd']:g} V, {temp:g} °C", "~")
            cells = [[f"{param_text(depth)} V"]
                     + [dip_cell(found.get((corner["name"], temp, depth, length)), "overshoot_pct", "settle_supply_us")
                        for length in lengths]
                     for depth in depths]
            lines += list_table(["Depth"] + [length_text(length) for length in lengths], cells)
    return limits, lines


def logged_ranges(config, runs, label):
    # the spread of what the finished runs logged, for a row that signoff left unjudged
    ranges = {}
    for row in config["spec"]:
        name = row["figure"].split(".")[1]
        finished = sorted(((run.figures[name], label(run)) for run in runs.values()
                           if row["name"] in run.rows and not run.failure and name in run.figures),
                          key=lambda entry: entry[0])
        if not finished:
            continue
        unit = f" {row['unit']}" if row.get("unit") else ""
        (least, first), (greatest, last) = finished[0], finished[-1]
        ranges[row.get("about", row["name"])] = (
            f"the {len(finished)} runs that finished logged {name} from {number(least)}{unit} ({first})"
            f" to {number(greatest)}{unit} ({last})")
    return ranges


def write_startup_supply(config, config_path, run_folder):
    runs, rows_by_bench, statuses = collect(config, run_folder)
    benches = [bench["name"] for bench in config["bench"]]
    if sorted(rows_by_bench) != sorted(benches) or sorted(benches) != ["brownout", "dip", "ramp"]:
        raise RecordError(f"{config_path} must hold ramp, brownout and dip rows, and no other bench")
    corners = [corner["name"] for corner in config["corner"]]

    def label(run):
        params = ", ".join(f"{name} {param_text(value)}" for name, value in sorted(run.params.items()))
        return f"{run.corner['name']}, {params}, {run.temp:g} °C"

    ordered = sorted(runs.values(), key=lambda run: (
        benches.index(run.bench), corners.index(run.corner["name"]),
        sorted((name, str(value)) for name, value in run.params.items()), run.temp))
    tables, failures, missing = {}, [], {}
    for run in ordered:
        if run.failure and not (run_folder / "spec" / run.bench).is_dir():
            missing[run.bench] = missing.get(run.bench, 0) + 1
            continue
        if run.failure:
            failures.append(f"{label(run)}, {run.bench} bench: {run.failure}.")
        if run.bench == "dip":
            continue
        judged = [row["figure"].split(".")[1] for row in rows_by_bench[run.bench]]
        shown = ["no value" if run.failure or name not in run.figures else number(run.figures[name]) for name in judged]
        tables.setdefault(run.bench, (judged, []))[1].append([label(run)] + shown)
    failures = [f"{bench} bench: signoff did not run it (no folder spec/{bench}), so its {count} runs are missing."
                for bench, count in missing.items()] + failures
    verdicts, misses = verdict_lines(statuses)

    lines = provenance("startup-supply", config_path, benches)
    lines += title("Start-up with other supply ramps, after a brown-out and through supply dips", "=")
    lines += paragraph(
        "The specification times the start-up from a supply ramp of 50 µs. These runs repeat it with",
        "ramps far faster and far slower than that, after a brown-out, and through dips of the supply",
        "from the regulated state, at the three corners of CI at 0 and 70 °C, with the trim pins at",
        "mid code and 10 pF on vref. The ramp bench ramps vdd from",
        "0 V to the corner's supply in 1 µs or 5 ms. The brownout bench powers up with a 50 µs ramp,",
        "lets the macro settle for 3 ms, drops vdd in 20 µs to 0 V or 0.3 V, where the core stops at",
        "every corner, or to 0.45 V, where it can stay half alive, holds it there for 1 ms and brings",
        "it back in 20 µs. The releases and the standing current are judged only after the dips to",
        "0 and 0.3 V, because a core that survives a dip needs no release. Each settling time of the",
        "ramp and brownout benches is counted from the supply reaching 1.5 V on its way up, and each",
        "of their limits is that of the project's own start-up rows in signoff/trenva.toml.",
        netlist_sentence(config, run_folder),
        "These runs are made by ``make startup-supply`` and are not part of CI.",
    )
    for bench, (judged, rows) in tables.items():
        lines += title(f"{bench.capitalize()} bench", "-")
        limits = {row["figure"].split(".")[1]: bound_text(row) for row in rows_by_bench[bench]}
        lines += list_table(["Run"] + [f"{name} ({limits[name]})" for name in judged], rows)

    if "dip" not in missing:
        limits, tables = dip_tables(config, runs, rows_by_bench)
        lines += title("Dip bench", "-")
        lines += paragraph(
            "The dip bench starts from the regulated operating point, lowers vdd from the corner's",
            "supply in 20 µs to the depth of the row, holds it there for the length of the column and",
            "brings it back in 20 µs. Each cell gives the peak of vref above its regulated value",
            f"(overshoot_pct, {limits['overshoot_pct']}) and the time from the supply's return through",
            "1.5 V to the last exit of vref from the 1 % band around its regulated value",
            f"(settle_supply_us, {limits['settle_supply_us']}). A settling time of 0 µs means that vref",
            "stayed inside the band from the return on. The bench fails a run whose vref is still outside the",
            "band 2.5 ms after the return, so such a run shows no value and is listed below.",
        )
        lines += tables
    lines += verdict_section(verdicts, misses, failures, "over all the runs", "in every run",
                             absent_rows(config, statuses), logged_ranges(config, runs, label))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=sorted(CONFIGS))
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    try:
        config_path = CONFIGS[arguments.record]
        config = read_toml(config_path)
        writer = {
            "crossings": write_crossings,
            "startup-mismatch": write_startup_mismatch,
            "startup-supply": write_startup_supply,
        }[arguments.record]
        lines = writer(config, config_path, arguments.run_folder)
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1

    while lines and not lines[-1]:
        lines.pop()
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
