#!/usr/bin/env python3

import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from die import (
    ALL_CODES, CHECK_LIMIT, FIT_CODES, RELAX_HOLD, SECOND_SEED_OFFSET, SEED_MATCH, WALK_CODES,
    WALK_HOLD, BenchError, Points, code_table, cost, environment, header_seed, law, measure,
    mismatch_free_header, point, print_figures, run, transient_check, vref_grid, walk,
)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    seed = header_seed(header)[1]
    mid, cold, room, hot = law.CODE_MID, law.COLD, law.ROOM, law.HOT
    if mid not in WALK_CODES[:1] or sorted(WALK_CODES) != list(ALL_CODES):
        raise BenchError("the walk does not start at the mid code and visit every code once")
    from_room = [(cold, cold - room), (hot, hot - room)]

    # mismatch-free die: power-up at mid code, then the fit codes at 27 degC
    nominal_header = mismatch_free_header(header, folder, seed)
    nominal, ends = code_table("nominal_", nominal_header, netlist, folder, vdd, FIT_CODES)
    grid = vref_grid(nominal, FIT_CODES)
    coefficients = law.fit(np.array(FIT_CODES, dtype=float), np.array([cold, room, hot]), grid)
    coefficients = replace(coefficients, corner=env["SIGNOFF_CORNER"])
    (folder / "coefficients.json").write_text(json.dumps(coefficients.to_json(), indent=2) + "\n")

    # a fit that still held mismatch would change with the seed
    other_seed = seed + SECOND_SEED_OFFSET
    other_header = mismatch_free_header(header, folder, other_seed)
    other = Points("nominal_other_seed")
    point("nominal_other_seed", other_header, netlist, folder, vdd, other, mid, room, ends[mid], from_room)
    difference = max(abs(other.vref(mid, temp) - nominal.vref(mid, temp)) for temp in (cold, room, hot))
    print(f"seed_difference_uv = {difference * 1e6:.4f}")
    if difference > SEED_MATCH:
        raise BenchError(
            f"mismatch-free VREF differs by {difference * 1e6:.1f} uV between seeds "
            f"{seed} and {other_seed}: the fit would carry one die's mismatch"
        )

    # the die: every code at 0 degC, reached by the pins from the mismatch-free state at mid code
    holds = [RELAX_HOLD] + [WALK_HOLD] * (len(WALK_CODES) - 1)
    ends = walk("die_walk", header, netlist, folder, vdd, cold, WALK_CODES, holds, nominal.state(mid, cold))
    die = Points("die")

    # tester readings at mid code
    point("die_16", header, netlist, folder, vdd, die, mid, cold, ends[mid], [(room, room - cold), (hot, hot - cold)])
    v27, v70 = die.vref(mid, room), die.vref(mid, hot)
    code = law.solve(coefficients, v27, v70)

    # box tc at the procedure's code, and the 0 and 70 degC values of every code
    point("die_box", header, netlist, folder, vdd, die, code, cold, ends[code], [(hot, 1.0)])
    for other_code in WALK_CODES:
        if not die.has(other_code, hot):
            sweeps = [(hot, hot - cold)]
            if other_code in (law.CODE_MIN, law.CODE_MAX):
                sweeps.append((room, room - cold))
            point(f"die_{other_code}", header, netlist, folder, vdd, die, other_code, cold, ends[other_code], sweeps)
    temps = np.arange(cold, hot + 0.5, 1.0)
    box = np.array([die.vref(code, temp) for temp in temps])
    tc = measure.box_tc_ppm(temps, box)

    table = np.array([[die.vref(c, cold), die.vref(c, hot)] for c in ALL_CODES])
    slopes = measure.endpoint_slopes([cold, hot], table)
    residual, best, neighbour = measure.residual_lsb(slopes)
    if not die.has(best, room):
        point(f"die_{best}_room", header, netlist, folder, vdd, die, best, cold, ends[best], [(room, room - cold)])

    # the same die driven onto both codes by its pins from a neighbour code, as a tester does
    targets = [code] if best == code else [code, best]
    start = next(c for c in (code + 1, code - 1, code + 2, code - 2) if c in ALL_CODES and c not in targets)
    reference, settled = [], []
    for temp in (cold, hot):
        for target in targets:
            settled.append(
                transient_check(f"check_{target}_{temp:g}", header, netlist, folder, vdd, die, temp, start, target)
            )
            reference.append(die.vref(target, temp))
    _, check = measure.largest_difference(reference, settled)

    def slope_ppm(c):
        return measure.slope_ppm(cold, die.vref(c, cold), hot, die.vref(c, hot), die.vref(c, room))

    figures = {
        "tc_ppm": tc,
        "residual_lsb": residual,
        "code": code,
        "best_code": best,
        "neighbour_code": neighbour,
        "vref_pre_mv": v27 * 1e3,
        "vref_post_mv": die.vref(code, room) * 1e3,
        "slope16_ppm": slope_ppm(mid),
        "slope0_ppm": slope_ppm(law.CODE_MIN),
        "slope31_ppm": slope_ppm(law.CODE_MAX),
        "best_slope_ppm": slope_ppm(best),
        "step_ppm": abs(slopes[best] - slopes[neighbour]) / die.vref(best, room) * 1e6,
        "idd_na": die.idd(mid, room) * 1e9,
        "fit_gain_uv_per_c": coefficients.gain * 1e6,
        "fit_u": coefficients.u,
        "transient_check_uv": check * 1e6,
        "transient_steps": cost["transient_steps"],
        "dc_points": cost["dc_points"],
    }
    print_figures(figures)
    if check > CHECK_LIMIT:
        raise BenchError(
            f"a dc point is {check * 1e6:.2f} uV off the settled transient of the same die, "
            f"more than {CHECK_LIMIT * 1e6:g} uV"
        )


if __name__ == "__main__":
    run(main, "trim")
