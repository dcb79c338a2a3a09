import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


EDGES = ("rising", "falling")


def read_wrdata(path, names):
    """Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    The scale column (time for a transient) is always returned under its own name.
    Names are matched without regard to case, because ngspice lower-cases vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    columns = {name.lower(): index for index, name in enumerate(header)}
    if len(columns) != len(header):
        raise MeasurementError(f"{path}: repeated column name in {header}")
    scale = header[0]
    wanted = [scale] + [name for name in names if name.lower() != scale.lower()]
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        row = int(np.argmax(np.diff(table[:, 0]) < 0)) + 3
        raise MeasurementError(f"{path}:{row}: {scale} decreases")
    return {name: table[:, columns[name.lower()]].copy() for name in wanted}


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time {time.shape} and value {value.shape} differ in shape")
    if time.size < 2:
        raise MeasurementError("fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time decreases")
    return time, value


def require_span(time, start, stop):
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        first = time[0] if time.size else math.nan
        last = time[-1] if time.size else math.nan
        raise MeasurementError(
            f"data covers {first:g} to {last:g}, window {start:g} to {stop:g} is not inside")


def _window(time, value, start, stop):
    time, value = _series(time, value)
    require_span(time, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([ends[0]], value[inside], [ends[1]]))
    return window_time, window_value


def average(time, value, start, stop):
    window_time, window_value = _window(time, value, start, stop)
    return float(np.trapezoid(window_value, window_time) / (stop - start))


def crossing(time, value, level, edge, after):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time, value = _series(time, value)
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"{after:g} lies outside the data, {time[0]:g} to {time[-1]:g}")
    window_time, window_value = _window(time, value, after, time[-1])

    below = window_value < level
    if edge == "rising":
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        above = window_value > level
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level:g} after {after:g}")

    index = hits[0]
    t0, t1 = window_time[index], window_time[index + 1]
    v0, v1 = window_value[index], window_value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def trip_drops(time, sig, output, level, after, quiet):
    """Drops of sig below its quiet level where output rises and then falls back, after a time.

    Returns the two crossing times and the drop at each, averaged over 200 ns.
    """
    falling = crossing(time, output, level, "rising", after)
    rising = crossing(time, output, level, "falling", falling)
    drops = [quiet - average(time, sig, edge - 100e-9, edge + 100e-9) for edge in (falling, rising)]
    return falling, rising, drops


def decode(time, value, threshold, first_centre, period, count):
    time, value = _series(time, value)
    if period <= 0 or count < 1:
        raise MeasurementError(f"period {period:g} and count {count} must be positive")
    centres = first_centre + period * np.arange(count)
    outside = (centres < time[0]) | (centres > time[-1])
    if np.any(outside):
        raise MeasurementError(
            f"bit centre {centres[outside][0]:g} lies outside the data, {time[0]:g} to {time[-1]:g}")
    return (np.interp(centres, time, value) > threshold).astype(int)


def _bits(pattern):
    bits = np.array([int(bit) for bit in pattern])
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError(f"not a bit pattern: {pattern!r}")
    return bits


def bit_errors(expected, decoded):
    expected, decoded = _bits(expected), _bits(decoded)
    if expected.size != decoded.size:
        raise MeasurementError(f"{expected.size} bits expected, {decoded.size} decoded")
    return int(np.count_nonzero(expected != decoded))


def require_pattern(expected, decoded):
    errors = bit_errors(expected, decoded)
    if errors:
        wrong = np.flatnonzero(_bits(expected) != _bits(decoded)).tolist()
        raise MeasurementError(f"{errors} bit errors, at bits {wrong}")


def step_height(time, value, before, after):
    """Mean over the window after minus the mean over the window before, each a (start, stop) pair."""
    return average(time, value, *after) - average(time, value, *before)


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value")
    return float(values[np.argmax(np.abs(values))])


def settle_time(time, value, target, band, after):
    """Time from `after` to the last crossing into target +- band, the value staying inside to the end."""
    if band <= 0:
        raise MeasurementError(f"band {band:g} is not positive")
    window_time, window_value = _window(*_series(time, value), after, np.asarray(time, dtype=float)[-1])
    outside = np.abs(window_value - target) > band
    if outside[-1]:
        raise MeasurementError(f"still outside {target:g} +- {band:g} at {window_time[-1]:g}")
    if not outside.any():
        return 0.0
    index = np.flatnonzero(outside)[-1]
    t0, t1 = window_time[index], window_time[index + 1]
    v0, v1 = window_value[index] - target, window_value[index + 1] - target
    edge = band if v0 > 0 else -band
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - after)


def time_above(time, value, threshold, start, stop):
    window_time, window_value = _window(time, value, start, stop)
    t0, t1 = window_time[:-1], window_time[1:]
    v0, v1 = window_value[:-1] - threshold, window_value[1:] - threshold
    span = t1 - t0

    total = np.where((v0 > 0) & (v1 > 0), span, 0.0)
    straddle = (v0 > 0) != (v1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v0 > 0, v0, v1) / np.abs(v1 - v0)
    total = np.where(straddle, span * fraction, total)
    return float(np.sum(total))


# trim readback pins, sign first, then the magnitude from its msb, then the half bit
TRIM_PINS = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(trim_h)"]


def trim_code(levels, supply):
    """Signed code in LSB from the trim pins' levels (scalars or arrays), half LSBs from trim_h."""
    missing = [name for name in TRIM_PINS if name not in levels]
    if missing:
        raise MeasurementError(f"no level for {', '.join(missing)}")
    bits = [np.asarray(levels[name], dtype=float) > supply / 2 for name in TRIM_PINS]
    magnitude = sum(bit.astype(int) << (4 - index) for index, bit in enumerate(bits[1:6])) + 0.5 * bits[6]
    code = np.where(bits[0], magnitude, -magnitude)
    return float(code) if code.ndim == 0 else code


def window_code(time, wave, start, stop, supply):
    """Signed code in LSB from the trim pins averaged over a window."""
    return trim_code({name: average(time, wave[name], start, stop) for name in TRIM_PINS}, supply)


def print_post_figures(figures, file_name):
    """Run a bench's post step: figures(path, supply) on a file of the run folder, printed for signoff."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasurementError("SIGNOFF_VDD is not set")
    for name, value in figures(folder / file_name, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")
