"""Block runs at the corner, then the real-number model with the search logic in Icarus."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_blocks import (calibration_options, calibration_records, compile_model, corner_parameters,  # noqa: E402
                          environment, floor_option, model_plusargs, run_corner_model, run_model)
from wurx import model  # noqa: E402

BITS = 20000
QUIET_SLOTS = 20000

# threshold error as a tail over fresh offsets and noise
CALIBRATIONS = 1200
TAIL_PERCENT = 99.9
HOLD_WINDOW = 0.1


def judged_calibrations(folder, program, parameters):
    output = run_model(program, model_plusargs(parameters), **floor_option(folder),
                       **calibration_options(CALIBRATIONS, HOLD_WINDOW))
    (folder / "model_calibrations.log").write_text(output)
    records = calibration_records(output, CALIBRATIONS)
    errors = [record["error_mv"] for record in records]
    held = [record["held_error_mv"] for record in records]
    return {
        "calibrations": CALIBRATIONS,
        "hold_window_s": HOLD_WINDOW,
        "cal_error_p999_mv": model.tail(errors, TAIL_PERCENT, 1000),
        "hold_error_p999_mv": model.tail(held, TAIL_PERCENT, 1000),
        "cal_error_max_mv": model.tail(errors, 100, 1000),
        "hold_error_max_mv": model.tail(held, 100, 1000),
        "cal_time_max_us": max(record["cal_time_us"] for record in records),
    }


def main():
    header, netlist, folder, supply, temp = environment()
    parameters = corner_parameters(header, netlist, supply, temp, folder, workers=3)
    program = compile_model(folder)

    # pattern and quiet slots in runs of their own, each from the same calibration
    with ThreadPoolExecutor(max_workers=3) as pool:
        pattern = pool.submit(run_corner_model, folder, parameters, BITS, 0, program, "model_pattern.log")
        quiet = pool.submit(run_corner_model, folder, parameters, 0, QUIET_SLOTS, program, "model_quiet.log")
        tail = pool.submit(judged_calibrations, folder, program, parameters)
        result, quiet_result, tail_figures = pattern.result(), quiet.result(), tail.result()
    for name in ("model_step_mv", "cal_time_us", "trim_code"):
        if quiet_result[name] != result[name]:
            raise SystemExit(f"{name} differs between the pattern and quiet runs: {result[name]} and {quiet_result[name]}")

    figures = dict(parameters)
    figures.update({
        "missed_bit_rate": result["bit_errors"] / result["bits"],
        "false_ones": quiet_result["false_ones"],
        "model_step_mv": result["model_step_mv"],
        "bit_errors": result["bit_errors"],
        "missed_ones": result["missed_ones"],
        "extra_ones": result["extra_ones"],
        "bits": result["bits"],
        "quiet_slots": quiet_result["quiet_slots"],
        "cal_time_us": result["cal_time_us"],
        "trim_code": result["trim_code"],
    })
    figures.update(tail_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
