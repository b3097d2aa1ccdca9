#!/usr/bin/env python3

import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from die import (
    ALL_CODES, CHECK_LIMIT, FIT_CODES, RELAX_HOLD, SECOND_SEED_OFFSET, SEED_MATCH, WALK_HOLD,
    BenchError, Points, code_table, cost, environment, header_seed, law, measure,
    mismatch_free_header, point, print_figures, run, transient_check, walk,
)
from trenva_trim import modes, shipped  # noqa: E402
from trenva_trim.waveform import WaveformError, read_table  # noqa: E402

WINDOW_REACH = 3
WIDENINGS = 4
# a hold of the walk for each this many codes of a jump, so that a long jump still ends
# within newton's reach of the new code
JUMP_CODES = 8


def write_table(path, points, codes, title):
    lines = [f"# {title}, written by benches/trim_bench.py", "code temp vref"]
    for code in codes:
        for temp in (law.COLD, law.ROOM, law.HOT):
            lines.append(f"{code} {temp:g} {points.vref(code, temp):.10f}")
    path.write_text("\n".join(lines) + "\n")


def fit_sweep(path, corner):
    # the same table and fit as `trenva-trim fit --sweep`
    try:
        table = read_table(path)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    codes, temps, grid = law.sweep_grid(table["code"], table["temp"], table["vref"])
    return replace(law.fit(codes, temps, grid), corner=corner)


def walk_order(start, codes):
    # up from the start code, then down, so that no jump crosses the whole range twice
    above = sorted(code for code in codes if code > start)
    below = sorted((code for code in codes if code < start), reverse=True)
    order = [start, *above, *below]
    holds = [WALK_HOLD] + [
        WALK_HOLD * (1 + abs(code - previous) // JUMP_CODES) for previous, code in zip(order, order[1:])
    ]
    return order, holds


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd, corner = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"], env["SIGNOFF_CORNER"]
    seed = header_seed(header)[1]
    mid, cold, room, hot = law.CODE_MID, law.COLD, law.ROOM, law.HOT
    package = shipped.load()
    from_room = [(cold, cold - room), (hot, hot - room)]

    # mismatch-free die: power-up at mid code, then the sweep codes at 27 degC
    nominal_header = mismatch_free_header(header, folder, seed)
    nominal, ends = code_table("nominal_", nominal_header, netlist, folder, vdd, FIT_CODES)
    write_table(folder / "sweep.txt", nominal, FIT_CODES, f"mismatch-free code sweep of the trim bench at {corner}")
    write_table(folder / "code16.txt", nominal, [mid], f"mismatch-free code-16 readings of the trim bench at {corner}")
    coefficients = fit_sweep(folder / "sweep.txt", corner)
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

    # the die relaxed at mid code from the mismatch-free state, and the tester readings there
    die = Points("die")
    relaxed = walk("die_relax", header, netlist, folder, vdd, cold, [mid], [RELAX_HOLD], nominal.state(mid, cold))
    point("die_16", header, netlist, folder, vdd, die, mid, cold, relaxed[mid], [(room, room - cold), (hot, hot - cold)])
    v27, v70 = die.vref(mid, room), die.vref(mid, hot)
    code = law.solve(coefficients, v27, v70)
    shipped_code = law.solve(package.coefficients, v27, v70)
    one_temperature = modes.one_temperature(package.coefficients, package.line, v27)
    boxed = {code, shipped_code, one_temperature.code, package.default_code}

    # each code reached by the pins in a transient from a measured code, then a dc point there:
    # 0 to 70 degC in 1 degC steps where a box tc is wanted, else the two ends
    walks, reached = [], {}

    def take(codes):
        new = [c for c in codes if not die.has(c, hot)]
        if not new:
            return
        start = min((c for c in ALL_CODES if die.has(c, cold)), key=lambda c: (abs(c - new[0]), c))
        order, holds = walk_order(start, new)
        ends = walk(f"die_walk{len(walks)}", header, netlist, folder, vdd, cold, order, holds, die.state(start, cold))
        walks.append(order)
        for c in order[1:]:
            reached[c] = ends[c]
            if c in boxed:
                sweeps = [(hot, 1.0)]
            else:
                sweeps = [(hot, hot - cold)]
                if c in (law.CODE_MIN, law.CODE_MAX):
                    sweeps.append((room, room - cold))
            point(f"die_{c}", header, netlist, folder, vdd, die, c, cold, ends[c], sweeps)

    window = measure.trim_window(code, WINDOW_REACH, law.CODE_MIN, law.CODE_MAX)
    take(sorted(set(window) | boxed))
    # a boxed code already read at its ends only (mid code, from the tester readings) gets its
    # 1 degC sweep from the state that it holds at 0 degC
    for c in sorted(boxed):
        if not die.has(c, cold + 1.0):
            point(f"die_{c}_box", header, netlist, folder, vdd, die, c, cold, die.state(c, cold), [(hot, 1.0)])
    widened = []
    for _ in range(WIDENINGS + 1):
        measured = {c: (die.vref(c, hot) - die.vref(c, cold)) / (hot - cold) for c in ALL_CODES if die.has(c, hot)}
        missing = measure.codes_to_widen(measured, coefficients.u, law.CODE_MIN, law.CODE_MAX)
        if not missing:
            break
        if len(widened) == WIDENINGS:
            raise BenchError(f"codes {missing} are still wanted after {WIDENINGS} widenings of the window")
        widened.append(missing)
        take(missing)
    residual, best, neighbour = measure.residual_on_codes(measured, law.CODE_MIN, law.CODE_MAX)
    if not die.has(best, room):
        point(f"die_{best}_room", header, netlist, folder, vdd, die, best, cold, reached[best], [(room, room - cold)])

    temps = np.arange(cold, hot + 0.5, 1.0)

    def box_tc(c):
        return measure.box_tc_ppm(temps, [die.vref(c, temp) for temp in temps])

    # the same die driven onto both codes by its pins from a neighbour code, as a tester does
    targets = [code] if best == code else [code, best]
    start = next(
        c for c in (code + 1, code - 1, code + 2, code - 2)
        if c in ALL_CODES and c not in targets and die.has(c, cold) and die.has(c, hot)
    )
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

    spread = [c for c in window if abs(c - code) <= WINDOW_REACH] + [c for codes in widened for c in codes]
    figures = {
        "tc_ppm": box_tc(code),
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
        "step_ppm": abs(measured[best] - measured[neighbour]) / die.vref(best, room) * 1e6,
        "shipped_code": shipped_code,
        "shipped_tc_ppm": box_tc(shipped_code),
        "default_code": package.default_code,
        "default_tc_ppm": box_tc(package.default_code),
        "onetemp_code": one_temperature.code,
        "onetemp_slope16_ppm": one_temperature.slope / v27 * 1e6,
        "onetemp_tc_ppm": box_tc(one_temperature.code),
        "window_low": min(spread),
        "window_high": max(spread),
        "widenings": len(widened),
        "codes_measured": sum(die.has(c, hot) for c in ALL_CODES),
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
