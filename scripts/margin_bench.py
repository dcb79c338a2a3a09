"""Threshold rule and decode margin of the real-number model with the search logic, at one corner."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_blocks  # noqa: E402
from wurx import measure, model  # noqa: E402

WORKERS = 1
THRESHOLDS = tuple(range(1, 8))
BENCH_THRESHOLD = 4
# the datasheet's threshold, the largest of the corners' own rules
DATASHEET_THRESHOLD = 3

# rule: no false one over the quiet slots and no extra one in the strong pattern
STRONG_DBM = -20.0
STRONG_BITS = 2000
QUIET_SLOTS = 20000

# margin sweep from the main figure's input power downward
TOP_DBM = -45.0
GRID_DB = 0.5
LOWEST_DBM = -60.0
HIGHEST_DBM = -35.0
MISSED_RATE_LIMIT = 1e-3

# 4,000 bits put the rate limit at 4 errors, so a point that passes has 3 or fewer. Near the
# threshold one 0.5 dB step moves the step by about 12 %, several sigma of the noise at SIG,
# so the rate crosses decades between grid points and the grid, not the count, sets the margin.
SWEEP_BITS = 4000

# threshold error's tail at CAL_DONE, the limit of the tail rows, as a shift of the trip point
TAIL_SHIFT = 4.0e-3

RULE_NAMES = ["bits", "bit_errors", "missed_ones", "extra_ones", "quiet_slots", "false_ones"]
SWEEP_NAMES = ["bits", "bit_errors"]


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise measure.MeasurementError(f"{name}: {value!r} is not a count")
    if value < 0 or value != int(value):
        raise measure.MeasurementError(f"{name}: {value!r} is not a count")
    return int(value)


def threshold_rule(counts):
    """Smallest N with no false one and no extra one at the strong input.

    counts maps each N of 1 to 7 to its (false ones, extra ones at the strong input); None if no N holds."""
    if sorted(counts) != list(THRESHOLDS):
        raise measure.MeasurementError(f"counts for thresholds {sorted(counts)}, not 1 to 7")
    for threshold in THRESHOLDS:
        entry = counts[threshold]
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise measure.MeasurementError(f"N = {threshold}: {entry!r} is not a pair of counts")
        false_ones, extra_ones = (count(value, f"N = {threshold}") for value in entry)
        if false_ones == 0 and extra_ones == 0:
            return threshold
    return None


def grid_power(index):
    return TOP_DBM - GRID_DB * index


def grid_index(power):
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power):
        raise measure.MeasurementError(f"{power!r} is not an input power")
    index = round((TOP_DBM - power) / GRID_DB)
    if abs(grid_power(index) - power) > 1e-9:
        raise measure.MeasurementError(f"{power!r} dBm is not on the {GRID_DB} dB grid from {TOP_DBM} dBm")
    return index


def passes(errors, bits, least=SWEEP_BITS):
    errors, bits = count(errors, "bit errors"), count(bits, "bits")
    if bits < least:
        raise measure.MeasurementError(f"{bits} bits at a point, at least {least} needed")
    if errors > bits:
        raise measure.MeasurementError(f"{errors} bit errors in {bits} bits")
    return errors < MISSED_RATE_LIMIT * bits


def decode_margin(points, least=SWEEP_BITS):
    """TOP_DBM minus the lowest grid power down to which every point decodes, in dB.

    points maps input power (dBm) to (bit errors, bits). Below the top the sweep must reach a failing point;
    where the top itself fails, the margin is negative: down to the lowest passing point above the top,
    every point above it that was run must pass."""
    if not points:
        raise measure.MeasurementError("no sweep points")
    judged = {}
    for power, entry in points.items():
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise measure.MeasurementError(f"{power} dBm: {entry!r} is not (bit errors, bits)")
        judged[grid_index(power)] = passes(*entry, least=least)
    if 0 not in judged:
        raise measure.MeasurementError(f"the sweep has no point at {TOP_DBM} dBm")
    if judged[0]:
        index = 0
        while judged.get(index + 1):
            index += 1
        if index + 1 not in judged:
            raise measure.MeasurementError(f"the sweep ends at {grid_power(index)} dBm without a failing point")
        return TOP_DBM - grid_power(index)
    above = sorted((index for index in judged if index < 0), reverse=True)
    if not above or above[-1] != -len(above):
        raise measure.MeasurementError("the points above the top are not contiguous")
    passing = [index for index in above if judged[index]]
    if not passing:
        raise measure.MeasurementError(f"no point from {TOP_DBM} to {grid_power(above[-1])} dBm decodes")
    index = passing[0]
    if not all(judged[higher] for higher in above if higher < index):
        raise measure.MeasurementError(f"a point above {grid_power(index)} dBm fails")
    return TOP_DBM - grid_power(index)


def sweep(run_point):
    """Points of the margin sweep: down from the top to the first failing point, or, if the top fails,
    up to the first passing one. run_point(power) gives (bit errors, bits)."""
    points = {TOP_DBM: run_point(TOP_DBM)}
    direction = 1 if passes(*points[TOP_DBM]) else -1
    index = direction
    while LOWEST_DBM - 1e-9 <= grid_power(index) <= HIGHEST_DBM + 1e-9:
        power = grid_power(index)
        points[power] = run_point(power)
        if passes(*points[power]) != (direction > 0):
            return points
        index += direction
    if direction > 0:
        raise measure.MeasurementError(f"every point down to {LOWEST_DBM} dBm decodes, the sweep finds no margin")
    raise measure.MeasurementError(f"no point from {TOP_DBM} to {HIGHEST_DBM} dBm decodes")


class Corner:
    def __init__(self, folder, program, parameters):
        self.folder = folder
        self.program = program
        self.plusargs = model_blocks.model_plusargs(parameters)
        self.floor = model_blocks.floor_option(folder)

    def run(self, log, names, **options):
        output = model_blocks.run_model(
            self.program, self.plusargs, **self.floor, seed=model_blocks.SEED,
            carrier_on_ns=model_blocks.CARRIER_ON * 1e9,
            quiet_from_ns=model_blocks.QUIET_WINDOW[0] * 1e9, quiet_to_ns=model_blocks.QUIET_WINDOW[1] * 1e9,
            window_from_ns=model_blocks.LOADED_WINDOW[0] * 1e9, window_to_ns=model_blocks.LOADED_WINDOW[1] * 1e9,
            **options)
        (self.folder / log).write_text(output)
        try:
            return model.figures(output, names)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{self.folder / log}: {error}") from None

    def rule_counts(self, threshold):
        found = self.run(f"margin_rule_n{threshold}.log", RULE_NAMES, rf_dbm=f"{STRONG_DBM:g}", bits=STRONG_BITS,
                         slots=QUIET_SLOTS, threshold=threshold)
        if found["bits"] != STRONG_BITS or found["quiet_slots"] != QUIET_SLOTS:
            raise measure.MeasurementError(f"N = {threshold}: {found['bits']:g} bits and {found['quiet_slots']:g} "
                                           f"quiet slots, {STRONG_BITS} and {QUIET_SLOTS} asked")
        return found

    def margin(self, threshold, shift):
        def run_point(power):
            found = self.run(f"margin_n{threshold}_shift{shift * 1e3:g}mv_{power:g}dbm.log", SWEEP_NAMES,
                             rf_dbm=f"{power:g}", bits=SWEEP_BITS, slots=0, threshold=threshold,
                             trip_shift=f"{shift:.9g}")
            return found["bit_errors"], found["bits"]

        points = sweep(run_point)
        return decode_margin(points), points


def main():
    header, netlist, folder, supply, temp = model_blocks.environment()
    parameters = model_blocks.corner_parameters(header, netlist, supply, temp, folder, workers=WORKERS)
    corner = Corner(folder, model_blocks.compile_model(folder), parameters)

    # rule runs first, the bench threshold's sweeps beside them, then the rule's own sweeps
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rule_runs = {threshold: pool.submit(corner.rule_counts, threshold) for threshold in THRESHOLDS}
        sweeps = {(BENCH_THRESHOLD, shift): pool.submit(corner.margin, BENCH_THRESHOLD, shift)
                  for shift in (TAIL_SHIFT, 0.0)}
        found = {threshold: run.result() for threshold, run in rule_runs.items()}
        rule = threshold_rule({threshold: (found[threshold]["false_ones"], found[threshold]["extra_ones"])
                               for threshold in THRESHOLDS})
        for shift in (TAIL_SHIFT, 0.0):
            sweeps[(DATASHEET_THRESHOLD, shift)] = pool.submit(corner.margin, DATASHEET_THRESHOLD, shift)
        margins = {key: run.result() for key, run in sweeps.items()}

    figures = {}
    for threshold in THRESHOLDS:
        figures[f"false_ones_n{threshold}"] = found[threshold]["false_ones"]
        figures[f"extra_ones_strong_n{threshold}"] = found[threshold]["extra_ones"]
        figures[f"missed_ones_strong_n{threshold}"] = found[threshold]["missed_ones"]
    figures["margin_n4_db"] = margins[(BENCH_THRESHOLD, TAIL_SHIFT)][0]
    figures["margin_n4_untailed_db"] = margins[(BENCH_THRESHOLD, 0.0)][0]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if rule is None:
        raise SystemExit(f"no threshold from 1 to 7 has no false one in {QUIET_SLOTS} quiet slots and no extra one "
                         f"at {STRONG_DBM:g} dBm in {STRONG_BITS} bits")

    figures = {
        "rule_n": rule,
        "datasheet_n": DATASHEET_THRESHOLD,
        "false_ones_rule": found[DATASHEET_THRESHOLD]["false_ones"],
        "extra_ones_strong_rule": found[DATASHEET_THRESHOLD]["extra_ones"],
        "margin_rule_db": margins[(DATASHEET_THRESHOLD, TAIL_SHIFT)][0],
        "margin_rule_untailed_db": margins[(DATASHEET_THRESHOLD, 0.0)][0],
        "tail_shift_mv": TAIL_SHIFT * 1e3,
        "sweep_bits": SWEEP_BITS,
        "quiet_slots": QUIET_SLOTS,
        "strong_bits": STRONG_BITS,
        "clamp_drop_mv": parameters["clamp_drop_mv"],
        "floor_current_ua": parameters["floor_current_ua"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
