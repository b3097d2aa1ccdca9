import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from .law import CODE_MAX, CODE_MID, CODE_MIN, ROOM, TrimError

KELVIN = 273.15
VDD_NOMINAL = 1.8
MIN_POINTS = 8


@dataclass(frozen=True)
class MacroLaw:
    v27: float            # V, code 16, 27 degC, 1.8 V
    s16: float            # V/K
    c16: float            # V/K^2
    a: float              # V
    b: float              # V/K
    u: float
    s_line: float = 0.0   # V/V

    def __post_init__(self):
        for name, value in asdict(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"law parameter {name} must be a finite number, got {value!r}")
        if not 0 < self.u <= 1:
            raise TrimError(f"u must be in (0, 1], got {self.u:g}")

    def as_vector(self):
        return np.array([self.v27, self.s16, self.c16, self.a, self.b, self.u])


def code_term(code, u):
    return 2.0 * np.log((1.0 + np.asarray(code, dtype=float) * u) / (1.0 + CODE_MID * u))


def vref(law, code, temp, vdd=VDD_NOMINAL):
    temp = np.asarray(temp, dtype=float)
    dt = temp - ROOM
    v16 = law.v27 + law.s16 * dt + law.c16 * dt**2
    result = v16 - code_term(code, law.u) * (law.a + law.b * (temp + KELVIN)) + law.s_line * (vdd - VDD_NOMINAL)
    return float(result) if np.ndim(result) == 0 else result


def _points(codes, temps, values):
    codes = np.asarray(codes, dtype=float)
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or temps.ndim != 1 or values.shape != (codes.size, temps.size):
        raise TrimError(f"values have shape {values.shape}, expected ({codes.size}, {temps.size})")
    if values.size < MIN_POINTS:
        raise TrimError(f"fit needs at least {MIN_POINTS} points, got {values.size}")
    for name, array in (("codes", codes), ("temperatures", temps), ("values", values)):
        if not np.all(np.isfinite(array)):
            raise TrimError(f"{name} contain non-finite values")
    if np.unique(codes).size != codes.size or np.unique(temps).size != temps.size:
        raise TrimError("codes or temperatures are repeated")
    if codes.min() < CODE_MIN or codes.max() > CODE_MAX:
        raise TrimError(f"codes must lie in {CODE_MIN}..{CODE_MAX}")
    if temps.size < 3:
        raise TrimError("fit needs three temperatures")
    code_grid, temp_grid = np.meshgrid(codes, temps, indexing="ij")
    return code_grid.ravel(), temp_grid.ravel(), values.ravel()


def fit(codes, temps, values, vdd=VDD_NOMINAL, s_line=0.0, proportional=False):
    """The macro law through VREF at each code and temperature, measured at supply vdd.

    With proportional, the code term has no constant part (a = 0).
    """
    code, temp, value = _points(codes, temps, values)
    value = value - s_line * (vdd - VDD_NOMINAL)

    # start from the curve of the code nearest to 16 and a proportional code term
    mid = code == code[np.argmin(np.abs(code - CODE_MID))]
    quadratic = np.polyfit(temp[mid] - ROOM, value[mid], 2)
    c16, s16, v27 = (float(x) for x in quadratic)
    low, high = np.argmin(code), np.argmax(code)
    spread = code_term(code[low], 0.1) - code_term(code[high], 0.1)
    b_guess = -(value[high] - value[low]) / spread / (temp[low] + KELVIN)
    start = np.array([v27, s16, c16, 0.0, b_guess, 0.1])

    def residual(theta):
        law = MacroLaw(*theta[:3], 0.0 if proportional else theta[3], theta[4], u=theta[5])
        return (vref(law, code, temp) - value) * 1e3

    scale = np.array([1e-3, 1e-6, 1e-8, 1e-3, 1e-6, 1e-2])
    lower = np.array([-np.inf] * 5 + [1e-3])
    upper = np.array([np.inf] * 5 + [1.0])
    try:
        solution = least_squares(residual, start, x_scale=scale, bounds=(lower, upper), xtol=1e-12, ftol=1e-12)
    except (ValueError, TrimError) as error:
        raise TrimError(f"fit of the macro law failed: {error}") from None
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise TrimError(f"fit of the macro law did not converge: {solution.message}")
    theta = solution.x.copy()
    if proportional:
        theta[3] = 0.0
    law = MacroLaw(*theta[:5], u=float(theta[5]), s_line=s_line)
    rms = float(np.sqrt(np.mean((vref(law, code, temp, vdd) - (value + s_line * (vdd - VDD_NOMINAL))) ** 2)))
    return law, rms


def fit_supply_current(codes, temps, currents, u):
    """ln Idd = ln idd27 + idd_tc*(T - 27) - idd_code*code_term(c)."""
    code, temp, current = _points(codes, temps, currents)
    if np.any(current <= 0):
        raise TrimError("supply currents must be positive")
    design = np.column_stack([np.ones_like(temp), temp - ROOM, -code_term(code, u)])
    solution, *_ = np.linalg.lstsq(design, np.log(current), rcond=None)
    return {"idd27": float(math.exp(solution[0])), "idd_tc": float(solution[1]), "idd_code": float(solution[2])}


def model_card(name, law, rout, current):
    values = {**asdict(law), "rout": rout, **current}
    pairs = [f"{key}={value:.9g}" for key, value in values.items()]
    return f".model {name} trenva " + " ".join(pairs)
