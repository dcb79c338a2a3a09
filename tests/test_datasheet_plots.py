import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

from datasheet_plots import (BLOCK_SUPPLIES, PlotError, block_currents, code_levels, error_free_span,  # noqa: E402
                             parameters, printed, threshold_power, wake_points)
from tables import write_table  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

POWERS = np.array([-50.0, -45.0, -40.0])


# sensitivity against the threshold
def test_threshold_power_known_answer():
    # a step that grows 10 dB every 5 dB of input, read between the points
    steps = np.array([1.0, 10 ** 0.5, 10.0])
    assert threshold_power(POWERS, steps, 10 ** 0.25) == pytest.approx(-47.5)
    assert threshold_power(POWERS, steps, 10 ** 0.75) == pytest.approx(-42.5)
    assert threshold_power(POWERS, steps, 10.0) == pytest.approx(-40.0)


def test_threshold_power_outside_sweep():
    assert threshold_power(POWERS, np.array([1.0, 2.0, 4.0]), 8.0) is None
    assert threshold_power(POWERS, np.array([1.0, 2.0, 4.0]), 0.5) is None


def test_threshold_power_falling_step_fails():
    with pytest.raises(PlotError):
        threshold_power(POWERS, np.array([4.0, 2.0, 1.0]), 2.0)


def test_error_free_span_known_answer():
    powers = np.array([-50.0, -47.5, -45.0, -42.5, -40.0])
    assert error_free_span(powers, [0.5, 0.0, 0.0, 0.0, 0.0]) == (-47.5, -40.0)
    # extra ones at the strongest input end the span below it
    assert error_free_span(powers, [0.5, 0.0, 0.0, 0.0, 0.07]) == (-47.5, -42.5)
    assert error_free_span(powers, [0.0, 0.0, 0.2, 0.0, 0.0]) == (-42.5, -40.0)
    assert error_free_span(powers, [0.0, 0.2, 0.0, 0.0, 0.3]) == (-45.0, -42.5)


def test_error_free_span_no_clean_point():
    assert error_free_span(POWERS, [0.5, 0.2, 0.001]) is None


@pytest.mark.parametrize("rates", [[0.5, 0.0], [0.5, float("nan"), 0.0], [0.5, -0.1, 0.0]])
def test_error_free_span_garbled_fails(rates):
    with pytest.raises(PlotError):
        error_free_span(POWERS, rates)


def wake_run(signoff, bench, corner, step, errors):
    folder = signoff / f"wurx/spec/{bench}/{corner}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param rf_dbm=-45\n")
    (folder / "post.log").write_text(f"sig_step_mv = {step}\nbit_errors = {errors}\n")


def test_wake_points_known_answer(tmp_path):
    wake_run(tmp_path, "wake", "tt", 41.3, 0)
    wake_run(tmp_path, "wake", "ff_hot", 35.1, 1)
    points = wake_points(tmp_path, ["tt", "ff_hot"])
    assert points == [("wake", "tt", -45.0, 41.3, 0, 8), ("wake", "ff_hot", -45.0, 35.1, 1, 8)]


def test_wake_points_missing_corner_fails(tmp_path):
    wake_run(tmp_path, "wake", "tt", 41.3, 0)
    with pytest.raises(PlotError):
        wake_points(tmp_path, ["tt", "ss_cold"])


@pytest.mark.parametrize("code, side, other", [(5, "r", "s"), (-5, "s", "r")])
def test_code_levels_steer_magnitude(code, side, other):
    levels = code_levels(code)
    assert [levels[f"{side}{bit}_l"] for bit in range(4, -1, -1)] == [0, 0, 1, 0, 1]
    assert [levels[f"{other}{bit}_l"] for bit in range(4, -1, -1)] == [0] * 5
    assert [levels[f"d{bit}_l"] for bit in range(4, -1, -1)] == [1, 1, 0, 1, 0]
    assert levels["t5_l"] == (1 if code > 0 else 0)
    assert (levels["hs_l"], levels["hr_l"], levels["hd_l"], levels["th_l"]) == (0, 0, 1, 0)
    assert (levels["qs_l"], levels["qr_l"], levels["qd_l"]) == (0, 0, 1)


@pytest.mark.parametrize("code, half_side", [(2.5, "hr_l"), (-2.5, "hs_l"), (-0.5, "hs_l")])
def test_code_levels_put_the_half_unit_beside_the_magnitude(code, half_side):
    levels = code_levels(code)
    other = "hs_l" if half_side == "hr_l" else "hr_l"
    assert (levels[half_side], levels[other], levels["hd_l"], levels["th_l"]) == (1, 0, 0, 1)
    assert levels["t1_l"] == (1 if abs(code) >= 2 else 0)


def test_code_levels_reject_a_quarter_code():
    with pytest.raises(PlotError):
        code_levels(1.25)


# block currents
def current_table(path, drift=0.0):
    time = np.linspace(0, 200e-6, 2001)
    columns = {"time": time}
    for index, source in enumerate(BLOCK_SUPPLIES.values()):
        amps = (index + 1) * 100e-9 + drift * time / 200e-6
        columns[f"i({source})"] = amps if source == "vmeas_ibias" else -amps
    write_table(path, columns)


def test_block_currents_known_answer(tmp_path):
    current_table(tmp_path / "currents.txt")
    currents = block_currents(tmp_path / "currents.txt")
    assert currents["wurx_core"] == pytest.approx(100.0)
    assert currents["IBIAS (bench)"] == pytest.approx(700.0)
    # the bias supply carries IBIAS, which is shown apart
    assert currents["wurx_bias"] == pytest.approx(300.0 - 700.0)


def test_block_currents_still_moving_fails(tmp_path):
    current_table(tmp_path / "currents.txt", drift=200e-9)
    with pytest.raises(PlotError, match="still moves"):
        block_currents(tmp_path / "currents.txt")


def test_block_currents_truncated_fails(tmp_path):
    current_table(tmp_path / "currents.txt")
    lines = (tmp_path / "currents.txt").read_text().splitlines()
    (tmp_path / "currents.txt").write_text("\n".join(lines[:1500]) + "\n")
    with pytest.raises(MeasurementError):
        block_currents(tmp_path / "currents.txt")


# inputs
def test_parameters_known_answer(tmp_path):
    (tmp_path / "model_parameters.txt").write_text("temp = 27\nlsb_sig = 0.00617\n")
    assert parameters(tmp_path / "model_parameters.txt") == {"temp": 27.0, "lsb_sig": 0.00617}


@pytest.mark.parametrize("text", ["temp = 27\nlsb_sig = 6.1e-3x\n", "temp = 27\nlsb_sig 0.006\n", "temp = 27\n"])
def test_parameters_garbled_fail(tmp_path, text):
    (tmp_path / "model_parameters.txt").write_text(text)
    with pytest.raises(PlotError):
        parameters(tmp_path / "model_parameters.txt")


def test_printed_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        printed(tmp_path / "post.log", ["sig_step_mv"])


def test_printed_missing_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("cal_time_us = 139\n")
    with pytest.raises(PlotError, match="sig_step_mv"):
        printed(tmp_path / "post.log", ["sig_step_mv"])
