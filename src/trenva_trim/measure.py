import math
from collections.abc import Mapping

import numpy as np
from scipy.integrate import trapezoid


class MeasurementError(ValueError):
    pass


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains non-finite values")
    return array


def _pair(xname, x, yname, y, minimum):
    x = _series(xname, x, minimum)
    y = _series(yname, y, minimum)
    if x.size != y.size:
        raise MeasurementError(f"{xname} has {x.size} points but {yname} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{xname} is not strictly increasing")
    return x, y


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite ({number})")
    return number


def box_tc_ppm(temps, vref):
    temps, vref = _pair("temps", temps, "vref", vref, 2)
    mean = vref.mean()
    if mean == 0:
        raise MeasurementError("vref has zero mean")
    return float((vref.max() - vref.min()) / (mean * (temps[-1] - temps[0])) * 1e6)


def slope_ppm(t1, v1, t2, v2, vnom):
    t1, v1, t2, v2, vnom = (
        _scalar(name, value)
        for name, value in (("t1", t1), ("v1", v1), ("t2", t2), ("v2", v2), ("vnom", vnom))
    )
    if t2 == t1:
        raise MeasurementError("t1 and t2 are equal")
    if vnom == 0:
        raise MeasurementError("vnom is zero")
    return (v2 - v1) / (t2 - t1) / vnom * 1e6


