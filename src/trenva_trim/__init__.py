from .law import Coefficients, TrimError, fit, predict, solve, tester_slope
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
from .waveform import WaveformError, read_columns, read_table, read_wrdata

__version__ = "0.1.0"

__all__ = [
    "Coefficients",
    "MeasurementError",
    "TrimError",
    "WaveformError",
    "best_code",
    "box_tc_ppm",
    "endpoint_slopes",
    "fit",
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
