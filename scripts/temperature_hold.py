"""Trim code held while the temperature moves, port quiet, one mismatch sample a run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx import measure  # noqa: E402
from wurx.decks import BENCH_BIAS, QUIET_PORT, dac_levels, pwl, run_ngspice  # noqa: E402

THRESHOLD = 4
TEMPERATURE_STEP = 20.0
MAGNITUDE_BITS = 5
FULL_SCALE = 31.5

# code windows of the first run: 0, one unit on the replica side, one unit on sig
PROBE_WINDOWS = {"zero": (40e-6, 55e-6), "ref_one": (75e-6, 90e-6), "sig_one": (110e-6, 125e-6)}
PROBE_STOP = 130e-6

# windows of the hold runs: 0, the searched code, the held code, then a test ramp on sig
HOLD_WINDOWS = {"zero": (40e-6, 55e-6), "searched": (75e-6, 90e-6), "held": (110e-6, 125e-6)}
RAMP_START = 130e-6
RAMP = 100e-6
RAMP_CURRENT = 45e-9
HOLD_STOP = RAMP_START + 2 * RAMP + 10e-6
AGREEMENT = 0.2e-3

NAMES = ["v(xana.sig)", "v(xana.ref)", "v(comp)"]


def search_code(offset, lsb_ref, lsb_sig):
    """Code in LSB the search rounds to, to the nearest half: offset is SIG-REF at code 0, each lsb a positive step."""
    if lsb_ref <= 0 or lsb_sig <= 0:
        raise measure.MeasurementError(f"lsb steps {lsb_ref * 1e3:.3f} and {lsb_sig * 1e3:.3f} mV must be positive")
    if offset <= 0:
        code = int(-2 * offset / lsb_ref + 0.5) / 2
    else:
        code = -int(2 * offset / lsb_sig + 0.5) / 2
    return max(-FULL_SCALE, min(FULL_SCALE, code))


def held_code(code, threshold):
    return max(-FULL_SCALE, min(FULL_SCALE, code + threshold))


def chain_offset(trip, difference):
    """Gain stage and comparator offset referred to SIG: the trip point's drop less SIG - REF at the same code.

    The search runs through the chain, so it nulls SIG - REF plus this offset."""
    return trip - difference


def hold_errors(trips, lsbs, threshold, reference):
    """Threshold error at each temperature and its move from the reference temperature."""
    if set(trips) != set(lsbs) or reference not in trips:
        raise measure.MeasurementError(f"temperatures {sorted(trips)} and {sorted(lsbs)} do not match")
    errors = {temp: trips[temp] - threshold * lsbs[temp] for temp in trips}
    moves = {temp: errors[temp] - errors[reference] for temp in errors}
    return errors, moves


def select_sources(codes, supply):
    """One pwl a select line, stepping through the codes at the window starts."""
    window_levels = [dac_levels(code) for _, code in codes]
    lines = []
    for name in [f"{side}{bit}" for side in "srd" for bit in range(MAGNITUDE_BITS)] + ["hs", "hr", "hd"]:
        points = []
        for (start, _), levels in zip(codes, window_levels):
            level = levels[name] * supply
            if points:
                points.append((start, points[-1][1]))
            points.append((start + 0.1e-6, level))
        lines.append(f"v{name} {name} 0 {pwl(points)}")
    return "\n".join(lines)


def deck(header, netlist, supply, folder, prefix, codes, temperatures, ramp, stop):
    analyses = []
    for index, temp in enumerate(temperatures):
        analyses.append(f"option temp={temp:g}\ntran 100n {stop * 1e6:.6g}u 0 200n\nlinearize\n"
                        f"wrdata {folder}/{prefix}_{index}.txt {' '.join(NAMES)}\nreset")
    current = pwl([(0, 0), (RAMP_START, 0), (RAMP_START + RAMP, RAMP_CURRENT), (RAMP_START + 2 * RAMP, 0)]) if ramp else "0"
    return f"""wurx temperature hold: trim code held over temperature, port quiet
.include {header}
.include {netlist}
.include {ROOT}/spice/wurx_analog.spice

vvdd vdd 0 {supply}
{BENCH_BIAS}

{QUIET_PORT}