def endpoint_slopes(temps, vref_by_code):
    temps = _series("temps", temps, 2)
    if np.any(np.diff(temps) <= 0):
        raise MeasurementError("temps is not strictly increasing")
    try:
        table = np.atleast_2d(np.asarray(vref_by_code, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError("vref_by_code is not numeric") from None
    if table.ndim != 2 or table.size == 0:
        raise MeasurementError("vref_by_code must be a non-empty table of codes by temperatures")
    if table.shape[1] != temps.size:
        raise MeasurementError(
            f"vref_by_code has {table.shape[1]} temperatures but temps has {temps.size}"
        )
    if not np.all(np.isfinite(table)):
        raise MeasurementError("vref_by_code contains non-finite values")
    return (table[:, -1] - table[:, 0]) / (temps[-1] - temps[0])


def best_code(slopes):
    slopes = _series("slopes", slopes)
    return int(np.argmin(np.abs(slopes)))


def neighbour_code(slopes, best):
    last = slopes.size - 1
    inside = [code for code in (best - 1, best + 1) if 0 <= code <= last]

    crossing = [code for code in inside if slopes[code] * slopes[best] < 0]
    if crossing:
        return min(crossing, key=lambda code: abs(slopes[code]))

    if len(inside) == 1:
        return inside[0]

    # the slope stays on one side here, so follow the local trend towards zero
    trend = slopes[best + 1] - slopes[best - 1]
    direction = -np.sign(slopes[best]) * np.sign(trend)
    return best - 1 if direction < 0 else best + 1


def residual_lsb(slopes):
    slopes = _series("slopes", slopes, 2)
    best = int(np.argmin(np.abs(slopes)))
    neighbour = neighbour_code(slopes, best)
    step = abs(slopes[best] - slopes[neighbour])
    if step == 0:
        raise MeasurementError(f"codes {best} and {neighbour} give the same slope")
    return float(abs(slopes[best]) / step), best, neighbour


def _code(name, value, first, last):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be a whole number, got {value!r}")
    if not first <= value <= last:
        raise MeasurementError(f"{name} {value} lies outside {first}..{last}")
    return int(value)


def _measured(slopes, first, last):
    if not isinstance(slopes, Mapping):
        raise MeasurementError("slopes must map codes to slopes")
    if len(slopes) < 2:
        raise MeasurementError(f"slopes needs at least 2 codes, got {len(slopes)}")
    codes = sorted(_code("code", code, first, last) for code in slopes)
    values = np.array([_scalar(f"slope of code {code}", slopes[code]) for code in codes])
    return np.array(codes), values


def trim_window(code, reach, first, last):
    if isinstance(reach, bool) or not isinstance(reach, (int, np.integer)) or reach < 0:
        raise MeasurementError(f"reach must be a whole number of codes, got {reach!r}")
    if first >= last:
        raise MeasurementError(f"the code range {first}..{last} is empty")
    code = _code("code", code, first, last)
    near = range(max(first, code - reach), min(last, code + reach) + 1)
    return sorted(set(near) | {first, last})


def _bracketed(slopes, best):
    # the zero lies between the best code and a measured neighbour on the other side of it
    return any(code in slopes and slopes[code] * slopes[best] < 0 for code in (best - 1, best + 1))


def codes_to_widen(slopes, u, first, last):
    # slopes fall with code, so the best measured code is the best of all once the zero lies
    # between it and a measured neighbour; a zero between two measured codes further apart is
    # placed on the law's scale ln(1 + c·u), and the codes about it are added
    codes, values = _measured(slopes, first, last)
    u = _scalar("u", u)
    if u <= 0:
        raise MeasurementError(f"u must be positive, got {u:g}")

    wanted = set()
    scale = np.log1p(codes * u)
    for index in range(codes.size - 1):
        low, high = int(codes[index]), int(codes[index + 1])
        if high - low < 2 or values[index] * values[index + 1] >= 0:
            continue
        share = values[index] / (values[index] - values[index + 1])
        zero = math.expm1(scale[index] + share * (scale[index + 1] - scale[index])) / u
        centre = min(max(round(zero), low + 1), high - 1)
        wanted |= {code for code in (centre - 1, centre, centre + 1) if low < code < high}

    if not wanted:
        table = dict(zip(codes.tolist(), values.tolist()))
        best = int(codes[np.argmin(np.abs(values))])
        if not _bracketed(table, best):
            wanted = {code for code in (best - 1, best + 1) if first <= code <= last}
    return sorted(wanted - set(codes.tolist()))


def residual_on_codes(slopes, first, last):
    # residual_lsb of the measured codes alone, once codes_to_widen wants none
    codes, values = _measured(slopes, first, last)
    table = dict(zip(codes.tolist(), values.tolist()))
    best = int(codes[np.argmin(np.abs(values))])
    if not _bracketed(table, best):
        for code in (best - 1, best + 1):
            if first <= code <= last and code not in table:
                raise MeasurementError(f"code {code} beside the best code {best} is not measured")

    full = np.full(last + 1, np.nan)
    full[codes] = values
    other = neighbour_code(full, best)
    if other < first or other not in table:
        raise MeasurementError(f"code {other} beside the best code {best} is not measured")
    step = abs(full[best] - full[other])
    if step == 0:
        raise MeasurementError(f"codes {best} and {other} give the same slope")
    return float(abs(full[best]) / step), best, other


def settling_time(t, v, tolerance=0.01, final=None):
    t, v = _pair("t", t, "v", v, 2)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")

    window = max(1, math.ceil(0.02 * v.size))
    if final is None:
        final = float(v[-window:].mean())
    else:
        final = _scalar("final", final)
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError("final value is zero, so a relative band is empty")

    deviation = np.abs(v - final)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return float(t[0])
    last = int(outside[-1])
    if last == v.size - 1:
        raise MeasurementError("last sample is outside the settling band")
    if last + 1 >= v.size - window:
        raise MeasurementError("record does not settle before its last 2 % of samples")

    edge = final + band * np.sign(v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def worst(values, mode="max"):
    values = _series("values", values)
    if mode == "max":
        index = int(np.argmax(values))
    elif mode == "min":
        index = int(np.argmin(values))
    else:
        raise MeasurementError(f"mode must be 'max' or 'min', got {mode!r}")
    return index, float(values[index])


def hold_value(t, v, end, window):
    t, v = _pair("t", t, "v", v, 2)
    end = _scalar("end", end)
    window = _scalar("window", window)
    if window <= 0:
        raise MeasurementError("window must be positive")
    if end - window < t[0] or end > t[-1]:
        raise MeasurementError(
            f"hold from {end - window:g} to {end:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)"
        )
    value = float(np.interp(end, t, v))
    earlier = float(np.interp(end - window, t, v))
    return value, abs(value - earlier)


def largest_difference(reference, values):
    reference = _series("reference", reference)
    values = _series("values", values)
    if reference.size != values.size:
        raise MeasurementError(f"reference has {reference.size} points but values has {values.size}")
    difference = np.abs(values - reference)
    index = int(np.argmax(difference))
    return index, float(difference[index])


def _spectrum(frequency, density, low, high):
    frequency, density = _pair("frequency", frequency, "density", density, 2)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("frequency and density must be positive")
    low, high = _scalar("low", low), _scalar("high", high)
    if not frequency[0] * (1 - 1e-9) <= low <= high <= frequency[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"{low:g} to {high:g} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    return frequency, density


def spot_density(frequency, density, at):
    # straight lines on log-log axes between the analysis points
    frequency, density = _spectrum(frequency, density, at, at)
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated_noise(frequency, density, low, high):
    # the power density, interpolated on log-log axes at 200 points a decade, integrated over the band
    frequency, density = _spectrum(frequency, density, low, high)
    if high <= low:
        raise MeasurementError("the band is empty")
    grid = np.logspace(math.log10(low), math.log10(high), int(200 * math.log10(high / low)) + 2)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    return float(math.sqrt(trapezoid(power, grid)))
