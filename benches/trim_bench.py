#!/usr/bin/env python3

import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from trenva_trim import law, measure  # noqa: E402
from trenva_trim.waveform import WaveformError, read_table  # noqa: E402

FIT_CODES = tuple(range(1, 32, 3))   # 11 codes from 1 to 31, with 16
ALL_CODES = tuple(range(law.CODE_MAX + 1))
TEMPS = np.arange(0, 71, 1.0)     # the sweep of trim_sweep.sp
SECOND_SEED_OFFSET = 7919
MIN_IDD = 60e-9                   # the start-up pull-up and leakage alone stay below this
MAX_OFFSET = 0.02                 # OTA inputs further apart than this: loop not regulating
SEED_MATCH = 1e-6                 # V: two mismatch-free runs must agree to this
NGSPICE_TIMEOUT = 1800


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    return env


def header_seed(header):
    seeded = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".option seed")]
    if len(seeded) != 1:
        raise BenchError(f"header has {len(seeded)} '.option seed' lines, expected one")
    try:
        return seeded[0], int(seeded[0].split("=", 1)[1])
    except (IndexError, ValueError):
        raise BenchError(f"cannot read the seed in {seeded[0]!r}") from None


def mismatch_free_header(header, folder, seed):
    lines = Path(header).read_text().splitlines()
    seeded = header_seed(header)[0]
    out = [f".option seed={seed}" if line == seeded else line for line in lines]
    out.append(".param MC_MM_SWITCH=0")
    path = folder / f"header_nominal_{seed}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def run_sweep(name, header, netlist, codes, folder):
    first, last = codes[0], codes[-1]
    step = codes[1] - codes[0] if len(codes) > 1 else 1
    if list(codes) != list(range(first, last + 1, step)):
        raise BenchError(f"{name}: codes {codes} are not an evenly spaced range")
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    if (work / "sweep.dat").exists():
        (work / "sweep.dat").unlink()
    template = (ROOT / "benches" / "trim_sweep.sp").read_text()
    deck = template.format(
        header=Path(header).resolve(),
        netlist=Path(netlist).resolve(),
        root=ROOT,
        first=first,
        last=last,
        step=step,
    )
    (work / "sweep.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"],
            cwd=work,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT,
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish in {NGSPICE_TIMEOUT} s") from None
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {work}/ngspice.log")
    for line in (result.stdout + result.stderr).splitlines():
        low = line.lower()
        if low.startswith("error") or "no convergence" in low or "singular matrix" in low:
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")

    try:
        table = read_table(work / "sweep.dat")
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    missing = [key for key in ("temp-sweep", "v(vcode)", "v(vref)", "idd", "offset") if key not in table]
    if missing:
        raise BenchError(f"{name}: sweep.dat lacks {', '.join(missing)}")
    points = TEMPS.size
    if table["v(vref)"].size != len(codes) * points:
        raise BenchError(
            f"{name}: sweep.dat has {table['v(vref)'].size} rows, expected {len(codes) * points}"
        )

    room = int(np.flatnonzero(np.isclose(TEMPS, law.ROOM))[0])
    tables = {}
    for index, code in enumerate(codes):
        part = {key: values[index * points:(index + 1) * points] for key, values in table.items()}
        if not np.allclose(part["temp-sweep"], TEMPS, atol=1e-6):
            raise BenchError(f"{name}: code {code} does not hold the sweep 0 to 70 °C")
        if not np.allclose(part["v(vcode)"], code, atol=1e-6):
            raise BenchError(f"{name}: rows of code {code} hold another code")
        low = np.flatnonzero(part["idd"] < MIN_IDD)
        if low.size:
            raise BenchError(
                f"{name}: the core does not conduct at code {code}, {TEMPS[low[0]]:g} °C "
                f"({part['idd'][low[0]] * 1e9:.1f} nA)"
            )
        off = np.flatnonzero(np.abs(part["offset"]) > MAX_OFFSET)
        if off.size:
            raise BenchError(
                f"{name}: the loop is not in regulation at code {code}, {TEMPS[off[0]]:g} °C "
                f"(ota inputs {part['offset'][off[0]] * 1e3:.1f} mV apart)"
            )
        tables[code] = {
            "vref": part["v(vref)"],
            "room": float(part["v(vref)"][room]),
            "room_idd": float(part["idd"][room]),
        }
    return tables


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = header_seed(env["SIGNOFF_HEADER"])[1]
    cold, hot = 0, TEMPS.size - 1
    if TEMPS[cold] != law.COLD or TEMPS[hot] != law.HOT:
        raise BenchError("the sweep does not run from the cold to the hot end of the trim law")

    # coefficients from the mismatch-free die
    nominal_header = mismatch_free_header(env["SIGNOFF_HEADER"], folder, seed)
    nominal = run_sweep("nominal", nominal_header, env["SIGNOFF_NETLIST"], FIT_CODES, folder)
    grid = np.array(
        [[nominal[c]["vref"][cold], nominal[c]["room"], nominal[c]["vref"][hot]] for c in FIT_CODES]
    )
    coefficients = law.fit(
        np.array(FIT_CODES, dtype=float), np.array([law.COLD, law.ROOM, law.HOT]), grid
    )
    coefficients = replace(coefficients, corner=env["SIGNOFF_CORNER"])
    (folder / "coefficients.json").write_text(json.dumps(coefficients.to_json(), indent=2) + "\n")

    # a fit that still held mismatch would change with the seed
    other_seed = seed + SECOND_SEED_OFFSET
    other_header = mismatch_free_header(env["SIGNOFF_HEADER"], folder, other_seed)
    other = run_sweep("nominal_other_seed", other_header, env["SIGNOFF_NETLIST"], (16,), folder)
    difference = max(
        float(np.max(np.abs(other[16]["vref"] - nominal[16]["vref"]))),
        abs(other[16]["room"] - nominal[16]["room"]),
    )
    print(f"seed_difference_uv = {difference * 1e6:.4f}")
    if difference > SEED_MATCH:
        raise BenchError(
            f"mismatch-free VREF differs by {difference * 1e6:.1f} uV between seeds "
            f"{seed} and {other_seed}: the fit would carry one die's mismatch"
        )

    # the die at every code
    die = run_sweep("die", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ALL_CODES, folder)
    vref = np.array([die[c]["vref"] for c in ALL_CODES])
    room = np.array([die[c]["room"] for c in ALL_CODES])

    # tester readings at mid code
    v27, v70 = float(room[law.CODE_MID]), float(vref[law.CODE_MID, hot])
    code = law.solve(coefficients, v27, v70)
    tc = measure.box_tc_ppm(TEMPS, vref[code])

    # coverage
    slopes = measure.endpoint_slopes(TEMPS, vref)
    residual, best, neighbour = measure.residual_lsb(slopes)

    def slope_ppm(c):
        return measure.slope_ppm(law.COLD, vref[c, cold], law.HOT, vref[c, hot], room[c])

    figures = {
        "tc_ppm": tc,
        "residual_lsb": residual,
        "code": code,
        "best_code": best,
        "neighbour_code": neighbour,
        "vref_pre_mv": v27 * 1e3,
        "vref_post_mv": room[code] * 1e3,
        "slope16_ppm": slope_ppm(law.CODE_MID),
        "slope0_ppm": slope_ppm(law.CODE_MIN),
        "slope31_ppm": slope_ppm(law.CODE_MAX),
        "best_slope_ppm": slope_ppm(best),
        "idd_na": die[law.CODE_MID]["room_idd"] * 1e9,
        "fit_gain_uv_per_c": coefficients.gain * 1e6,
        "fit_u": coefficients.u,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, law.TrimError, measure.MeasurementError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
