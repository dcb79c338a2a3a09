"""Power-up with EN high: calibration after the power-on release against EN-edge calibrations."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx import measure  # noqa: E402
from wurx.decks import BENCH_BIAS, QUIET_PORT, clock_bursts, pwl, run_ngspice  # noqa: E402

RAMPS = {"fast": 10e-6, "slow": 1e-3}
SETTLE = 170e-6
EN_LOW = 10e-6
QUIET = (15e-6, 5e-6)
CLOCK_LEAD = 20e-6
CLOCK_RUN = 156e-6
LONGEST_RAMP = 1e-3
IDD_WINDOW = (100e-6, 200e-6)
NAMES = ["v(vdd)", "v(en)", "v(cal_done)", "v(xdut.por_i)", "v(xdut.xpor.below)",
         "v(xdut.xana.sig)", "v(xdut.xana.ref)"] + measure.TRIM_PINS
ALONE = ["v(vdd)", "v(por)", "i(vpor)", "v(xpor.below)"]
LEVEL_RAMP = 20e-3


def header(header_path, netlist_path, title):
    return f"""{title}
.include {header_path}
.include {netlist_path}
"""


def alone_deck(header_path, netlist_path, supply, ramp, stop, folder, name):
    return header(header_path, netlist_path, f"wurx por: power-on detector alone, {name} ramp") + f"""
vsup sup 0 {pwl([(0, 0), (ramp, supply)])}
rsup sup supply 10
vpor supply vdd 0
xpor vdd 0 por wurx_por
xld por 0 0 vdd vdd por_l sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(ALONE)}
tran 1u {stop * 1e6:.6g}u 0 2u
linearize
wrdata {folder}/alone_{name}.txt {" ".join(ALONE)}
.endc
.end
"""


def schedule(ramp, release, third):
    """EN, THR and stop times, from the release that the detector alone showed."""
    first_low = release + SETTLE
    second_low = first_low + EN_LOW + SETTLE
    stop = second_low + EN_LOW + SETTLE if third else second_low
    clock = max(0.0, round(release - CLOCK_LEAD, 6))
    bursts = [(clock, round((release + CLOCK_RUN - clock) * 1e6))]
    for low in (first_low, second_low) if third else (first_low,):
        bursts.append((low, round((EN_LOW + CLOCK_RUN) * 1e6)))
    return {"ramp": ramp, "bursts": bursts, "first_low": first_low, "second_low": second_low, "stop": stop,
            "third": third}


def stimulus(supply, times):
    ramp = times["ramp"]
    rising = [(0, 0), (ramp, supply)]
    enable = list(rising)
    for low in (times["first_low"], times["second_low"]) if times["third"] else (times["first_low"],):
        enable += [(low, supply), (low + 0.1e-6, 0), (low + EN_LOW, 0), (low + EN_LOW + 0.1e-6, supply)]
    low_bits = [(0, 0)]
    if times["third"]:
        change = times["second_low"] + EN_LOW / 2
        low_bits += [(change, 0), (change + 0.1e-6, supply)]
    return pwl(rising), pwl(enable), pwl(low_bits)


def chip_deck(header_path, netlist_path, supply, times, folder, name):
    top = (ROOT / "spice/wurx_top.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "wurx_top.spice").write_text(top)
    supply_wave, enable, low_bits = stimulus(supply, times)
    return header(header_path, netlist_path, f"wurx por: power-up with EN high, {name} ramp") + f"""
.include {ROOT}/spice/wurx_analog.spice
.include {folder}/wurx_top.spice

vsup sup 0 {supply_wave}
rsup sup vdd 10
{BENCH_BIAS}

{QUIET_PORT}

* the clock runs from shortly before the expected release, and from each EN fall, until past the
* calibration, because every edge costs time steps and the logic gates it off once done
{clock_bursts(supply, times["bursts"])}
rclk clksource clk 50
ven ensource 0 {enable}
ren ensource en 50
vthr2 thr2 0 {supply_wave}
vthr1 thr1 0 {low_bits}
vthr0 thr0 0 {low_bits}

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
tran 100n {times["stop"] * 1e6:.6g}u 0 200n
linearize
wrdata {folder}/por_{name}.txt {" ".join(NAMES)}
.endc
.end
"""


def release_alone(path, supply):
    wave = measure.read_wrdata(path, ALONE)
    time = wave["time"]
    powered = measure.crossing(time, wave["v(vdd)"], 0.9 * supply, "rising", time[0])
    released = measure.crossing(time, wave["v(por)"] - wave["v(vdd)"] / 2, 0.0, "falling", powered)
    start, stop = released + IDD_WINDOW[0], released + IDD_WINDOW[1]
    current = measure.average(time, wave["i(vpor)"], start, stop)
    return released, current


def level_crossing(time, vdd, below):
    """Time at which the level comparator's output falls through half the supply, once VDD is past 0.8 V."""
    awake = measure.crossing(time, vdd, 0.8, "rising", time[0])
    return measure.crossing(time, below - vdd / 2, 0.0, "falling", awake)


def level_alone(path):
    """Supply at which the level comparator switches on a ramp slow enough to be static."""
    wave = measure.read_wrdata(path, ALONE)
    time, vdd = wave["time"], wave["v(vdd)"]
    level = level_crossing(time, vdd, wave["v(xpor.below)"])
    return float(np.interp(level, time, vdd))


