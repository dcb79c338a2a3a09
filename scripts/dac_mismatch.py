"""Mismatch run of the trim DAC: bit, half-unit, quarter-unit and reference currents over fixed seeds."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/dac_mismatch.sp"
OUT = ROOT / "build/dac_mismatch"

BITS = 5
NAMES = ["idac_first_na", "idac_second_na", "bit0_na", "bit1_na", "bit2_na", "bit3_na", "bit4_na", "half_na",
         "idac_third_na", "quarter_na"]
FIRST_WINDOW = (0, 1, 2)
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")

MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]


class DacMismatchError(Exception):
    pass


def header(seed, mismatch):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f"* tt sample {seed}" if mismatch else "* tt nominal",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in MODELS]
    lines += [f".option seed={seed} reltol=1e-4", ".temp 27"]
    return "\n".join(lines) + "\n"


def deck_text(header_path):
    text = DECK.read_text()
    lib = re.compile(r"^\.lib .*$", re.MULTILINE)
    if len(lib.findall(text)) != 1:
        raise DacMismatchError(f"{DECK} must hold exactly one .lib line")
    text = lib.sub(f".include {header_path}", text)
    return text.replace("../spice/", f"{ROOT}/spice/")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in NAMES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise DacMismatchError(f"unreadable figure: {line.strip()}") from error
            if not math.isfinite(value):
                raise DacMismatchError(f"figure is not finite: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise DacMismatchError("missing figures: " + ", ".join(missing))
    return figures


def run_sample(seed, mismatch):
    folder = OUT / (f"sample_{seed}" if mismatch else "nominal")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed, mismatch))
    (folder / "run.sp").write_text(deck_text(folder / "header.spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise DacMismatchError(f"ngspice failed in {folder}")
    try:
        return parse_figures(log)
    except DacMismatchError as error:
        raise DacMismatchError(f"{folder}: {error}") from error


def ratios(figures):
    """Bit, half-unit and quarter-unit currents over the reference current of their own window."""
    values = []
    for bit in range(BITS):
        window = "idac_first_na" if bit in FIRST_WINDOW else "idac_second_na"
        values.append(figures[f"bit{bit}_na"] / figures[window])
    values.append(figures["half_na"] / figures["idac_second_na"])
    values.append(figures["quarter_na"] / figures["idac_third_na"])
    values = np.array(values)
    if np.any(values <= 0):
        raise DacMismatchError("a bit or reference current is not positive")
    return values


def summarize(nominal, samples):
    if len(samples) < 2:
        raise DacMismatchError("at least two samples are needed for a sigma")
    nominal_ratios = ratios(nominal)
    table = np.array([ratios(sample) for sample in samples])

    # bits against the sample's own reference, so the reference spread is reported apart
    relative = table[:, :BITS] / nominal_ratios[:BITS] - 1
    bit_sigma = relative.std(axis=0, ddof=1) * 100

    # the lsb unit against the array's own mean unit, which leaves out the bank-to-array gain
    weights = 2.0 ** np.arange(BITS)
    units = table[:, :BITS].sum(axis=1) / weights.sum()
    nominal_unit = nominal_ratios[:BITS].sum() / weights.sum()
    lsb_unit = table[:, 0] / units / (nominal_ratios[0] / nominal_unit) - 1
    gain = units / nominal_unit - 1
    half_ratio = table[:, BITS] / (units / 2)
    quarter_ratio = table[:, BITS + 1] / (units / 4)

    idac = np.array([(sample["idac_first_na"] + sample["idac_second_na"] + sample["idac_third_na"]) / 3
                     for sample in samples])
    return {
        "samples": len(samples),
        "bit_sigma_pct": bit_sigma,
        "lsb_unit_sigma_pct": float(lsb_unit.std(ddof=1) * 100),
        "gain_sigma_pct": float(gain.std(ddof=1) * 100),
        "half_ratio_mean": float(np.mean(half_ratio)),
        "half_ratio_sigma": float(np.std(half_ratio, ddof=1)),
        "quarter_ratio_mean": float(np.mean(quarter_ratio)),
        "quarter_ratio_sigma": float(np.std(quarter_ratio, ddof=1)),
        "idac_mean_na": float(np.mean(idac)),
        "idac_sigma_pct": float(np.std(idac, ddof=1) / np.mean(idac) * 100),
        "idac_min_pct": float((idac.min() / idac.mean() - 1) * 100),
        "idac_max_pct": float((idac.max() / idac.mean() - 1) * 100),
    }


def report(summary):
    lines = [f"samples = {summary['samples']}"]
    for bit, sigma in enumerate(summary["bit_sigma_pct"]):
        lines.append(f"bit{bit}_sigma_pct = {sigma:.3f}")
    for name in ["lsb_unit_sigma_pct", "gain_sigma_pct", "half_ratio_mean",
                 "half_ratio_sigma", "quarter_ratio_mean", "quarter_ratio_sigma", "idac_mean_na", "idac_sigma_pct", "idac_min_pct", "idac_max_pct"]:
        lines.append(f"{name} = {summary[name]:.4g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    seeds = list(range(1, args.samples + 1))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        nominal_job = pool.submit(run_sample, 1, False)
        sample_jobs = [pool.submit(run_sample, seed, True) for seed in seeds]
        try:
            nominal = nominal_job.result()
            samples = [job.result() for job in sample_jobs]
        except DacMismatchError as error:
            print(f"dac_mismatch: {error}", file=sys.stderr)
            return 1

    with open(OUT / "samples.csv", "w") as table:
        table.write("seed," + ",".join(NAMES) + "\n")
        table.write("nominal," + ",".join(f"{nominal[name]:.6g}" for name in NAMES) + "\n")
        for seed, sample in zip(seeds, samples):
            table.write(f"{seed}," + ",".join(f"{sample[name]:.6g}" for name in NAMES) + "\n")
    text = report(summarize(nominal, samples))
    (OUT / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
