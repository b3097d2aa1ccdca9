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

FIT_CODES = tuple(range(0, 31, 3))   # 11 codes from 0 to 30
ALL_CODES = tuple(range(law.CODE_MAX + 1))
TEMPS = np.arange(0, 71, 1.0)     # the sweep of trim_sweep.sp
SECOND_SEED_OFFSET = 7919
MIN_IDD = 60e-9                   # the start-up pull-up and leakage alone stay below this
MAX_IDD = 1e-6                    # the regulated core draws under 300 nA at every corner
MAX_OFFSET = 0.02                 # OTA inputs further apart than this: loop not regulating
SEED_MATCH = 1e-6                 # V: two mismatch-free runs must agree to this
START_CODE = 0                    # first code of every sweep, and the code of the power-up
# after gmin or source stepping a sweep goes on about 1 mV off the solution that a transient
# settles to, so any stepping voids the run
FATAL_SIGNS = ("no convergence", "singular matrix", "stepping", "timestep too small")
DRIVEN_NETS = {"vdd", "vstep", "vcode", "vtemp"} | {f"code{bit}" for bit in range(5)} | {f"trim{bit}" for bit in range(5)}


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


def run_ngspice(name, work, deck):
    (work / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (work / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {work}/ngspice.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or any(sign in low for sign in FATAL_SIGNS):
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")


def read_raw_final(path):
    text = path.read_text().splitlines()
    try:
        start = text.index("Variables:")
        end = text.index("Values:")
    except ValueError:
        raise BenchError(f"{path} is not an ascii raw file") from None
    names = [line.split("\t")[2] for line in text[start + 1:end]]
    values = " ".join(text[end + 1:]).split()
    width = len(names) + 1
    if not names or len(values) < width or len(values) % width:
        raise BenchError(f"{path} holds {len(values)} values for {len(names)} vectors")
    try:
        last = [float(value) for value in values[-width + 1:]]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    return dict(zip(names, last))


def settle(name, header, netlist, folder, start=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "powerup.raw"
    if raw.exists():
        raw.unlink()
    if start is None:
        initial, run = "", "tran 10u 6m 5.98m 2u"
    else:
        # from the settled state of a near die, 1 ms covers the loop and the 10 pF
        initial, run = node_cards(".ic", start), "tran 10u 1m 0.98m 2u uic"
    template = (ROOT / "benches" / "trim_powerup.sp").read_text()
    deck = template.format(
        header=Path(header).resolve(),
        netlist=Path(netlist).resolve(),
        root=ROOT,
        temp=law.COLD,
        code=START_CODE,
        initial=initial,
        run=run,
    )
    run_ngspice(name, work, deck)
    final = read_raw_final(raw)
    supply = -final.get("i(vdd)", float("nan"))
    if not MIN_IDD <= supply <= MAX_IDD:
        raise BenchError(f"{name}: the die ends at {supply * 1e9:.1f} nA, not in regulation")
    state = {}
    for key, value in final.items():
        if key.startswith("v(") and key.endswith(")"):
            net = key[2:-1]
            if "#" not in net and net not in DRIVEN_NETS:
                state[net] = value
    if not state:
        raise BenchError(f"{name}: the raw file holds no node voltage")
    return state


def core_nets(state):
    return {net: value for net, value in state.items() if not net.startswith("xstartup.")}


def node_cards(card, state):
    values = [f"v({net})={value:.9g}" for net, value in state.items()]
    return "\n".join(f"{card} " + " ".join(values[i:i + 6]) for i in range(0, len(values), 6))


def run_sweep(name, header, netlist, codes, folder, nodeset):
    first, count = codes[0], len(codes)
    step = codes[1] - codes[0] if count > 1 else 1
    if list(codes) != [first + step * index for index in range(count)]:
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
        nodeset=nodeset,
        first=first,
        step=step,
        last_index=count - 1,
    )
    run_ngspice(name, work, deck)

    try:
        table = read_table(work / "sweep.dat")
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    missing = [key for key in ("v(vtemp)", "v(vcode)", "v(vref)", "idd", "offset") if key not in table]
    if missing:
        raise BenchError(f"{name}: sweep.dat lacks {', '.join(missing)}")
    rows = count * TEMPS.size
    if table["v(vref)"].size != rows:
        raise BenchError(f"{name}: sweep.dat has {table['v(vref)'].size} rows, expected {rows}")

    wrong = np.flatnonzero((table["idd"] < MIN_IDD) | (table["idd"] > MAX_IDD))
    if wrong.size:
        row = wrong[0]
        raise BenchError(
            f"{name}: the core is not in its regulated state at code {table['v(vcode)'][row]:.0f}, "
            f"{table['v(vtemp)'][row]:g} °C ({table['idd'][row] * 1e9:.1f} nA)"
        )
    off = np.flatnonzero(np.abs(table["offset"]) > MAX_OFFSET)
    if off.size:
        row = off[0]
        raise BenchError(
            f"{name}: the loop is not in regulation at code {table['v(vcode)'][row]:.0f}, "
            f"{table['v(vtemp)'][row]:g} °C (ota inputs {table['offset'][row] * 1e3:.1f} mV apart)"
        )

    # rows run temperature inside, code outside
    shape = (count, TEMPS.size)
    temp = table["v(vtemp)"].reshape(shape)
    code = table["v(vcode)"].reshape(shape)
    vref = table["v(vref)"].reshape(shape)
    idd = table["idd"].reshape(shape)
    if not np.allclose(temp, TEMPS[None, :], atol=1e-6):
        raise BenchError(f"{name}: the temperatures do not run 0 to 70 °C in steps of 1")
    if not np.allclose(code, np.array(codes, dtype=float)[:, None], atol=1e-6):
        raise BenchError(f"{name}: the rows do not hold the codes {codes}")
    room = int(np.flatnonzero(np.isclose(TEMPS, law.ROOM))[0])
    return {
        c: {"vref": vref[index], "room": float(vref[index, room]), "room_idd": float(idd[index, room])}
        for index, c in enumerate(codes)
    }


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = header_seed(env["SIGNOFF_HEADER"])[1]
    cold, hot = 0, TEMPS.size - 1
    if TEMPS[cold] != law.COLD or TEMPS[hot] != law.HOT:
        raise BenchError("the sweep does not run from the cold to the hot end of the trim law")

    # coefficients from the mismatch-free die
    nominal_header = mismatch_free_header(env["SIGNOFF_HEADER"], folder, seed)
    nominal_state = settle("powerup", nominal_header, env["SIGNOFF_NETLIST"], folder)
    nodeset = node_cards(".nodeset", core_nets(nominal_state))
    nominal = run_sweep("nominal", nominal_header, env["SIGNOFF_NETLIST"], FIT_CODES, folder, nodeset)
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
    other = run_sweep("nominal_other_seed", other_header, env["SIGNOFF_NETLIST"], (START_CODE,), folder, nodeset)
    difference = float(np.max(np.abs(other[START_CODE]["vref"] - nominal[START_CODE]["vref"])))
    print(f"seed_difference_uv = {difference * 1e6:.4f}")
    if difference > SEED_MATCH:
        raise BenchError(
            f"mismatch-free VREF differs by {difference * 1e6:.1f} uV between seeds "
            f"{seed} and {other_seed}: the fit would carry one die's mismatch"
        )

    # the die at every code
    # newton from the mismatch-free state can fail on the die, so the die settles from it first
    die_state = settle("settle", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, nominal_state)
    die = run_sweep("die", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ALL_CODES, folder,
                    node_cards(".nodeset", core_nets(die_state)))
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
