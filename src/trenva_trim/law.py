import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from . import measure

CODE_MIN = 0
CODE_MAX = 31
CODE_MID = 16
MIN_CODES = 8

ROOM = 27.0
HOT = 70.0
COLD = 0.0

VREF_MIN = 0.3
VREF_MAX = 1.2

REJECT_LSB = 0.5


class TrimError(ValueError):
    pass


def require_fields(data, keys, what, verb):
    # a JSON object that holds every key, or a TrimError that names the missing ones
    if not isinstance(data, dict):
        raise TrimError(f"{what} must be a JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise TrimError(f"{what} {verb} {', '.join(missing)}")


@dataclass(frozen=True)
class Coefficients:
    gain: float
    u: float
    offset: float
    corner: str = ""

    def __post_init__(self):
        for name in ("gain", "u", "offset"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TrimError(f"coefficient {name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise TrimError(f"coefficient {name} is not finite ({value})")
        if not isinstance(self.corner, str):
            raise TrimError(f"corner must be a string, got {self.corner!r}")
        if self.gain <= 0:
            raise TrimError(
                f"gain must be positive because the slope falls as the code rises, got {self.gain:g} V/°C"
            )
        if not 0 < self.u <= 1:
            raise TrimError(f"u must be in (0, 1], got {self.u:g}")
        if abs(self.offset) > self.gain:
            raise TrimError(
                f"offset {self.offset:g} V/°C is larger in magnitude than gain {self.gain:g} V/°C"
            )

    def to_json(self):
        return {
            "gain_v_per_c": self.gain,
            "u": self.u,
            "offset_v_per_c": self.offset,
            "corner": self.corner,
        }

    @classmethod
    def from_json(cls, data):
        require_fields(data, ("gain_v_per_c", "u", "offset_v_per_c"), "coefficients", "lack")
        return cls(
            gain=data["gain_v_per_c"],
            u=data["u"],
            offset=data["offset_v_per_c"],
            corner=data.get("corner", ""),
        )


def _law(code, s16, gain, u):
    return s16 - gain * np.log((1.0 + code * u) / (1.0 + CODE_MID * u))


def predict(coefficients, s16, code):
    result = _law(np.asarray(code, dtype=float), s16, coefficients.gain, coefficients.u)
    return float(result) if np.ndim(result) == 0 else result


def _column(temps, target):
    hits = np.flatnonzero(np.isclose(temps, target, rtol=0.0, atol=1e-9))
    if hits.size == 0:
        raise TrimError(f"sweep has no point at {target:g} °C")
    if hits.size > 1:
        raise TrimError(f"sweep has more than one point at {target:g} °C")
    return int(hits[0])


def fit(codes, temps, vref):
    codes = np.asarray(codes, dtype=float)
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)

    if codes.ndim != 1 or temps.ndim != 1:
        raise TrimError("codes and temperatures must be one-dimensional")
    if vref.shape != (codes.size, temps.size):
        raise TrimError(
            f"vref has shape {vref.shape}, expected ({codes.size}, {temps.size})"
        )
    if vref.size == 0:
        raise TrimError("sweep is empty")
    for name, values in (("codes", codes), ("temperatures", temps), ("vref", vref)):
        if not np.all(np.isfinite(values)):
            raise TrimError(f"{name} contain non-finite values")
    if codes.size < MIN_CODES:
        raise TrimError(f"fit needs at least {MIN_CODES} codes, got {codes.size}")
    if np.unique(codes).size != codes.size:
        raise TrimError("codes are repeated")
    if codes.min() < CODE_MIN or codes.max() > CODE_MAX:
        raise TrimError(f"codes must lie in {CODE_MIN}..{CODE_MAX}")

    cold = vref[:, _column(temps, COLD)]
    room = vref[:, _column(temps, ROOM)]
    hot = vref[:, _column(temps, HOT)]
    box = (hot - cold) / (HOT - COLD)
    tester = (hot - room) / (HOT - ROOM)
    offset = float(np.mean(box - tester))

    span = float(box.max() - box.min())
    if span <= 0:
        raise TrimError("box slope does not change with code")

    # fit in uV/°C because the solver's default tolerances are too coarse for V/°C
    order = np.argsort(codes)
    scaled = box * 1e6
    s16_guess = float(np.interp(CODE_MID, codes[order], scaled[order]))
    low, high = order[0], order[-1]
    log_span = math.log((1 + codes[high] * 0.1) / (1 + codes[low] * 0.1))
    gain_guess = (scaled[low] - scaled[high]) / log_span
    try:
        popt, _ = curve_fit(
            _law,
            codes,
            scaled,
            p0=(s16_guess, gain_guess, 0.1),
            bounds=((-np.inf, -np.inf, 1e-6), (np.inf, np.inf, 10.0)),
        )
    except (RuntimeError, ValueError) as error:
        raise TrimError(f"fit of the trim law failed: {error}") from None
    if not np.all(np.isfinite(popt)):
        raise TrimError("fit of the trim law gave non-finite coefficients")

    residual = scaled - _law(codes, *popt)
    rms = float(np.sqrt(np.mean(residual**2))) * 1e-6
    if rms > 0.1 * span:
        raise TrimError(
            f"sweep does not follow the trim law (rms residual {rms:.3g} V/°C, "
            f"slope span {span:.3g} V/°C)"
        )

    return Coefficients(gain=float(popt[1]) * 1e-6, u=float(popt[2]), offset=offset)


def _check_voltage(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite ({value})")
    if not VREF_MIN <= value <= VREF_MAX:
        raise TrimError(
            f"{name} = {value:g} V is outside {VREF_MIN:g} .. {VREF_MAX:g} V"
        )


def tester_slope(coefficients, v27, v70):
    _check_voltage("v27", v27)
    _check_voltage("v70", v70)
    return (float(v70) - float(v27)) / (HOT - ROOM) + coefficients.offset


def code_for_slope(coefficients, s16):
    if isinstance(s16, bool) or not isinstance(s16, (int, float, np.floating, np.integer)):
        raise TrimError(f"slope at code {CODE_MID} must be a number, got {s16!r}")
    if not math.isfinite(s16):
        raise TrimError(f"slope at code {CODE_MID} is not finite ({s16})")

    exponent = s16 / coefficients.gain
    if exponent > 700:
        ideal = math.inf
    else:
        ideal = ((1 + CODE_MID * coefficients.u) * math.exp(exponent) - 1) / coefficients.u
    ideal = min(max(ideal, CODE_MIN), CODE_MAX)

    candidates = {math.floor(ideal), math.ceil(ideal)}
    return min(
        sorted(candidates),
        key=lambda code: abs(predict(coefficients, s16, code)),
    )


def solve(coefficients, v27, v70):
    return code_for_slope(coefficients, tester_slope(coefficients, v27, v70))


@dataclass(frozen=True)
class Verdict:
    code: int
    neighbour: int
    slope: float
    residual: float
    step: float

    @property
    def residual_lsb(self):
        return abs(self.residual) / self.step

    @property
    def accepted(self):
        return self.residual_lsb <= REJECT_LSB


def neighbour(coefficients, s16, code):
    # the step of the trim bench's residual, taken on the predicted slopes
    slopes = predict(coefficients, s16, np.arange(CODE_MIN, CODE_MAX + 1))
    return measure.neighbour_code(slopes, code)


def assess_slope(coefficients, s16):
    code = code_for_slope(coefficients, s16)
    other = neighbour(coefficients, s16, code)
    residual = predict(coefficients, s16, code)
    step = abs(residual - predict(coefficients, s16, other))
    return Verdict(code=code, neighbour=other, slope=s16, residual=residual, step=step)


def assess(coefficients, v27, v70):
    return assess_slope(coefficients, tester_slope(coefficients, v27, v70))


def sweep_grid(codes, temps, vref):
    # a sweep table, one row a point, as a grid of codes by temperatures
    try:
        codes, temps, vref = (np.asarray(column, dtype=float) for column in (codes, temps, vref))
    except (TypeError, ValueError):
        raise TrimError("sweep columns are not numeric") from None
    if not codes.ndim == temps.ndim == vref.ndim == 1 or not codes.size == temps.size == vref.size:
        raise TrimError("sweep columns must be one-dimensional and of equal length")
    if codes.size == 0:
        raise TrimError("sweep is empty")
    for name, values in (("codes", codes), ("temperatures", temps), ("vref", vref)):
        if not np.all(np.isfinite(values)):
            raise TrimError(f"sweep {name} contain non-finite values")
    if np.any(codes != np.round(codes)):
        raise TrimError("sweep has a code that is not an integer")

    rows, columns = np.unique(codes), np.unique(temps)
    grid = np.full((rows.size, columns.size), np.nan)
    row = np.searchsorted(rows, codes)
    column = np.searchsorted(columns, temps)
    counts = np.zeros(grid.shape, dtype=int)
    np.add.at(counts, (row, column), 1)
    if np.any(counts > 1):
        raise TrimError("sweep repeats a code and temperature")
    if np.any(counts == 0):
        raise TrimError("sweep lacks some code and temperature pairs")
    grid[row, column] = vref
    return rows.astype(int), columns, grid
