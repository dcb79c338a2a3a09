"""Figures of the strong-input bench from its waveform file."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from wurx import measure  # noqa: E402

PATTERN = "01100000"
FIRST_BIT = 60e-6
BIT = 10e-6
THRESHOLD_LSB = 3
ENABLE = 2.05e-6
# a 0.1 mV move of IDET moves SIG and REF together by about 2 mV
BIAS_BAND = 1e-4
QUIET_WINDOW = (50e-6, 59e-6)
# bit 0 of the code moves to the sig side at 140 us
LSB_BEFORE = (125e-6, 139e-6)
LSB_AFTER = (150e-6, 159e-6)
NAMES = ["v(data)", "v(xana.sig)", "v(xana.ref)", "v(xana.idet)"]


def figures(path, supply):
    wave = measure.read_wrdata(path, NAMES)
    time = wave["time"]
    measure.require_span(time, 0.0, LSB_AFTER[1])
    sig, ref, bias, data = wave["v(xana.sig)"], wave["v(xana.ref)"], wave["v(xana.idet)"], wave["v(data)"]

    ones = [index for index, bit in enumerate(PATTERN) if bit == "1"]
    burst = (FIRST_BIT + ones[0] * BIT, FIRST_BIT + (ones[-1] + 1) * BIT)
    if PATTERN[ones[0]:ones[-1] + 1] != "1" * len(ones) or ones[-1] + 1 >= len(PATTERN):
        raise measure.MeasurementError(f"pattern {PATTERN} has no single run of ones with a zero after it")
    next_centre = burst[1] + BIT / 2

    lsb = measure.step_height(time, sig, LSB_AFTER, LSB_BEFORE)
    if lsb <= 0:
        raise measure.MeasurementError(f"sig rose by {-lsb * 1e3:.3f} mV when bit 0 moved to its side")
    quiet_sig = measure.average(time, sig, *QUIET_WINDOW)
    quiet_ref = measure.average(time, ref, *QUIET_WINDOW)
    quiet_bias = measure.average(time, bias, *QUIET_WINDOW)
    band = THRESHOLD_LSB * lsb
    difference = sig - ref

    decoded = measure.decode(time, data, supply / 2, FIRST_BIT + BIT / 2, BIT, len(PATTERN))
    expected = np.array([int(bit) for bit in PATTERN])
    got = np.array([int(bit) for bit in decoded])
    inside = (time >= burst[0]) & (time <= next_centre)
    return {
        "bit_errors": measure.bit_errors(PATTERN, decoded),
        "extra_ones": int(np.count_nonzero((got == 1) & (expected == 0))),
        "missed_ones": int(np.count_nonzero((got == 0) & (expected == 1))),
        "data_fall_us": (measure.crossing(time, data, supply / 2, "falling", burst[1] - BIT / 2) - burst[1]) * 1e6,
        "sig_recovery_us": measure.settle_time(time, sig, quiet_sig, band, burst[1]) * 1e6,
        "difference_recovery_us": measure.settle_time(time, difference, quiet_sig - quiet_ref, band, burst[1]) * 1e6,
        "sig_floor_v": float(np.min(sig[inside])),
        "ref_excursion_mv": float(np.max(np.abs(ref[inside] - quiet_ref))) * 1e3,
        "bias_excursion_mv": float(np.max(np.abs(bias[inside] - quiet_bias))) * 1e3,
        "difference_at_next_centre_mv": (float(np.interp(next_centre, time, difference)) - (quiet_sig - quiet_ref)) * 1e3,
        "bias_settle_us": measure.settle_time(time[time < burst[0]], bias[time < burst[0]], quiet_bias, BIAS_BAND,
                                              ENABLE) * 1e6,
        "lsb_mv": lsb * 1e3,
        "threshold_lsb": THRESHOLD_LSB,
    }


def main():
    measure.print_post_figures(figures, "strong.txt")


if __name__ == "__main__":
    main()