* enable with a 100 ns edge, bypass and precharge as the logic drives them
ven ensource 0 pwl(0 0 2u 0 2.1u {supply})
ren ensource en 50
vbyp byp 0 pwl(0 0 4u 0 4.1u {supply} 20u {supply} 20.1u 0)
vqs qs 0 0
vqr qr 0 0
vqd qd 0 {supply}
{select_sources(codes, supply)}

* test current pulls sig down slowly, then releases it
itest xana.sig 0 {current}

xana vdd 0 rfin ibias en byp s4 s3 s2 s1 s0 r4 r3 r2 r1 r0 d4 d3 d2 d1 d0 hs hr hd qs qr qd comp wurx_analog
xload comp 0 0 vdd vdd compb sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(NAMES)}
{chr(10).join(analyses)}
.endc
.end
"""


def window_differences(path, windows, stop):
    wave = measure.read_wrdata(path, NAMES)
    measure.require_span(wave["time"], 0.0, stop)
    difference = wave["v(xana.sig)"] - wave["v(xana.ref)"]
    return wave, {name: measure.average(wave["time"], difference, *span) for name, span in windows.items()}


def trip_point(wave, supply):
    time, sig = wave["time"], wave["v(xana.sig)"]
    quiet = measure.average(time, sig, RAMP_START - 5e-6, RAMP_START)
    _, _, drops = measure.trip_drops(time, sig, wave["v(comp)"], supply / 2, RAMP_START, quiet)
    return sum(drops) / 2


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in os.environ:
            raise measure.MeasurementError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    reference = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # offset and lsb at the calibration temperature
    probe_codes = [(0, 0), (60e-6, 1), (95e-6, -1)]
    run_ngspice(folder, "probe", deck(header, netlist, supply, folder, "probe", probe_codes, [reference], False, PROBE_STOP))
    _, probe = window_differences(folder / "probe_0.txt", PROBE_WINDOWS, PROBE_STOP)

    # same netlist and seed, so the same mismatch draw, at three temperatures
    temperatures = [reference - TEMPERATURE_STEP, reference, reference + TEMPERATURE_STEP]

    def hold(searched):
        held = held_code(searched, THRESHOLD)
        if held == searched:
            raise measure.MeasurementError("held code equals the searched code, no local lsb")
        hold_codes = [(0, 0), (60e-6, searched), (95e-6, held)]
        run_ngspice(folder, "hold", deck(header, netlist, supply, folder, "hold", hold_codes, temperatures, True, HOLD_STOP))
        trips, lsbs = {}, {}
        for index, temp in enumerate(temperatures):
            wave, windows = window_differences(folder / f"hold_{index}.txt", HOLD_WINDOWS, HOLD_STOP)
            if temp == reference:
                if abs(windows["zero"] - probe["zero"]) > AGREEMENT:
                    raise measure.MeasurementError(
                        f"offset {windows['zero'] * 1e3:.3f} mV in the hold run against {probe['zero'] * 1e3:.3f} mV: "
                        "not the same draw")
                held_difference = windows["held"]
            lsbs[temp] = (windows["held"] - windows["searched"]) / (held - searched)
            trips[temp] = trip_point(wave, supply)
        return held, trips, lsbs, chain_offset(trips[reference], held_difference)

    # the probe sees SIG - REF alone, so a second pass counts the chain's offset as the search does
    lsb_ref, lsb_sig = probe["ref_one"] - probe["zero"], probe["zero"] - probe["sig_one"]
    searched = search_code(probe["zero"], lsb_ref, lsb_sig)
    held, trips, lsbs, offset = hold(searched)
    counted = search_code(probe["zero"] + offset, lsb_ref, lsb_sig)
    passes = 1
    if counted != searched:
        searched = counted
        held, trips, lsbs, offset = hold(searched)
        passes = 2
    errors, moves = hold_errors(trips, lsbs, THRESHOLD, reference)

    figures = {
        "hold_error_mv": abs(measure.worst(list(errors.values()))) * 1e3,
        "hold_move_mv": abs(measure.worst(list(moves.values()))) * 1e3,
        "error_cold_mv": errors[temperatures[0]] * 1e3,
        "error_reference_mv": errors[reference] * 1e3,
        "error_hot_mv": errors[temperatures[2]] * 1e3,
        "temperature_step_c": TEMPERATURE_STEP,
        "untrimmed_offset_mv": probe["zero"] * 1e3,
        "held_code": held,
        "chain_offset_mv": offset * 1e3,
        "passes": passes,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