def calibration(wave, time, half, edge, window):
    calibrated = measure.crossing(time, wave["v(cal_done)"] - wave["v(vdd)"] / 2, 0.0, "rising", edge)
    if calibrated > window[0]:
        raise measure.MeasurementError(f"calibration from {edge * 1e6:.1f} us ended at {calibrated * 1e6:.1f} us")
    difference = wave["v(xdut.xana.sig)"] - wave["v(xdut.xana.ref)"]
    return {
        "code": measure.window_code(time, wave, *window, 2 * half),
        "quiet": measure.average(time, difference, *window),
        "cal_time": calibrated - edge,
    }


def ramp_figures(path, supply, times):
    wave = measure.read_wrdata(path, NAMES)
    time = wave["time"]
    half = supply / 2
    measure.require_span(time, 0.0, times["stop"] - 1e-6)
    vdd = wave["v(vdd)"]

    # level crossing, then the release of the logic
    level = level_crossing(time, vdd, wave["v(xdut.xpor.below)"])
    released = measure.crossing(time, wave["v(xdut.por_i)"] - vdd / 2, 0.0, "falling", level)
    if released > times["first_low"]:
        raise measure.MeasurementError(f"reset released at {released * 1e6:.1f} us, after EN fell")
    early = measure.average(time, wave["v(cal_done)"], released - 20e-6, released - 1e-6)
    if early > half:
        raise measure.MeasurementError("cal_done was high before the power-on release")

    cycles = [calibration(wave, time, half, released, (times["first_low"] - QUIET[0], times["first_low"] - QUIET[1]))]
    edges = [times["first_low"] + EN_LOW]
    ends = [times["second_low"] if times["third"] else times["stop"]]
    if times["third"]:
        edges.append(times["second_low"] + EN_LOW)
        ends.append(times["stop"])
    for edge, end in zip(edges, ends):
        enable = measure.crossing(time, wave["v(en)"], half, "rising", edge - 1e-6)
        cycles.append(calibration(wave, time, half, enable, (end - QUIET[0], end - QUIET[1])))

    return {
        "release_v": float(np.interp(level, time, vdd)),
        "holdoff": released - level,
        "cycles": cycles,
    }


def figures(results):
    fast, slow = results["fast"], results["slow"]
    if len(fast["cycles"]) < 3:
        raise measure.MeasurementError("the fast ramp has no third calibration, no local lsb")
    edge, other = fast["cycles"][1], fast["cycles"][2]
    if other["code"] == edge["code"]:
        raise measure.MeasurementError("codes at both thresholds are equal, no local lsb")
    lsb = (other["quiet"] - edge["quiet"]) / (other["code"] - edge["code"])
    if lsb <= 0:
        raise measure.MeasurementError(f"local lsb {lsb * 1e3:.3f} mV is not positive")

    result = {}
    shifts = []
    for name, ramp in (("fast", fast), ("slow", slow)):
        power_on, enable = ramp["cycles"][0], ramp["cycles"][1]
        shift = (power_on["quiet"] - enable["quiet"]) / lsb
        shifts.append(shift)
        result[f"shift_{name}_lsb"] = shift
        result[f"code_por_{name}"] = power_on["code"]
        result[f"code_en_{name}"] = enable["code"]
        result[f"quiet_por_{name}_mv"] = power_on["quiet"] * 1e3
        result[f"quiet_en_{name}_mv"] = enable["quiet"] * 1e3
        result[f"holdoff_{name}_us"] = ramp["holdoff"] * 1e6
        result[f"cal_time_por_{name}_us"] = power_on["cal_time"] * 1e6
    result["trip_shift_lsb"] = max(abs(shift) for shift in shifts)
    result["local_lsb_mv"] = lsb * 1e3
    result["ramp_level_v"] = slow["release_v"]
    result["holdoff_us"] = min(fast["holdoff"], slow["holdoff"]) * 1e6
    return result


def run_side_by_side(folder, decks):
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for done in [pool.submit(run_ngspice, folder, name, text) for name, text in decks.items()]:
            done.result()


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if key not in os.environ:
            raise measure.MeasurementError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # detector alone first, so each whole-circuit run ends soon after its own release; runs of a stage side by side
    alone = {f"alone_{name}": alone_deck(header_path, netlist_path, supply, ramp, ramp + 4e-3, folder, name)
             for name, ramp in RAMPS.items()}
    # the comparator lags a 1 ms ramp by tens of microseconds, so the level comes from a slower one
    alone["alone_level"] = alone_deck(header_path, netlist_path, supply, LEVEL_RAMP, LEVEL_RAMP, folder, "level")
    run_side_by_side(folder, alone)
    releases = {}
    idd = None
    for name in RAMPS:
        releases[name], current = release_alone(folder / f"alone_{name}.txt", supply)
        if name == "slow":
            idd = current

    times = {name: schedule(ramp, releases[name], third=name == "fast") for name, ramp in RAMPS.items()}
    run_side_by_side(folder, {f"chip_{name}": chip_deck(header_path, netlist_path, supply, times[name], folder, name)
                              for name in RAMPS})
    results = {name: ramp_figures(folder / f"por_{name}.txt", supply, times[name]) for name in RAMPS}

    values = figures(results)
    values["release_v"] = level_alone(folder / "alone_level.txt")
    values["idd_na"] = idd * 1e9
    values["holdoff_margin_us"] = (values["holdoff_us"] * 1e-6 - LONGEST_RAMP) * 1e6
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
