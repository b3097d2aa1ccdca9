from .law import Coefficients, TrimError, code_for_slope, fit, predict, solve, tester_slope
from .measure import (
    MeasurementError,
    best_code,
    box_tc_ppm,
    endpoint_slopes,
    residual_lsb,
    settling_time,
    slope_ppm,
    worst,
)
from .modes import SlopeLine, fit_line, one_temperature
from .shipped import Shipped
from .waveform import WaveformError, read_columns, read_table, read_wrdata

__version__ = "0.1.0"

__all__ = [
    "Coefficients",
    "MeasurementError",
    "Shipped",
    "SlopeLine",
    "TrimError",
    "WaveformError",
    "best_code",
    "box_tc_ppm",
    "code_for_slope",
    "endpoint_slopes",
    "fit",
    "fit_line",
    "one_temperature",
    "predict",
    "read_columns",
    "read_table",
    "read_wrdata",
    "residual_lsb",
    "settling_time",
    "slope_ppm",
    "solve",
    "tester_slope",
    "worst",
]
