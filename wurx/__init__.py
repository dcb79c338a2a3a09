from .measure import (
    MeasurementError,
    average,
    bit_errors,
    crossing,
    decode,
    read_wrdata,
    require_pattern,
    require_span,
    step_height,
    time_above,
    trip_drops,
    worst,
)

__all__ = [
    "MeasurementError",
    "average",
    "bit_errors",
    "crossing",
    "decode",
    "read_wrdata",
    "require_pattern",
    "require_span",
    "step_height",
    "time_above",
    "trip_drops",
    "worst",
]
