"""Figures of the wake bench from its waveform file."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wurx import measure  # noqa: E402
import logic_leakage  # noqa: E402

PATTERN = "01100000"
FIRST_BIT = 260e-6
BIT = 10e-6
IDLE_WINDOW = (220e-6, 240e-6)
NAMES = ["v(en)", "v(cal_done)", "v(data)", "v(xdut.xana.sig)", "v(xdut.xana.ref)",
         "v(xdut.xana.rfg)", "i(vvdd)"] + measure.TRIM_PINS


def figures(path, supply):
    wave = measure.read_wrdata(path, NAMES)
    time = wave["time"]
    half = supply / 2
    measure.require_span(time, 0.0, FIRST_BIT + len(PATTERN) * BIT)

    enable = measure.crossing(time, wave["v(en)"], half, "rising", 0.0)
    calibrated = measure.crossing(time, wave["v(cal_done)"], half, "rising", enable)
    if calibrated + 100e-6 > FIRST_BIT or calibrated > IDLE_WINDOW[0]:
        raise measure.MeasurementError(f"calibration ended at {calibrated * 1e6:.1f} us, too late for the quiet windows")

    difference = wave["v(xdut.xana.sig)"] - wave["v(xdut.xana.ref)"]
    early = measure.average(time, difference, calibrated + 2e-6, calibrated + 4e-6)
    late = measure.average(time, difference, calibrated + 98e-6, calibrated + 100e-6)

    decoded = measure.decode(time, wave["v(data)"], half, FIRST_BIT + BIT / 2, BIT, len(PATTERN))
    sig = wave["v(xdut.xana.sig)"]
    first_one = FIRST_BIT + PATTERN.index("1") * BIT
    step = measure.step_height(time, sig, (first_one - 5e-6, first_one - 0.5e-6), (first_one + 5e-6, first_one + BIT - 0.5e-6))

    leakage = logic_leakage.main()
    supply_current = -measure.average(time, wave["i(vvdd)"], *IDLE_WINDOW) * 1e6
    # vdd pin and logic leakage, enable to cal_done
    cal_current = -measure.average(time, wave["i(vvdd)"], enable, calibrated) * 1e6 + leakage

    return {
        "cal_time_us": (calibrated - enable) * 1e6,
        "bit_errors": measure.bit_errors(PATTERN, decoded),
        "idd_rx_ua": supply_current + leakage,
        "idd_analog_ua": supply_current,
        "logic_leakage_ua": leakage,
        "cal_current_ua": cal_current,
        "cal_charge_pc": cal_current * (calibrated - enable) * 1e6,
        "data_before_cal_us": measure.time_above(time, wave["v(data)"], half, 0.0, calibrated) * 1e6,
        "quiet_drift_mv": (late - early) * 1e3,
        "gate_dc_v": measure.average(time, wave["v(xdut.xana.rfg)"], *IDLE_WINDOW),
        "sig_step_mv": -step * 1e3,
        "trim_code": measure.window_code(time, wave, *IDLE_WINDOW, supply),
    }


def main():
    measure.print_post_figures(figures, "wake.txt")


if __name__ == "__main__":
    main()
