#!/usr/bin/env python3

import json
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np

from die import (
    CHECK_LIMIT, FIT_CODES, MAX_IDD, WALK_HOLD, BenchError, code_table, cost, environment, law, measure, model_sweep, point,
    print_figures, run, run_ngspice, settle, source_sweeps, transient_check, vector, vref_grid, walk,
)
from trenva_trim import model  # noqa: E402

SUPPLY_HOLDS = ((2.5e-3, 1.5), (5e-3, 1.95))   # the specification's supply range, ramps of 0.5 ms
LOAD_STEP = 100e-12                  # drawn from vref for the output resistance
LOAD_POINTS = 2
TEMPS = np.arange(law.COLD, law.HOT + 0.5, 1.0)


def startup_current(header, folder, vdd, table):
    # the trim decks leave the start-up branch out; once released it draws well under 1 nA
    commands = []
    for temp in (law.COLD, law.ROOM, law.HOT):
        state = table.state(law.CODE_MID, temp)
        commands.append(f"option temp={temp:g}")
        commands += [f"alter V{net} dc={state[net]:.9g}" for net in ("ctl", "vrc", "g4", "pg", "vref", "na", "nb")]
        commands += ["op", f"echo temp {temp:g}", "print i(vdd)"]
    fields = {"header": Path(header).resolve(), "vdd": vdd, "commands": "\n".join(commands)}
    work = run_ngspice("startup", folder, "model_startup.sp", fields)
    found = re.findall(r"^temp (\S+)\s*\n\s*i\(vdd\) = (\S+)", (work / "ngspice.log").read_text(), re.M)
    currents = {float(temp): -float(value) for temp, value in found}
    if sorted(currents) != [law.COLD, law.ROOM, law.HOT] or not all(0 < i < MAX_IDD for i in currents.values()):
        raise BenchError(f"startup: no current of the start-up branch at 0, 27 and 70 °C in {work}/ngspice.log")
    return currents


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    mid, cold, room, hot = law.CODE_MID, law.COLD, law.ROOM, law.HOT

    # the die at the fit codes, the procedure's coefficients and its code
    table, ends = code_table("", header, netlist, folder, vdd, FIT_CODES)
    coefficients = law.fit(np.array(FIT_CODES, dtype=float), np.array([cold, room, hot]), vref_grid(table, FIT_CODES))
    code = law.solve(coefficients, table.vref(mid, room), table.vref(mid, hot))

    # two supply points and a small load at mid code, 27 degC
    (low, _), (high, _) = settle("supply", header, netlist, folder, vdd, mid, room, ends[mid], SUPPLY_HOLDS)
    s_line = (high - low) / (SUPPLY_HOLDS[1][1] - SUPPLY_HOLDS[0][1])
    load = source_sweeps(
        "load", header, netlist, folder, vdd, mid, room, ends[mid], "Iload",
        [(0.0, LOAD_STEP * LOAD_POINTS, LOAD_STEP)], elements="Iload vref 0 0",
    )[0]
    drop = vector("load", load, "v(vref)")
    rout = float(-(drop[-1] - drop[0]) / (LOAD_STEP * LOAD_POINTS))

    # the law from every code but the procedure's
    fit_codes = tuple(sorted(c for c in (mid, *FIT_CODES) if c != code))
    grid = vref_grid(table, fit_codes)
    macro, rms = model.fit(fit_codes, [cold, room, hot], grid, vdd=vdd, s_line=s_line)
    branch = startup_current(header, folder, vdd, table)
    currents = np.array([[table.idd(c, t) + branch[t] for t in (cold, room, hot)] for c in fit_codes])
    current = model.fit_supply_current(fit_codes, [cold, room, hot], currents, macro.u)

    # for the record: the purely proportional code term of the first plan
    proportional, _ = model.fit(fit_codes, [cold, room, hot], grid, vdd=vdd, s_line=s_line, proportional=True)

    # the transistors at the procedure's code over 0 to 70 degC, checked against a transient at the ends
    near = min((c for c in ends if c != code), key=lambda c: (abs(c - code), c))
    reached = walk("walk_code", header, netlist, folder, vdd, room, [near, code], [WALK_HOLD, WALK_HOLD], table.state(near, room))
    point(f"code_{code}", header, netlist, folder, vdd, table, code, room, reached[code],
          [(cold, -1.0), (hot, 1.0)])
    transistors = np.array([table.vref(code, temp) for temp in TEMPS])
    settled = [transient_check(f"check_{temp:g}", header, netlist, folder, vdd, table, temp, near, code) for temp in (cold, hot)]
    _, check = measure.largest_difference([table.vref(code, cold), table.vref(code, hot)], settled)
    if check > CHECK_LIMIT:
        raise BenchError(f"a dc point at code {code} is {check * 1e6:.2f} uV off the settled transient")

    # the verilog-a model at the same code, supply and temperatures
    card = model.model_card("trenva_fit", macro, rout, current)
    card_ptat = model.model_card("trenva_ptat", proportional, rout, current)
    (folder / "trenva_model.spice").write_text(f"* fitted at corner {env['SIGNOFF_CORNER']}\n{card}\n")
    temps, outputs = model_sweep("model", folder, vdd, [("trenva_fit", code, card), ("trenva_ptat", code, card_ptat)])
    if not np.allclose(temps, TEMPS):
        raise BenchError("model and transistor temperatures differ")
    index, error = measure.largest_difference(transistors, outputs[0])
    _, error_ptat = measure.largest_difference(transistors, outputs[1])

    figures = {
        "error_uv": error * 1e6,
        "error_at_c": float(TEMPS[index]),
        "error_proportional_uv": error_ptat * 1e6,
        "code": code,
        "fit_rms_uv": rms * 1e6,
        "v27_mv": macro.v27 * 1e3,
        "s16_uv_per_k": macro.s16 * 1e6,
        "c16_nv_per_k2": macro.c16 * 1e9,
        "a_mv": macro.a * 1e3,
        "b_uv_per_k": macro.b * 1e6,
        "u": macro.u,
        "s_line_mv_per_v": s_line * 1e3,
        "rout_mohm": rout * 1e-6,
        "idd27_na": current["idd27"] * 1e9,
        "idd_tc_per_k": current["idd_tc"],
        "idd_code": current["idd_code"],
        "idd_startup_na": branch[room] * 1e9,
        "transient_check_uv": check * 1e6,
        "transient_steps": cost["transient_steps"],
        "dc_points": cost["dc_points"],
    }
    (folder / "model.json").write_text(json.dumps({"law": asdict(macro), "rout": rout, **current, "code": code}, indent=2) + "\n")
    print_figures(figures)


if __name__ == "__main__":
    run(main, "model")
