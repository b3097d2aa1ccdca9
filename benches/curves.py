#!/usr/bin/env python3

import csv
import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from die import (
    ALL_CODES, CHECK_LIMIT, FIT_CODES, POWERUP_END, POWERUP_KEEP, RELAX_HOLD, ROOT, SETTLE_HOLD,
    SUPPLY_RAMP, WALK_CODES, WALK_HOLD, BenchError, check_regulation, cost, deck_fields,
    environment, header_seed, law, levels, measure, mismatch_free_header, node_cards, node_state,
    point, Points, print_figures, read, run, run_ngspice, settle, transient_check, vector, walk,
)
from trenva_trim import shipped  # noqa: E402

CURVE_CODES = (law.CODE_MIN, law.CODE_MID, law.CODE_MAX)
CURVE_STEP = 2.0
BOX_STEP = 1.0
CURRENT_CODES = (law.CODE_MIN, law.CODE_MID)
CURRENT_TEMPS = (0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0)
CURRENT_HOLD = 1.5e-3
SUPPLY_LOW = 1.5
SUPPLY_HIGH = 1.95
SUPPLY_STEP = 0.05
SUPPLY_HOLD = 2e-3
LOAD_MAX = 0.5e-9
LOAD_STEP = 0.1e-9
NOISE_START = 0.1
NOISE_STOP = 100e3
NOISE_POINTS = 10
NOISE_BAND = (0.1, 10.0)
NOISE_SPOTS = (10.0, 1e3)
NOISE_CORNER = "tt"
STARTUP = "xstartup."
STARTUP_BRANCH = f".include {ROOT}/cells/startup.spice\nXstartup vdd 0 ctl vrc g4 pg vref na nb startup"


def powerup(header, netlist, folder, vdd):
    # the whole state at the end of the power-up, start-up branch included, which die.powerup
    # leaves out because the trim die has no start-up branch
    fields = {
        **deck_fields(header, netlist, vdd, law.ROOM),
        "stop": POWERUP_END,
        "keep": POWERUP_KEEP,
        **levels(law.CODE_MID, vdd),
    }
    work = run_ngspice("powerup", folder, "trim_powerup.sp", fields)
    data = read("powerup", work / "powerup.raw")
    check_regulation("powerup", data, [-1], lambda row: "the end of the power-up")
    startup = {}
    for key, values in data.items():
        if key.startswith(f"v({STARTUP}") and key.endswith(")") and "#" not in key:
            startup[key[2:-1]] = float(values[-1])
    if not startup:
        raise BenchError("powerup: the raw file holds no node of the start-up branch")
    return node_state(data, -1), startup


def supply_steps(name, header, netlist, folder, vdd, code, start):
    # a dc sweep of the supply falls into gmin stepping with the start-up branch in place, so the
    # supply is stepped in a transient and read at the end of each hold
    supplies = np.round(np.arange(SUPPLY_LOW, SUPPLY_HIGH + SUPPLY_STEP / 2, SUPPLY_STEP), 6)
    ends = SUPPLY_HOLD * np.arange(1, supplies.size + 1)
    results = settle(name, header, netlist, folder, vdd, code, law.ROOM, start, list(zip(ends, supplies)),
                     elements=STARTUP_BRANCH, window=(SUPPLY_HOLD - SUPPLY_RAMP) / 5)
    return [(float(supply), vref, idd) for supply, (vref, idd) in zip(supplies, results)]


