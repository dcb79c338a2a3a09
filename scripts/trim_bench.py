"""Trim search through the whole chain, port quiet, one mismatch sample a run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx import measure  # noqa: E402
from wurx.decks import BENCH_BIAS, QUIET_PORT, clock_bursts, pwl, run_ngspice  # noqa: E402

THRESHOLDS = (1, 4, 7)
CYCLE = 400e-6
ENABLE_AT = 5e-6
RAMP_START = 170e-6
RAMP = 100e-6
RAMP_CURRENT = 45e-9
SIGN_WINDOW = (38e-6, 41e-6)
CLOCK_CYCLES = 165
NAMES = ["v(en)", "v(cal_done)", "v(data)", "v(xdut.xana.sig)", "v(xdut.xana.ref)"] + measure.TRIM_PINS


# the power-on detector, idle at a steady supply, gives way to a bench reset (por bench judges it)
POWER_ON = "xpor VDD VSS por_i wurx_por"
RESET_UNTIL = 2e-6


def bench_reset(supply):
    return f"vpor por_i VSS {pwl([(0, supply), (RESET_UNTIL, supply), (RESET_UNTIL + 0.1e-6, 0)])}"


def stimulus(supply):
    enable, ramp, thr = [(0, 0)], [(0, 0)], {bit: [(0, 0)] for bit in range(3)}
    for index, threshold in enumerate(THRESHOLDS):
        start = index * CYCLE
        rise = start + ENABLE_AT
        enable += [(rise, 0), (rise + 0.1e-6, supply), (start + CYCLE - 5e-6, supply), (start + CYCLE - 4.9e-6, 0)]
        top = start + RAMP_START + RAMP
        ramp += [(start + RAMP_START, 0), (top, RAMP_CURRENT), (top + RAMP, 0)]
        for bit in range(3):
            level = supply if threshold >> bit & 1 else 0
            thr[bit] += [(start + 1e-6, thr[bit][-1][1]), (start + 1.1e-6, level)]
    return enable, ramp, thr


def deck(header, netlist, supply, folder):
    top = (ROOT / "spice/wurx_top.spice").read_text().replace("$ROOT", str(ROOT))
    if top.count(POWER_ON) != 1:
        raise measure.MeasurementError("wurx_top has no single power-on detector line to replace")
    (folder / "wurx_top.spice").write_text(top.replace(POWER_ON, bench_reset(supply)))
    enable, ramp, thr = stimulus(supply)
    stop = len(THRESHOLDS) * CYCLE
    return f"""wurx trim: calibration and trip point, port quiet
.include {header}
.include {netlist}
.include {ROOT}/spice/wurx_analog.spice
.include {folder}/wurx_top.spice

vvdd vdd 0 {supply}
{BENCH_BIAS}

{QUIET_PORT}

* the pin clock stops once the calibration is done, since the logic gates it off there
* and every edge costs time steps through the ramps
{clock_bursts(supply, [(index * CYCLE, CLOCK_CYCLES) for index in range(len(THRESHOLDS))])}
rclk clksource clk 50
ven ensource 0 {pwl(enable)}
ren ensource en 50
vthr2 thr2 0 {pwl(thr[2])}
vthr1 thr1 0 {pwl(thr[1])}
vthr0 thr0 0 {pwl(thr[0])}

* test current pulls sig down slowly, then releases it
itest xdut.xana.sig 0 {pwl(ramp)}

xdut vdd 0 rfin ibias clk en thr2 thr1 thr0 data cal_done trim5 trim4 trim3 trim2 trim1 trim0 trim_h wurx_top
xld_data data 0 0 vdd vdd data_l sky130_fd_sc_hd__inv_1
xld_cal cal_done 0 0 vdd vdd cal_l sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* the bridges force trtol to 1, far tighter than the port-quiet levels need, so the default 7 is restored
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {" ".join(NAMES)}
tran 100n {stop * 1e6:.6g}u 0 200n
linearize
wrdata {folder}/trim.txt {" ".join(NAMES)}
.endc
.end
"""


def figures(path, supply):
    wave = measure.read_wrdata(path, NAMES)
    time = wave["time"]
    half = supply / 2
    measure.require_span(time, 0.0, len(THRESHOLDS) * CYCLE - 6e-6)
    sig = wave["v(xdut.xana.sig)"]
    difference = sig - wave["v(xdut.xana.ref)"]

    cycles = []
    for index, threshold in enumerate(THRESHOLDS):
        start = index * CYCLE
        enable = measure.crossing(time, wave["v(en)"], half, "rising", start)
        calibrated = measure.crossing(time, wave["v(cal_done)"], half, "rising", enable)
        quiet_window = (start + RAMP_START - 10e-6, start + RAMP_START)
        if calibrated > quiet_window[0]:
            raise measure.MeasurementError(f"calibration {index + 1} ended at {calibrated * 1e6:.1f} us")
        quiet_sig = measure.average(time, sig, *quiet_window)
        falling, rising, drops = measure.trip_drops(time, sig, wave["v(data)"], half, start + RAMP_START, quiet_sig)
        if rising > start + RAMP_START + 2 * RAMP:
            raise measure.MeasurementError(f"data did not return low in cycle {index + 1}")
        cycles.append({
            "threshold": threshold,
            "code": measure.window_code(time, wave, *quiet_window, supply),
            "quiet": measure.average(time, difference, *quiet_window),
            "trip": sum(drops) / 2,
            "spread": drops[0] - drops[1],
            "untrimmed": measure.average(time, difference, enable + SIGN_WINDOW[0], enable + SIGN_WINDOW[1]),
            "cal_time": calibrated - enable,
        })

    first, last = cycles[0], cycles[-1]
    if last["code"] == first["code"]:
        raise measure.MeasurementError("threshold codes are equal, no local lsb")
    lsb = (last["quiet"] - first["quiet"]) / (last["code"] - first["code"])
    if lsb <= 0:
        raise measure.MeasurementError(f"local lsb {lsb * 1e3:.3f} mV is not positive")
    errors = [cycle["trip"] - cycle["threshold"] * lsb for cycle in cycles]

    result = {
        "threshold_error_mv": abs(measure.worst(errors)) * 1e3,
        "untrimmed_offset_mv": first["untrimmed"] * 1e3,
        "local_lsb_mv": lsb * 1e3,
        "trip_spread_mv": max(abs(cycle["spread"]) for cycle in cycles) * 1e3,
        "cal_time_worst_us": max(cycle["cal_time"] for cycle in cycles) * 1e6,
    }
    for cycle, error in zip(cycles, errors):
        result[f"error_n{cycle['threshold']}_mv"] = error * 1e3
        result[f"code_n{cycle['threshold']}"] = cycle["code"]
    return result


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if key not in os.environ:
            raise measure.MeasurementError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    run_ngspice(folder, "trim", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply, folder))
    for name, value in figures(folder / "trim.txt", supply).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
