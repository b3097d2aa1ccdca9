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
SWEEP_MATCH = 10e-6               # V: one point reached by two sweeps, within newton's tolerance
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


def settle(name, header, netlist, folder, start=None, code=START_CODE, temp=law.COLD):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "powerup.raw"
    if raw.exists():
        raw.unlink()
    if start is None:
        initial, run = "", "tran 10u 6m 5.98m 2u"
    else:
        # from the settled state of a near die, code or temperature, 1 ms covers the loop
        # and the 10 pF
        initial, run = node_cards(".ic", start), "tran 10u 1m 0.98m 2u uic"
    template = (ROOT / "benches" / "trim_powerup.sp").read_text()
    deck = template.format(
        header=Path(header).resolve(),
        netlist=Path(netlist).resolve(),
        root=ROOT,
        temp=temp,
        code=code,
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


def run_sweep(name, header, netlist, folder, start, first, step, temp, analysis):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    if (work / "sweep.dat").exists():
        (work / "sweep.dat").unlink()
    template = (ROOT / "benches" / "trim_sweep.sp").read_text()
    deck = template.format(
        header=Path(header).resolve(),
        netlist=Path(netlist).resolve(),
        root=ROOT,
        nodeset=node_cards(".nodeset", core_nets(start)),
        first=first,
        step=step,
        temp=temp,
        analysis=analysis,
    )
    run_ngspice(name, work, deck)

    try:
        table = read_table(work / "sweep.dat")
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    missing = [key for key in ("v(vtemp)", "v(vcode)", "v(vref)", "idd", "offset") if key not in table]
    if missing:
        raise BenchError(f"{name}: sweep.dat lacks {', '.join(missing)}")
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
    return table


def temperature_sweep(name, header, netlist, folder, start, codes):
    first, count = codes[0], len(codes)
    step = codes[1] - codes[0] if count > 1 else 1
    if list(codes) != [first + step * index for index in range(count)]:
        raise BenchError(f"{name}: codes {codes} are not an evenly spaced range")
    analysis = f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} 1 vstep 0 {count - 1} 1"
    table = run_sweep(name, header, netlist, folder, start, first, step, law.COLD, analysis)
    shape = (count, TEMPS.size)
    if table["v(vref)"].size != count * TEMPS.size:
        raise BenchError(f"{name}: sweep.dat has {table['v(vref)'].size} rows, expected {count * TEMPS.size}")
    if not np.allclose(table["v(vtemp)"].reshape(shape), TEMPS[None, :], atol=1e-6):
        raise BenchError(f"{name}: the temperatures do not run 0 to 70 °C in steps of 1")
    if not np.allclose(table["v(vcode)"].reshape(shape), np.array(codes, dtype=float)[:, None], atol=1e-6):
        raise BenchError(f"{name}: the rows do not hold the codes {codes}")
    return dict(zip(codes, table["v(vref)"].reshape(shape)))