def noise_and_load(header, netlist, folder, vdd, code, start):
    name = "noise"
    fields = {
        **deck_fields(header, netlist, vdd, law.ROOM),
        "nodeset": node_cards(".nodeset", start),
        "load_max": f"{LOAD_MAX:g}",
        "load_step": f"{LOAD_STEP:g}",
        "noise_points": NOISE_POINTS,
        "noise_start": f"{NOISE_START:g}",
        "noise_stop": f"{NOISE_STOP:g}",
        **levels(code, vdd),
    }
    work = run_ngspice(name, folder, "curves_noise.sp", fields)
    operating = read(name, work / "op.raw")
    check_regulation(name, operating, [0], lambda row: f"the operating point of code {code}")

    load = read(name, work / "load.raw")
    currents = vector(name, load, "i(i-sweep)")
    check_regulation(name, load, range(currents.size), lambda row: f"a load of {currents[row] * 1e9:.2f} nA")
    if currents.size < 3 or not np.isclose(currents[-1], LOAD_MAX, rtol=1e-6):
        raise BenchError(f"{name}: the load sweep does not reach {LOAD_MAX:g} A")
    slope = np.polyfit(currents, vector(name, load, "v(vref)"), 1)[0]

    spectrum = read(name, work / "noise.raw")
    frequency = vector(name, spectrum, "frequency")
    density = vector(name, spectrum, "onoise_spectrum")
    if frequency[0] > NOISE_BAND[0] * 1.0001 or frequency[-1] < NOISE_SPOTS[-1]:
        raise BenchError(f"{name}: the noise sweep does not cover {NOISE_BAND[0]:g} Hz to {NOISE_SPOTS[-1]:g} Hz")
    if not np.all(density > 0):
        raise BenchError(f"{name}: the noise density is not positive everywhere")
    return -slope, frequency, density


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    corner = env["SIGNOFF_CORNER"]
    seed = header_seed(header)[1]
    mid, cold, room, hot = law.CODE_MID, law.COLD, law.ROOM, law.HOT

    # mismatch-free die: power-up and a settling hold at mid code and 27 degC, then to 0 degC
    header = mismatch_free_header(header, folder, seed)
    state, startup = powerup(header, netlist, folder, vdd)
    state = walk("settle", header, netlist, folder, vdd, room, [mid], [SETTLE_HOLD], state)[mid]
    points = Points("die")
    point("mid_cold", header, netlist, folder, vdd, points, mid, room, state, [(cold, cold - room)])

    # every code at 0 degC, reached by the pins, then swept to 27 and 70 degC
    holds = [RELAX_HOLD] + [WALK_HOLD] * (len(WALK_CODES) - 1)
    ends = walk("walk", header, netlist, folder, vdd, cold, WALK_CODES, holds, points.state(mid, cold))
    point(f"code_{mid}", header, netlist, folder, vdd, points, mid, cold, ends[mid],
          [(hot, BOX_STEP), (room, room - cold)])
    for code in WALK_CODES[1:]:
        if code in CURVE_CODES:
            sweeps = [(hot, CURVE_STEP), (room, room - cold)]
        else:
            sweeps = [(room, room - cold), (hot, hot - cold)]
        point(f"code_{code}", header, netlist, folder, vdd, points, code, cold, ends[code], sweeps)

    # the procedure as the tester runs it, with the coefficients that the package ships; the
    # corner's own fit is written beside them and gives fit_code
    grid = np.array([[points.vref(code, temp) for temp in (cold, room, hot)] for code in FIT_CODES])
    own = law.fit(np.array(FIT_CODES, dtype=float), np.array([cold, room, hot]), grid)
    own = replace(own, corner=corner)
    (folder / "coefficients.json").write_text(json.dumps(own.to_json(), indent=2) + "\n")
    coefficients = shipped.load().coefficients
    v27, v70 = points.vref(mid, room), points.vref(mid, hot)
    code = law.solve(coefficients, v27, v70)
    fit_code = law.solve(own, v27, v70)
    if not points.has(code, cold + BOX_STEP):
        point(f"code_{code}_box", header, netlist, folder, vdd, points, code, cold, ends[code], [(hot, BOX_STEP)])

    # the trimmed code against a settled transient at both ends
    neighbour = code + 1 if code < law.CODE_MAX else code - 1
    settled = [
        transient_check(f"check_{code}_{temp:g}", header, netlist, folder, vdd, points, temp, neighbour, code)
        for temp in (cold, hot)
    ]
    _, check = measure.largest_difference([points.vref(code, cold), points.vref(code, hot)], settled)

    # vref over temperature
    curve_temps = np.arange(cold, hot + CURVE_STEP / 2, CURVE_STEP)
    box_temps = np.arange(cold, hot + BOX_STEP / 2, BOX_STEP)
    rows = []
    for label, curve_code in [(str(c), c) for c in CURVE_CODES] + [("trimmed", code)]:
        rows += [(label, curve_code, float(temp), points.vref(curve_code, temp)) for temp in curve_temps]
    write_table(folder / "temperature.csv", ["curve", "code", "temp_c", "vref_v"], rows)

    # slope against code, measured and as the procedure predicts it from the code-16 readings
    tester = law.tester_slope(coefficients, v27, v70)
    predicted = law.predict(coefficients, tester, np.array(ALL_CODES))
    rows = []
    for other in ALL_CODES:
        slope = (points.vref(other, hot) - points.vref(other, cold)) / (hot - cold)
        rows.append((other, points.vref(other, cold), points.vref(other, hot), slope, float(predicted[other])))
    write_table(folder / "codes.csv", ["code", "vref_0c_v", "vref_70c_v", "slope_v_per_c", "law_v_per_c"], rows)
    residual, best, _ = measure.residual_lsb(np.array([row[3] for row in rows]))

    # supply current of the macro, start-up branch included, from held transients; a dc sweep
    # with the start-up branch falls into gmin stepping because its injector node floats
    rows, shift = [], 0.0
    for current_code in CURRENT_CODES:
        for temp in CURRENT_TEMPS:
            start = {**points.state(current_code, temp), **startup}
            (vref, idd), = settle(f"current_{current_code}_{temp:g}", header, netlist, folder, vdd, current_code,
                                  temp, start, [(CURRENT_HOLD, vdd)], elements=STARTUP_BRANCH,
                                  window=(CURRENT_HOLD - SUPPLY_RAMP) / 5)
            shift = max(shift, abs(vref - points.vref(current_code, temp)))
            rows.append((current_code, temp, vref, idd))
    write_table(folder / "current.csv", ["code", "temp_c", "vref_v", "idd_a"], rows)
    currents = {(row[0], row[1]): row[3] for row in rows}

    rows = []
    for supply_code in CURRENT_CODES:
        start = {**points.state(supply_code, room), **startup}
        rows += [(supply_code, *values) for values in
                 supply_steps(f"supply_{supply_code}", header, netlist, folder, vdd, supply_code, start)]
    write_table(folder / "supply.csv", ["code", "vdd_v", "vref_v", "idd_a"], rows)
    line = [row for row in rows if row[0] == mid]
    line_sensitivity = abs(line[-1][2] - line[0][2]) / (line[-1][1] - line[0][1]) / v27 * 100

    figures = {
        "vref16_mv": v27 * 1e3,
        "code": code,
        "fit_code": fit_code,
        "best_code": best,
        "vref_trimmed_mv": points.vref(code, room) * 1e3,
        "tc16_ppm": measure.box_tc_ppm(box_temps, [points.vref(mid, t) for t in box_temps]),
        "tc_ppm": measure.box_tc_ppm(box_temps, [points.vref(code, t) for t in box_temps]),
        "residual_lsb": residual,
        "idd0_na": currents[(law.CODE_MIN, room)] * 1e9,
        "idd16_na": currents[(mid, room)] * 1e9,
        "idd0_max_na": max(currents[(law.CODE_MIN, t)] for t in CURRENT_TEMPS) * 1e9,
        "idd0_max_supply_na": max(row[3] for row in rows if row[0] == law.CODE_MIN) * 1e9,
        "line_pct_per_v": line_sensitivity,
        "startup_shift_uv": shift * 1e6,
    }

    # noise and output resistance at the trimmed code, typical corner only
    if corner == NOISE_CORNER:
        start = {**points.state(code, room), **startup}
        resistance, frequency, density = noise_and_load(header, netlist, folder, vdd, code, start)
        write_table(folder / "noise.csv", ["frequency_hz", "density_v_per_rthz"],
                    zip(map(float, frequency), map(float, density)))
        figures["rout_kohm"] = resistance / 1e3
        figures["noise_10hz_nv"] = measure.spot_density(frequency, density, NOISE_SPOTS[0]) * 1e9
        figures["noise_1khz_nv"] = measure.spot_density(frequency, density, NOISE_SPOTS[1]) * 1e9
        figures["noise_01_10hz_uv"] = measure.integrated_noise(frequency, density, *NOISE_BAND) * 1e6

    figures["transient_check_uv"] = check * 1e6
    figures["transient_steps"] = cost["transient_steps"]
    figures["dc_points"] = cost["dc_points"]
    print_figures(figures)
    if check > CHECK_LIMIT:
        raise BenchError(
            f"a dc point of code {code} is {check * 1e6:.2f} uV off the settled transient, "
            f"more than {CHECK_LIMIT * 1e6:g} uV"
        )


if __name__ == "__main__":
    run(main, "curves")
