import math
import re

import numpy as np
from scipy import optimize

from .measure import MeasurementError, _window

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def figures(text, names):
    """The "name = number" lines of a log, each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{name}: not a number, {field!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: non-finite value {field!r}")
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def detector_law(gate, current, gate_quiet, span, temp):
    """Slope factor n and bias current I0 of a detector from a DC sweep of its gate.

    ln I_D is fitted as a line in the gate voltage over gate_quiet +- span, the swing
    that the carrier gives the gate, so I_D = I0 exp((Vg - Vq) / (n U_T)) holds there.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.ndim != 1 or not np.all(np.isfinite(gate)) or not np.all(np.isfinite(current)):
        raise MeasurementError("gate and current must be finite and of one length")
    if np.any(np.diff(gate) <= 0):
        raise MeasurementError("gate points do not rise")
    if np.any(current <= 0):
        raise MeasurementError("drain current is not positive")
    if span <= 0:
        raise MeasurementError(f"span {span:g} is not positive")
    inside = np.abs(gate - gate_quiet) <= span
    if np.count_nonzero(gate[inside] < gate_quiet) < 2 or np.count_nonzero(gate[inside] > gate_quiet) < 2:
        raise MeasurementError(f"fewer than two points on a side within {span * 1e3:.1f} mV of {gate_quiet:.4f} V")
    rate, offset = np.polyfit(gate[inside] - gate_quiet, np.log(current[inside]), 1)
    if rate <= 0:
        raise MeasurementError("drain current does not rise with the gate")
    return 1.0 / (rate * thermal_voltage(temp)), float(np.interp(gate_quiet, gate, current))


def floor_law(current, sig, points):
    """SIG's drop against an extra current sunk at SIG, from a DC sweep of that current, resampled
    on an even grid of drops from 0 to the quiet level, where SIG reaches 0 V.

    A bench current source drives SIG below 0 V, which a detector can't, so the sweep is cut there.
    Returns the drops (V) and the currents (A) that hold them.
    """
    current = np.asarray(current, dtype=float)
    sig = np.asarray(sig, dtype=float)
    if current.ndim != 1 or current.shape != sig.shape or current.size < 3:
        raise MeasurementError("current and sig must be of one length, at least 3 points")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(sig)):
        raise MeasurementError("current and sig must be finite")
    if current[0] != 0:
        raise MeasurementError(f"the sweep starts at {current[0]:g} A, not at zero")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("sweep current does not rise")
    if points < 3:
        raise MeasurementError(f"{points} grid points, at least 3 needed")
    quiet = sig[0]
    if quiet <= 0:
        raise MeasurementError(f"quiet level {quiet:g} V is not above 0 V")
    below = np.flatnonzero(sig <= 0)
    if below.size == 0:
        raise MeasurementError(f"sig is still {sig[-1]:.4f} V at {current[-1] * 1e6:.3g} uA, the sweep misses the floor")
    end = below[0]
    if np.any(np.diff(sig[:end + 1]) >= 0):
        raise MeasurementError("sig does not fall with the current down to 0 V")
    drop = quiet - sig[:end + 1]
    floor_current = np.interp(quiet, drop, current[:end + 1])
    drops = np.linspace(0.0, quiet, points)
    currents = np.interp(drops, np.append(drop[:end], quiet), np.append(current[:end], floor_current))
    return drops, currents


def clamp_drop(drops, currents, load):
    """Drop at which the clamp carries as much as the load resistor's extra current (drop / load)."""
    drops = np.asarray(drops, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if drops.ndim != 1 or drops.shape != currents.shape or drops.size < 2 or load <= 0:
        raise MeasurementError("drops and currents must be of one length, with a positive load")
    excess = currents * load - 2 * drops
    above = np.flatnonzero(excess[1:] >= 0) + 1
    if above.size == 0:
        raise MeasurementError("the clamp never carries the load's extra current above 0 V")
    index = above[0]
    return float(np.interp(0.0, [excess[index - 1], excess[index]], [drops[index - 1], drops[index]]))


def corner_frequency(frequency, magnitude):
    """First frequency at which the magnitude falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the magnitude")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    level = magnitude[0] / math.sqrt(2.0)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasurementError(f"no 3 dB corner below {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise MeasurementError("magnitude starts below its own corner")
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def noise_band(frequency, density):
    """rms of a noise density over its band, and the frequency that splits its power in half."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("density must be finite and not negative")
    power = density ** 2
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))
    if cumulative[-1] <= 0:
        raise MeasurementError("no noise power")
    median = float(np.interp(cumulative[-1] / 2, cumulative, frequency))
    return math.sqrt(cumulative[-1]), median


