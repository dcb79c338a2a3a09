"""Block runs at the corner, then the real-number model with the search logic in Icarus."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_blocks import corner_parameters, environment, run_corner_model  # noqa: E402

BITS = 20000
QUIET_SLOTS = 20000


def main():
    header, netlist, folder, supply, temp = environment()
    parameters = corner_parameters(header, netlist, supply, temp, folder)
    result = run_corner_model(folder, parameters, BITS, QUIET_SLOTS)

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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