def code_sweep(name, header, netlist, folder, start, temp):
    analysis = f"dc vstep 0 {law.CODE_MAX} 1"
    table = run_sweep(name, header, netlist, folder, start, 0, 1, temp, analysis)
    if table["v(vref)"].size != len(ALL_CODES):
        raise BenchError(f"{name}: sweep.dat has {table['v(vref)'].size} rows, expected {len(ALL_CODES)}")
    if not np.allclose(table["v(vtemp)"], temp, atol=1e-6):
        raise BenchError(f"{name}: the sweep is not at {temp:g} °C")
    if not np.allclose(table["v(vcode)"], ALL_CODES, atol=1e-6):
        raise BenchError(f"{name}: the rows do not run through codes 0 to {law.CODE_MAX}")
    return table["v(vref)"], table["idd"]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = header_seed(env["SIGNOFF_HEADER"])[1]
    cold, hot = 0, TEMPS.size - 1
    room = int(np.flatnonzero(np.isclose(TEMPS, law.ROOM))[0])
    if TEMPS[cold] != law.COLD or TEMPS[hot] != law.HOT:
        raise BenchError("the sweep does not run from the cold to the hot end of the trim law")

    # coefficients from the mismatch-free die
    netlist = env["SIGNOFF_NETLIST"]
    nominal_header = mismatch_free_header(env["SIGNOFF_HEADER"], folder, seed)
    nominal_state = settle("powerup", nominal_header, netlist, folder)
    nominal = temperature_sweep("nominal", nominal_header, netlist, folder, nominal_state, FIT_CODES)
    grid = np.array([[nominal[c][cold], nominal[c][room], nominal[c][hot]] for c in FIT_CODES])
    coefficients = law.fit(
        np.array(FIT_CODES, dtype=float), np.array([law.COLD, law.ROOM, law.HOT]), grid
    )
    coefficients = replace(coefficients, corner=env["SIGNOFF_CORNER"])
    (folder / "coefficients.json").write_text(json.dumps(coefficients.to_json(), indent=2) + "\n")

    # a fit that still held mismatch would change with the seed
    other_seed = seed + SECOND_SEED_OFFSET
    other_header = mismatch_free_header(env["SIGNOFF_HEADER"], folder, other_seed)
    other = temperature_sweep("nominal_other_seed", other_header, netlist, folder, nominal_state, (START_CODE,))
    difference = float(np.max(np.abs(other[START_CODE] - nominal[START_CODE])))
    print(f"seed_difference_uv = {difference * 1e6:.4f}")
    if difference > SEED_MATCH:
        raise BenchError(
            f"mismatch-free VREF differs by {difference * 1e6:.1f} uV between seeds "
            f"{seed} and {other_seed}: the fit would carry one die's mismatch"
        )

    # the die: every sweep starts from the die settled at its first point, because newton
    # fails on a jump from 70 to 0 degC across a change of code once mismatch is in
    header = env["SIGNOFF_HEADER"]
    die_state = settle("settle_0_0", header, netlist, folder, nominal_state)
    ends = {}
    for temp in (law.COLD, law.ROOM, law.HOT):
        state = die_state if temp == law.COLD else settle(f"settle_0_{temp:g}", header, netlist, folder, die_state, temp=temp)
        ends[temp] = code_sweep(f"codes_{temp:g}", header, netlist, folder, state, temp)
    v0, v27, v70 = (ends[temp][0] for temp in (law.COLD, law.ROOM, law.HOT))

    # the procedure on the tester readings at mid code
    code = law.solve(coefficients, float(v27[law.CODE_MID]), float(v70[law.CODE_MID]))
    code_state = settle(f"settle_{code}_0", header, netlist, folder, die_state, code=code)
    trimmed = temperature_sweep("trimmed", header, netlist, folder, code_state, (code,))[code]
    tc = measure.box_tc_ppm(TEMPS, trimmed)
    for temp, column in ((law.COLD, cold), (law.ROOM, room), (law.HOT, hot)):
        gap = abs(trimmed[column] - ends[temp][0][code])
        if gap > SWEEP_MATCH:
            raise BenchError(f"code {code} at {temp:g} °C differs by {gap * 1e6:.1f} uV between two sweeps")

    # coverage
    slopes = measure.endpoint_slopes([law.COLD, law.HOT], np.column_stack([v0, v70]))
    residual, best, neighbour = measure.residual_lsb(slopes)

    def slope_ppm(c):
        return measure.slope_ppm(law.COLD, v0[c], law.HOT, v70[c], v27[c])

    figures = {
        "tc_ppm": tc,
        "residual_lsb": residual,
        "code": code,
        "best_code": best,
        "neighbour_code": neighbour,
        "vref_pre_mv": v27[law.CODE_MID] * 1e3,
        "vref_post_mv": v27[code] * 1e3,
        "slope16_ppm": slope_ppm(law.CODE_MID),
        "slope0_ppm": slope_ppm(law.CODE_MIN),
        "slope31_ppm": slope_ppm(law.CODE_MAX),
        "best_slope_ppm": slope_ppm(best),
        "idd_na": ends[law.ROOM][1][law.CODE_MID] * 1e9,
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
