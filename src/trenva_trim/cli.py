import argparse
import json
import sys
from dataclasses import replace

import numpy as np

from .law import REJECT_LSB, Coefficients, TrimError, assess, fit
from .waveform import WaveformError, read_table

PROGRAM = "trenva-trim"
COMMANDS = ("solve", "fit")
USAGE_ERROR = 2
REJECT = 3


class InputError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(USAGE_ERROR, f"{PROGRAM}: error: {message}\n")


def _parser():
    parser = _Parser(prog=PROGRAM, description="Trim code for the Trenva voltage reference.")
    commands = parser.add_subparsers(dest="command", required=True)

    solver = commands.add_parser("solve", help="trim code from the two tester readings at code 16")
    solver.add_argument("--v27", type=float, required=True, help="VREF at 27 °C in volts")
    solver.add_argument("--v70", type=float, required=True, help="VREF at 70 °C in volts")
    solver.add_argument("--coefficients", required=True, help="coefficients JSON of the corner")
    solver.add_argument("--json", action="store_true", help="print code and slopes as JSON")

    fitter = commands.add_parser("fit", help="fit coefficients to a code sweep")
    fitter.add_argument("--sweep", required=True, help="table with columns code, temp, vref")
    fitter.add_argument("--out", required=True, help="coefficients JSON to write")
    fitter.add_argument("--corner", default="", help="process corner name")
    return parser


def _load_coefficients(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise InputError(f"cannot read coefficients file {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"coefficients file {path} is not valid JSON: {error}") from None
    try:
        return Coefficients.from_json(data)
    except TrimError as error:
        raise InputError(f"coefficients file {path} does not fit the trim law: {error}") from None


def _solve(arguments):
    coefficients = _load_coefficients(arguments.coefficients)
    verdict = assess(coefficients, arguments.v27, arguments.v70)
    if arguments.json:
        report = {
            "code": verdict.code,
            "slope_ppm": verdict.slope / arguments.v27 * 1e6,
            "residual_ppm": verdict.residual / arguments.v27 * 1e6,
            "residual_lsb": verdict.residual_lsb,
            "neighbour": verdict.neighbour,
            "accepted": verdict.accepted,
        }
        print(json.dumps(report))
    else:
        print(verdict.code)
    if verdict.accepted:
        return 0

    print(
        f"{PROGRAM}: reject: code {verdict.code} leaves {verdict.residual / arguments.v27 * 1e6:+.1f} ppm/°C, "
        f"{verdict.residual_lsb:.2f} LSB of the {verdict.step / arguments.v27 * 1e6:.1f} ppm/°C step "
        f"to code {verdict.neighbour} (at most {REJECT_LSB:g}), so the die lies outside the trim range",
        file=sys.stderr,
    )
    return REJECT


def _grid(table, path):
    codes = np.unique(table["code"])
    temps = np.unique(table["temp"])
    if np.any(codes != np.round(codes)):
        raise InputError(f"sweep {path} has a code that is not an integer")

    vref = np.full((codes.size, temps.size), np.nan)
    rows = np.searchsorted(codes, table["code"])
    columns = np.searchsorted(temps, table["temp"])
    counts = np.zeros(vref.shape, dtype=int)
    np.add.at(counts, (rows, columns), 1)
    if np.any(counts > 1):
        raise InputError(f"sweep {path} repeats a code and temperature")
    if np.any(counts == 0):
        raise InputError(f"sweep {path} lacks some code and temperature pairs")
    vref[rows, columns] = table["vref"]
    return codes, temps, vref


def _fit(arguments):
    table = read_table(arguments.sweep)
    missing = [name for name in ("code", "temp", "vref") if name not in table]
    if missing:
        raise InputError(f"sweep {arguments.sweep} lacks column {', '.join(missing)}")

    codes, temps, vref = _grid(table, arguments.sweep)
    coefficients = replace(fit(codes, temps, vref), corner=arguments.corner)
    try:
        with open(arguments.out, "w", encoding="utf-8") as handle:
            json.dump(coefficients.to_json(), handle, indent=2)
            handle.write("\n")
    except OSError as error:
        raise InputError(f"cannot write {arguments.out}: {error.strerror}") from None


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] not in COMMANDS and argv[0] not in ("-h", "--help"):
        argv.insert(0, "solve")
    arguments = _parser().parse_args(argv)

    try:
        if arguments.command == "solve":
            return _solve(arguments)
        _fit(arguments)
    except (InputError, TrimError, WaveformError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return USAGE_ERROR
    return 0