def noise_spectrum(frequency, white, flicker, corner):
    """Density in V/sqrt(Hz) of (white + flicker / f) / (1 + (f / corner)^2)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt((white + flicker / frequency) / (1 + (frequency / corner) ** 2))


def noise_fit(frequency, density):
    """White (V^2/Hz), flicker (V^2) and corner (Hz) of a density, fitted in log over its band.

    Also returns the rms misfit in dB, so a spectrum of another shape is seen.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _, median = noise_band(frequency, density)
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise MeasurementError("density and frequency must be positive for a fit in log")
    if frequency[-1] / frequency[0] < 1e3:
        raise MeasurementError(f"band of {frequency[0]:g} to {frequency[-1]:g} Hz is under three decades")
    logged = 2 * np.log(density)

    def misfit(log_values):
        return 2 * np.log(noise_spectrum(frequency, *np.exp(log_values))) - logged

    start = np.log([density[-1] ** 2 * (1 + (frequency[-1] / median) ** 2),
                    density[0] ** 2 * frequency[0], median])
    found = optimize.least_squares(misfit, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not found.success:
        raise MeasurementError(f"noise fit failed: {found.message}")
    white, flicker, corner = np.exp(found.x)
    residual_db = 10 / np.log(10) * math.sqrt(np.mean(found.fun ** 2))
    return {"white": float(white), "flicker": float(flicker), "corner": float(corner), "misfit_db": residual_db}


def tail(values, percent, least):
    """Percentile of the magnitudes of at least `least` finite values."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{values.size} values, at least {least} needed for a tail")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value in a tail")
    return float(np.percentile(values, percent))


def search_trip_error(offset, threshold, parameters):
    """Trip point error at SIG after a noiseless search: sign, five bits and the half bit with the
    quarter unit on the other side, then code + threshold, limited to 31.5 LSB, applied without the quarter unit."""
    lsb_sig, lsb_ref = parameters["lsb_sig"], parameters["lsb_ref"]
    half, quarter = parameters["half_ratio"], parameters["quarter_ratio"]
    base = (parameters["sig_quiet"] + offset - parameters["ref_quiet"]
            - (parameters["comp_trip"] - parameters["gain_offset"]) / parameters["gain"])

    def units(halves):
        return halves // 2 + half * (halves % 2)

    def drop(sig_units, ref_units):
        return base - lsb_sig * sig_units + lsb_ref * ref_units

    sign = drop(0.0, 0.0) < 0
    halves = 0
    for step in (32, 16, 8, 4, 2, 1):
        trial = halves + step
        if sign:
            tripped = drop(quarter, units(trial)) < 0
        else:
            tripped = drop(units(trial), quarter) < 0
        if tripped == sign:
            halves = trial
    shifted = min((halves if sign else -halves) + 2 * threshold, 63)
    final = drop(0.0, units(shifted)) if shifted > 0 else drop(units(-shifted), 0.0)
    return final - threshold * lsb_sig


def amplitude_at(time, value, frequency, start, stop):
    """Amplitude of one frequency in a sampled waveform over a window (lock-in on a fine grid)."""
    window_time, window_value = _window(time, value, start, stop)
    cycles = (stop - start) * frequency
    if cycles < 10:
        raise MeasurementError(f"{cycles:.1f} cycles in the window, at least 10 needed")
    whole = math.floor(cycles) / frequency
    grid = np.linspace(start, start + whole, int(math.floor(cycles)) * 64 + 1)
    sampled = np.interp(grid, window_time, window_value)
    phase = 2 * math.pi * frequency * grid
    inphase = np.trapezoid(sampled * np.cos(phase), grid)
    quadrature = np.trapezoid(sampled * np.sin(phase), grid)
    return 2 * math.hypot(inphase, quadrature) / whole
