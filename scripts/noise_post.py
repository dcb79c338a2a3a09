"""Delay figures of the noise bench from its step waveform."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wurx import measure  # noqa: E402

NAMES = ["v(sig)", "v(cout)"]
LOW_WINDOW = (1e-6, 4.5e-6)
HIGH_WINDOW = (10e-6, 14.5e-6)
SETTLED = 1e-6


def chain_delays(time, sig, output, supply):
    """Delay from each crossing of SIG's mid level to the output's crossing of half supply.

    Keys name the output's edge. SIG steps up once and back down once.
    """
    time = np.asarray(time, dtype=float)
    measure.require_span(time, LOW_WINDOW[0], HIGH_WINDOW[1] + SETTLED)
    low = measure.average(time, sig, *LOW_WINDOW)
    high = measure.average(time, sig, *HIGH_WINDOW)
    if not high > low:
        raise measure.MeasurementError(f"SIG does not step up: {low:g} V before, {high:g} V after")
    middle = (low + high) / 2
    half = supply / 2

    up = measure.crossing(time, sig, middle, "rising", time[0])
    down = measure.crossing(time, sig, middle, "falling", up)
    delays = {}
    for edge, limit in ((up, down), (down, time[-1])):
        before = measure.average(time, output, edge - SETTLED, edge)
        direction = "falling" if before > half else "rising"
        key = "rise" if direction == "rising" else "fall"
        if key in delays:
            raise measure.MeasurementError("the output moved the same way at both steps")
        crossed = measure.crossing(time, output, half, direction, edge)
        if crossed > limit:
            raise measure.MeasurementError(f"the output did not follow the SIG step at {edge * 1e6:.3f} us in time")
        delays[key] = crossed - edge
    return delays


def figures(path, supply):
    wave = measure.read_wrdata(path, NAMES)
    delays = chain_delays(wave["time"], wave["v(sig)"], wave["v(cout)"], supply)
    return {
        "chain_delay_rise_us": delays["rise"] * 1e6,
        "chain_delay_fall_us": delays["fall"] * 1e6,
        "chain_delay_us": max(delays.values()) * 1e6,
    }


def main():
    measure.print_post_figures(figures, "noise_delay.txt")


if __name__ == "__main__":
    main()
