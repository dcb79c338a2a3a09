"""Block runs at the corner, then the real-number model with the search logic in Icarus."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_blocks import (calibration_options, calibration_records, compile_model, corner_parameters,  # noqa: E402
                          environment, model_plusargs, run_corner_model, run_model)
from wurx import model  # noqa: E402

BITS = 20000
QUIET_SLOTS = 20000

# threshold error as a tail over fresh offsets and noise
CALIBRATIONS = 1200
TAIL_PERCENT = 99.9
HOLD_WINDOW = 0.1


def judged_calibrations(folder, program, parameters):
    output = run_model(program, model_plusargs(parameters), **calibration_options(CALIBRATIONS, HOLD_WINDOW))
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
    parameters = corner_parameters(header, netlist, supply, temp, folder)
    program = compile_model(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pattern = pool.submit(run_corner_model, folder, parameters, BITS, QUIET_SLOTS, program)
        tail = pool.submit(judged_calibrations, folder, program, parameters)
        result, tail_figures = pattern.result(), tail.result()

    figures = dict(parameters)
    figures.update({
        "missed_bit_rate": result["bit_errors"] / result["bits"],
        "false_ones": result["false_ones"],
        "model_step_mv": result["model_step_mv"],
        "bit_errors": result["bit_errors"],
        "missed_ones": result["missed_ones"],
        "extra_ones": result["extra_ones"],
        "bits": result["bits"],
        "quiet_slots": result["quiet_slots"],
        "cal_time_us": result["cal_time_us"],
        "trim_code": result["trim_code"],
    })
    figures.update(tail_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
