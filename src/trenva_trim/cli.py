import argparse
import json
import sys
from dataclasses import replace

from . import modes, shipped
from .law import REJECT_LSB, Coefficients, TrimError, assess, fit, solve, sweep_grid
from .waveform import WaveformError, read_table

PROGRAM = "trenva-trim"
COMMANDS = ("solve", "default", "fit", "ship")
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

    solver = commands.add_parser("solve", help="trim code from the tester readings at code 16")
    solver.add_argument("--v27", type=float, required=True, help="VREF at 27 °C in volts")
    solver.add_argument("--v70", type=float, help="VREF at 70 °C in volts")
    solver.add_argument(
        "--one-temperature", action="store_true", help="code from the reading at 27 °C alone"
    )
    solver.add_argument(
        "--coefficients",
        help="coefficients or trim data JSON (default: the trim data shipped with the package)",
    )
    solver.add_argument("--json", action="store_true", help="print code and slopes as JSON")

    default = commands.add_parser("default", help="the untrimmed default code")
    default.add_argument("--coefficients", help="trim data JSON (default: the package's own)")

    fitter = commands.add_parser("fit", help="fit coefficients to a code sweep")
    fitter.add_argument("--sweep", required=True, help="table with columns code, temp, vref")
    fitter.add_argument("--out", required=True, help="coefficients JSON to write")
    fitter.add_argument("--corner", default="", help="process corner name")

    shipper = commands.add_parser("ship", help="write the trim data that the package ships")
    shipper.add_argument("--coefficients", required=True, help="coefficients JSON of the corner")
    shipper.add_argument(
        "--readings", action="append", required=True, metavar="CORNER=TABLE",
        help="code-16 readings at 0, 27 and 70 °C of a corner of the one-temperature line, "
        "in a table with columns code, temp, vref",
    )
    shipper.add_argument("--generated-by", required=True, help="the generator, written into the file")
    shipper.add_argument("--out", required=True, help="trim data JSON to write")
    return parser


def _load_shipped(path):
    return shipped.load() if path is None else shipped.read(path)


def _load_coefficients(path):
    if path is None:
        return shipped.load().coefficients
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


def _solve(arguments, parser):
    if arguments.one_temperature:
        if arguments.v70 is not None:
            parser.error("--v70 is not read by the one-temperature procedure")
        data = _load_shipped(arguments.coefficients)
        verdict = modes.one_temperature(data.coefficients, data.line, arguments.v27)
    else:
        if arguments.v70 is None:
            parser.error("--v70 is required, unless --one-temperature is given")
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


def _default(arguments):
    print(_load_shipped(arguments.coefficients).default_code)
    return 0


def _sweep(path):
    table = read_table(path)
    missing = [name for name in ("code", "temp", "vref") if name not in table]
    if missing:
        raise InputError(f"sweep {path} lacks column {', '.join(missing)}")
    try:
        return sweep_grid(table["code"], table["temp"], table["vref"])
    except TrimError as error:
        raise InputError(f"{path}: {error}") from None


def _write(path, data):
    try:
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(data, handle, indent=2)
            handle.write("\n")
    except OSError as error:
        raise InputError(f"cannot write {path}: {error.strerror}") from None


def _fit(arguments):
    codes, temps, vref = _sweep(arguments.sweep)
    coefficients = replace(fit(codes, temps, vref), corner=arguments.corner)
    _write(arguments.out, coefficients.to_json())
    return 0


def _ship(arguments):
    coefficients = _load_coefficients(arguments.coefficients)
    readings = {}
    for entry in arguments.readings:
        corner, equals, path = entry.partition("=")
        if not equals or not corner or not path:
            raise InputError(f"--readings takes CORNER=TABLE, got {entry!r}")
        if corner in readings:
            raise InputError(f"corner {corner} has more than one table of readings")
        try:
            readings[corner] = modes.code16_readings(*_sweep(path))
        except TrimError as error:
            raise InputError(f"{path}: {error}") from None
    if coefficients.corner not in readings:
        raise InputError(
            f"no readings of corner {coefficients.corner!r}, the corner of the coefficients and of the default code"
        )

    _, v27, v70 = readings[coefficients.corner]
    line = modes.fit_line(
        [room for _, room, _ in readings.values()],
        [modes.box_slope(cold, hot) for cold, _, hot in readings.values()],
        list(readings),
    )
    data = shipped.Shipped(
        coefficients=coefficients,
        default_code=solve(coefficients, v27, v70),
        line=line,
        generated_by=arguments.generated_by,
    )
    _write(arguments.out, data.to_json())
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] not in COMMANDS and argv[0] not in ("-h", "--help"):
        argv.insert(0, "solve")
    parser = _parser()
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "solve":
            return _solve(arguments, parser)
        if arguments.command == "default":
            return _default(arguments)
        if arguments.command == "ship":
            return _ship(arguments)
        return _fit(arguments)
    except (InputError, TrimError, WaveformError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return USAGE_ERROR
