import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_blocks  # noqa: E402
from wurx import MeasurementError, model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "floor"

# the law of the case files: 1.25 Mohm to a 1.0 V quiet level, a tenth of that past a 0.4 V knee
RESISTANCE = 1.25e6
KNEE = 0.4
QUIET = 1.0


def law_current(drop):
    drop = np.asarray(drop, dtype=float)
    return np.where(drop <= KNEE, drop / RESISTANCE, KNEE / RESISTANCE + (drop - KNEE) * 10 / RESISTANCE)


def test_floor_points_read_the_deck_output():
    current, sig = model_blocks.floor_points(CASES / "floor_points.txt")
    assert current[0] == 0.0 and sig[0] == pytest.approx(QUIET)
    assert current[-1] == pytest.approx(6e-6) and sig[-1] == pytest.approx(-0.11)
    assert len(current) == len(sig) == 11


@pytest.mark.parametrize("name", ["floor_points_garbled.txt", "floor_points_short.txt", "no_such_file.txt"])
def test_floor_points_reject_damaged_files(name):
    with pytest.raises(MeasurementError):
        model_blocks.floor_points(CASES / name)


def test_floor_law_known_answer():
    current, sig = model_blocks.floor_points(CASES / "floor_points.txt")
    drops, currents = model.floor_law(current, sig, 21)
    assert drops == pytest.approx(np.linspace(0, QUIET, 21))
    assert currents == pytest.approx(law_current(drops), rel=1e-9, abs=1e-18)
    # sig reaches 0 V at 0.32 uA + 0.6 V / 125 kohm
    assert currents[-1] == pytest.approx(5.12e-6, rel=1e-9)


def test_floor_law_ignores_points_past_the_floor():
    current, sig = model_blocks.floor_points(CASES / "floor_points.txt")
    # below 0 V a bench source meets the junctions, so the sweep may bend any way there
    current = np.append(current, [7e-6, 8e-6])
    sig = np.append(sig, [-0.05, -0.3])
    drops, currents = model.floor_law(current, sig, 21)
    assert currents[-1] == pytest.approx(5.12e-6, rel=1e-9)


def test_clamp_drop_known_answer():
    drops = np.linspace(0, QUIET, 21)
    # above the knee the current times R reaches twice the drop at 0.45 V
    assert model.clamp_drop(drops, law_current(drops), RESISTANCE) == pytest.approx(0.45, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.clamp_drop(drops, drops / RESISTANCE, RESISTANCE)


def test_floor_law_rejects_bad_sweeps():
    current, sig = model_blocks.floor_points(CASES / "floor_points.txt")
    with pytest.raises(MeasurementError, match="misses the floor"):
        model.floor_law(current[:-2], sig[:-2], 21)
    with pytest.raises(MeasurementError):
        model.floor_law(current + 1e-9, sig, 21)
    with pytest.raises(MeasurementError):
        model.floor_law(current[::-1], sig[::-1], 21)
    rising = sig.copy()
    rising[3] = rising[2] + 0.01
    with pytest.raises(MeasurementError):
        model.floor_law(current, rising, 21)
    broken = sig.copy()
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        model.floor_law(current, broken, 21)
    with pytest.raises(MeasurementError):
        model.floor_law(current, sig[:-1], 21)


def write_table(path, drops, currents):
    path.write_text("".join(f"{drop:.12g} {current:.12g}\n" for drop, current in zip(drops, currents)))
    return {"floor_table": str(path)}


MODEL = {"bias_current": 0.5e-6, "slope": 1.5, "load": RESISTANCE, "gate_gain": 6.0, "tau_sig": 1.0e-6,
         "temp": 27.0, "sig_quiet": QUIET, "ref_quiet": QUIET}


def model_step(tmp_path, dbm, **options):
    program = model_blocks.compile_model(tmp_path)
    output = model_blocks.run_model(program, MODEL, rf_dbm=dbm, bits=0, slots=0, **options)
    return model.figures(output, ["model_step_mv"])["model_step_mv"]


def test_model_holds_sig_at_the_floor(tmp_path):
    drops = np.linspace(0, QUIET, 201)
    floor = write_table(tmp_path / "floor.txt", drops, law_current(drops))
    # a strong burst takes sig to 0 V and no further
    assert model_step(tmp_path, -20, **floor) == pytest.approx(QUIET * 1e3, rel=1e-3)
    # a weak one stays on the linear part, as without the table
    assert model_step(tmp_path, -45, **floor) == pytest.approx(model_step(tmp_path, -45), rel=1e-6)


def test_model_follows_the_knee(tmp_path):
    drops = np.linspace(0, QUIET, 201)
    floor = write_table(tmp_path / "floor.txt", drops, law_current(drops))
    # -35 dBm with this gate gain asks for about 0.43 uA, which the law holds just past its knee
    program = model_blocks.compile_model(tmp_path)
    amplitude = MODEL["gate_gain"] * model_blocks.open_amplitude(-35)
    from scipy.special import i0
    rise = MODEL["bias_current"] * (i0(amplitude / (MODEL["slope"] * model.thermal_voltage(27.0))) - 1)
    expected = float(np.interp(rise, law_current(drops), drops))
    assert KNEE < expected < QUIET
    output = model_blocks.run_model(program, MODEL, rf_dbm=-35, bits=0, slots=0, **floor)
    step = model.figures(output, ["model_step_mv"])["model_step_mv"] * 1e-3
    assert step == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("damage", ["uneven", "falling", "short_end", "text"])
def test_model_rejects_a_bad_table(tmp_path, damage):
    drops = np.linspace(0, QUIET, 201)
    currents = law_current(drops)
    if damage == "uneven":
        drops[50] += 1e-3
    elif damage == "falling":
        currents[60] = currents[58]
    elif damage == "short_end":
        drops, currents = drops[:-10], currents[:-10]
    floor = write_table(tmp_path / "floor.txt", drops, currents)
    if damage == "text":
        text = (tmp_path / "floor.txt").read_text().splitlines()
        text[30] = "0.15 amps"
        (tmp_path / "floor.txt").write_text("\n".join(text) + "\n")
    program = model_blocks.compile_model(tmp_path)
    with pytest.raises(SystemExit):
        model_blocks.run_model(program, MODEL, rf_dbm=-45, bits=0, slots=0, **floor)
