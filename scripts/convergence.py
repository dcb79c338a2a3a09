"""Detected step of the agreement circuit against Newton tolerance, largest time step and the wake's settings."""
import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from agreement_bench import (LOADED_WINDOW, QUIET_WINDOW, TRANSIENT_NAMES, reference_currents,  # noqa: E402
                             transient_deck)
from model_blocks import CARRIER, CARRIER_ON, environment  # noqa: E402
from wurx import measure, model  # noqa: E402
from wurx.decks import run_ngspice  # noqa: E402

NAMES = TRANSIENT_NAMES + ["v(ref)"]
REFERENCE = "tol6_6ps"

# name: newton and step options, largest step
RUNS = {
    "tol4_12ps": ("reltol=1e-4 vntol=1e-6", 12e-12),
    "tol5_12ps": ("reltol=1e-5 vntol=1e-8", 12e-12),
    "tol6_12ps": ("reltol=1e-6 vntol=1e-9", 12e-12),
    "tol6_30ps": ("reltol=1e-6 vntol=1e-9", 30e-12),
    "tol6_20ps": ("reltol=1e-6 vntol=1e-9", 20e-12),
    REFERENCE: ("reltol=1e-6 vntol=1e-9", 6e-12),
    "wake": ("reltol=1e-4 vntol=1e-6 trtol=1", 200e-9),
    "wake_trtol_3": ("reltol=1e-4 vntol=1e-6 trtol=3", 200e-9),
    "wake_trtol_7": ("reltol=1e-4 vntol=1e-6 trtol=7", 200e-9),
    "wake_tol3e5": ("reltol=3e-5 vntol=1e-7 trtol=1", 200e-9),
    "wake_tol5_trtol7": ("reltol=1e-5 vntol=1e-8 trtol=7", 200e-9),
    "wake_tol5_trtol10": ("reltol=1e-5 vntol=1e-8 trtol=10", 200e-9),
    "wake_tol5_trtol10_vntol6": ("reltol=1e-5 vntol=1e-6 trtol=10", 200e-9),
    "wake_tol5_trtol15": ("reltol=1e-5 vntol=1e-8 trtol=15", 200e-9),
    "wake_tol5_trtol20": ("reltol=1e-5 vntol=1e-8 trtol=20", 200e-9),
}

# the reference and the 6 ps step take most of the record; the default leaves out none of the table's rows
DEFAULT_RUNS = list(RUNS)


def with_reference_node(deck):
    """The agreement deck with v(ref) saved and written beside its own nodes."""
    names = " ".join(TRANSIENT_NAMES)
    if deck.count(names) != 2:
        raise measure.MeasurementError("agreement deck no longer saves and writes its nodes on one line each")
    return deck.replace(names, " ".join(NAMES))


def figures(path):
    """Step, gate rise, bias movement and gate amplitude of one agreement transient."""
    wave = measure.read_wrdata(path, NAMES)
    time = wave["time"]
    loaded = (LOADED_WINDOW[0], LOADED_WINDOW[1] - 1e-9)
    measure.require_span(time, 0.0, loaded[1])
    sig, ref, gate, bias = wave["v(sig)"], wave["v(ref)"], wave["v(rfg)"], wave["v(idet)"]
    # whole carrier cycles, else the gate's own swing leaves a few microvolts in its mean
    cycles = (loaded[0], loaded[0] + np.floor((loaded[1] - loaded[0]) * CARRIER) / CARRIER)
    carrier = np.count_nonzero(time > CARRIER_ON) / (time[-1] - CARRIER_ON)
    return {
        "sig_step_mv": -measure.step_height(time, sig, QUIET_WINDOW, loaded) * 1e3,
        "difference_step_mv": -measure.step_height(time, sig - ref, QUIET_WINDOW, loaded) * 1e3,
        "gate_rise_mv": measure.step_height(time, gate - bias, QUIET_WINDOW, cycles) * 1e3,
        "bias_move_mv": measure.step_height(time, bias, QUIET_WINDOW, cycles) * 1e3,
        "gate_amplitude_mv": model.amplitude_at(time, gate, CARRIER, *loaded) * 1e3,
        "points": float(time.size),
        "points_per_carrier_us": carrier * 1e-6,
    }


def step_error_pct(step, reference):
    if not reference > 0:
        raise measure.MeasurementError(f"reference step of {reference:g} mV is not positive")
    return 100 * (step - reference) / reference


def run_one(folder, header, netlist, supply, currents, name):
    options, largest_step = RUNS[name]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck = transient_deck(header, netlist, supply, folder, currents, name=name, largest_step=largest_step, options=options)
    run_ngspice(folder, name, with_reference_node(deck))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = figures(folder / f"{name}.txt")
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def table(results):
    reference = results[REFERENCE]["sig_step_mv"]
    lines = ["run | sig step mV | error % | sig-ref step mV | gate rise mV | idet move mV | gate amplitude mV"
             " | points | points a carrier us | cpu s"]
    for name, result in results.items():
        lines.append(f"{name} | {result['sig_step_mv']:.3f} | {step_error_pct(result['sig_step_mv'], reference):+.2f}"
                     f" | {result['difference_step_mv']:.3f} | {result['gate_rise_mv']:+.4f} | {result['bias_move_mv']:+.4f}"
                     f" | {result['gate_amplitude_mv']:.3f} | {result['points']:.0f} | {result['points_per_carrier_us']:.0f}"
                     f" | {result['cpu_s']:.0f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", nargs="+", default=DEFAULT_RUNS, choices=list(RUNS))
    parser.add_argument("--jobs", type=int, default=7)
    arguments = parser.parse_args()
    names = arguments.runs if REFERENCE in arguments.runs else [REFERENCE] + arguments.runs

    header, netlist, folder, supply, _ = environment()
    currents = reference_currents(folder, header, netlist, supply, "convergence_references")

    # longest first, so the reference does not start last
    order = sorted(names, key=lambda name: RUNS[name][1])
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(run_one, folder, header, netlist, supply, currents, name) for name in order}
        results = {name: futures[name].result() for name in names}

    print(table(results))
    reference = results[REFERENCE]["sig_step_mv"]
    for name, result in results.items():
        print(f"{name}_step_mv = {result['sig_step_mv']:.6g}")
        print(f"{name}_step_error_pct = {step_error_pct(result['sig_step_mv'], reference):.6g}")
        print(f"{name}_gate_rise_mv = {result['gate_rise_mv']:.6g}")
        print(f"{name}_points_per_carrier_us = {result['points_per_carrier_us']:.6g}")


if __name__ == "__main__":
    main()
