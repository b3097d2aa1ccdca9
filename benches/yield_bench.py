#!/usr/bin/env python3

from pathlib import Path

import numpy as np

from die import (
    FIT_CODES, BenchError, code_table, cost, environment, header_copy, header_seed, law, measure,
    mismatch_free_header, model_sweep, print_figures, run, vref_grid,
)
from trenva_trim import model  # noqa: E402

DIE_SEEDS = tuple(range(501, 511))   # ten dies of the bench's own, apart from the trim samples
MODEL_DIES = 200
DRAW_SEED = 20261225
TC_LIMIT = 100.0                     # ppm/degC, the specification's trimmed TC
NAMES = ("v27", "s16", "c16", "a", "b", "u")
UNITS = (("v27_mv", 1e3), ("s16_uv_per_k", 1e6), ("c16_nv_per_k2", 1e9), ("a_mv", 1e3), ("b_uv_per_k", 1e6), ("u", 1.0))


def cards(prefix, laws):
    # the supply and output terms do not enter a temperature sweep without load
    current = {"idd27": 200e-9, "idd_tc": 0.0, "idd_code": 0.0}
    return [(f"{prefix}{index}", model.model_card(f"{prefix}{index}", each, 1e6, current)) for index, each in enumerate(laws)]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    mid, cold, room, hot = law.CODE_MID, law.COLD, law.ROOM, law.HOT
    temps = [cold, room, hot]
    codes = (mid, *FIT_CODES)

    # the procedure's coefficients from the mismatch-free die
    nominal_header = mismatch_free_header(header, folder, header_seed(header)[1])
    nominal, ends = code_table("nominal_", nominal_header, netlist, folder, vdd, FIT_CODES)
    coefficients = law.fit(np.array(FIT_CODES, dtype=float), np.array(temps), vref_grid(nominal, FIT_CODES))

    # seeded dies on transistors, each with its own law
    print("die  seed  " + "  ".join(name for name, _ in UNITS) + "  fit_rms_uv")
    laws = []
    for index, seed in enumerate(DIE_SEEDS):
        die_header = header_copy(header, folder, seed, mismatch=True)
        table, _ = code_table(f"die{index}_", die_header, netlist, folder, vdd, FIT_CODES, start=ends[mid])
        fitted, rms = model.fit(codes, temps, vref_grid(table, codes), vdd=vdd)
        laws.append(fitted)
        values = "  ".join(f"{getattr(fitted, name) * scale:.5g}" for name, (_, scale) in zip(NAMES, UNITS))
        print(f"{index:3d}  {seed}  {values}  {rms * 1e6:.1f}")
    vectors = np.array([each.as_vector() for each in laws])
    if np.unique(vectors[:, 0]).size != len(laws):
        raise BenchError("two seeded dies have the same level: the header's seed does not reach the mismatch")

    # model dies drawn from the joint spread of the seeded dies
    mean, covariance = vectors.mean(axis=0), np.cov(vectors, rowvar=False)
    draws = np.random.default_rng(DRAW_SEED).multivariate_normal(mean, covariance, size=MODEL_DIES)
    try:
        drawn = [model.MacroLaw(*draw) for draw in draws]
    except law.TrimError as error:
        raise BenchError(f"a drawn model die is not a valid law: {error}") from None

    # tester readings at mid code, the procedure, and the box tc at its code
    at_mid = cards("mid", drawn)
    sweep, readings = model_sweep("model_mid", folder, vdd, [(name, mid, card) for name, card in at_mid], room, hot, hot - room)
    trimmed = [law.solve(coefficients, v27, v70) for v27, v70 in readings]
    at_code = cards("die", drawn)
    sweep, curves = model_sweep("model_trimmed", folder, vdd, [(name, code, card) for (name, card), code in zip(at_code, trimmed)])
    tcs = np.array([measure.box_tc_ppm(sweep, curve) for curve in curves])
    passed = int(np.sum(tcs <= TC_LIMIT))

    figures = {
        "yield_pct": 100.0 * passed / MODEL_DIES,
        "tc_median_ppm": float(np.median(tcs)),
        "tc_worst_ppm": float(tcs.max()),
        "dies_at_code_0": trimmed.count(law.CODE_MIN),
        "dies_at_code_31": trimmed.count(law.CODE_MAX),
        "code_least": min(trimmed),
        "code_greatest": max(trimmed),
        "fit_gain_uv_per_c": coefficients.gain * 1e6,
        "fit_u": coefficients.u,
        "transient_steps": cost["transient_steps"],
        "dc_points": cost["dc_points"],
    }
    for (name, scale), value, sigma in zip(UNITS, mean, np.sqrt(np.diag(covariance))):
        figures[f"mean_{name}"] = value * scale
        figures[f"sigma_{name}"] = sigma * scale
    print_figures(figures)


if __name__ == "__main__":
    run(main, "yield")
