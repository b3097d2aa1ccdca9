import math
from dataclasses import dataclass

import numpy as np

from . import law
from .law import CODE_MID, COLD, HOT, ROOM, TrimError

# bounds of a sound line: a code-16 slope within 1 mV/°C, and a gradient within three times
# that of a level proportional to absolute temperature (1/300 per °C)
SLOPE_LIMIT = 1e-3
GRADIENT_LIMIT = 0.01


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite ({value})")
    return float(value)


@dataclass(frozen=True)
class SlopeLine:
    # the box slope at code 16 predicted from the reading at 27 °C alone
    v27: float
    slope: float
    gradient: float
    corners: tuple = ()

    def __post_init__(self):
        for name in ("v27", "slope", "gradient"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if not law.VREF_MIN <= self.v27 <= law.VREF_MAX:
            raise TrimError(f"v27 = {self.v27:g} V is outside {law.VREF_MIN:g} .. {law.VREF_MAX:g} V")
        if abs(self.slope) > SLOPE_LIMIT:
            raise TrimError(f"slope {self.slope:g} V/°C is beyond {SLOPE_LIMIT:g} V/°C")
        if abs(self.gradient) > GRADIENT_LIMIT:
            raise TrimError(f"gradient {self.gradient:g} /°C is beyond {GRADIENT_LIMIT:g} /°C")
        if not isinstance(self.corners, (tuple, list)) or not all(isinstance(name, str) for name in self.corners):
            raise TrimError(f"corners must be a list of names, got {self.corners!r}")
        object.__setattr__(self, "corners", tuple(self.corners))

    def predict(self, v27):
        return self.slope + self.gradient * (_number("v27", v27) - self.v27)

    def to_json(self):
        return {
            "v27_v": self.v27,
            "slope_v_per_c": self.slope,
            "gradient_per_c": self.gradient,
            "corners": list(self.corners),
        }

    @classmethod
    def from_json(cls, data):
        law.require_fields(data, ("v27_v", "slope_v_per_c", "gradient_per_c"), "the one-temperature line", "lacks")
        return cls(
            v27=data["v27_v"],
            slope=data["slope_v_per_c"],
            gradient=data["gradient_per_c"],
            corners=data.get("corners", ()),
        )


def code16_readings(codes, temps, vref):
    # VREF at code 16 at 0, 27 and 70 °C, from a sweep grid
    codes = np.asarray(codes)
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if vref.shape != (codes.size, temps.size):
        raise TrimError(f"vref has shape {vref.shape}, expected ({codes.size}, {temps.size})")
    rows = np.flatnonzero(codes == CODE_MID)
    if rows.size != 1:
        raise TrimError(f"sweep has {rows.size} rows of code {CODE_MID}, expected one")
    values = {}
    for temp in (COLD, ROOM, HOT):
        columns = np.flatnonzero(np.isclose(temps, temp, rtol=0.0, atol=1e-9))
        if columns.size != 1:
            raise TrimError(f"sweep has no single point at {temp:g} °C")
        values[temp] = _number(f"vref at {temp:g} °C", vref[rows[0], columns[0]])
    return values[COLD], values[ROOM], values[HOT]


def box_slope(v0, v70):
    return (v70 - v0) / (HOT - COLD)


def fit_line(v27, slopes, corners=()):
    v27 = np.asarray(v27, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if v27.ndim != 1 or slopes.shape != v27.shape:
        raise TrimError("v27 and slopes must be one-dimensional and of equal length")
    if v27.size < 2:
        raise TrimError(f"a line needs at least 2 readings, got {v27.size}")
    if not np.all(np.isfinite(v27)) or not np.all(np.isfinite(slopes)):
        raise TrimError("readings contain non-finite values")
    if np.ptp(v27) < 1e-4:
        raise TrimError("the readings at 27 °C lie within 0.1 mV, so they set no gradient")

    centre = float(v27.mean())
    gradient, slope = np.polyfit(v27 - centre, slopes, 1)
    return SlopeLine(v27=centre, slope=float(slope), gradient=float(gradient), corners=tuple(corners))


def one_temperature(coefficients, line, v27):
    law._check_voltage("v27", v27)
    return law.assess_slope(coefficients, line.predict(v27))
