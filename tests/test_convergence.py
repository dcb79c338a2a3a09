import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import convergence  # noqa: E402
from agreement_bench import transient_deck  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CARRIER = 868e6


def write_wave(path, sig_drop, ref_drop, gate_rise, bias_move, amplitude):
    """An agreement transient: quiet until 0.21 us, then carrier on the gate and the steps, sampled 48 a cycle."""
    coarse = np.concatenate((np.linspace(0.0, 0.2e-6, 21), np.linspace(0.21e-6, 5.6e-6, 100)))
    fine = np.arange(5.6e-6, 6.2e-6 + 1e-12, 1 / CARRIER / 48)
    time = np.concatenate((coarse[:-1], fine))
    loaded = time > 0.205e-6
    bias = 0.45 + bias_move * loaded
    gate = bias + gate_rise * loaded + amplitude * loaded * np.sin(2 * math.pi * CARRIER * time)
    sig = 0.9 - sig_drop * loaded
    ref = 0.9 - ref_drop * loaded
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, sig, gate, bias, ref))
    path.write_text(" time v(sig) v(rfg) v(idet) v(ref)\n" + rows + "\n")


def test_figures_of_a_known_wave(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, sig_drop=40e-3, ref_drop=3e-3, gate_rise=0.2e-3, bias_move=0.1e-3, amplitude=25e-3)
    result = convergence.figures(path)
    assert result["sig_step_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["difference_step_mv"] == pytest.approx(37.0, abs=1e-6)
    assert result["gate_rise_mv"] == pytest.approx(0.2, abs=1e-6)
    assert result["bias_move_mv"] == pytest.approx(0.1, abs=1e-6)
    assert result["gate_amplitude_mv"] == pytest.approx(25.0, rel=5e-3)
    # 100 coarse points after the carrier starts, then 0.6 us at 48 a cycle, over 5.99 us
    assert result["points_per_carrier_us"] == pytest.approx((100 + 0.6 * 868 * 48) / 5.99, rel=0.01)


def test_gate_falling_below_the_bias_keeps_its_sign(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, sig_drop=-5e-3, ref_drop=0.0, gate_rise=-0.3e-3, bias_move=-0.2e-3, amplitude=10e-3)
    result = convergence.figures(path)
    assert result["sig_step_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert result["gate_rise_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert result["bias_move_mv"] == pytest.approx(-0.2, abs=1e-6)


def test_step_error_against_the_reference_in_both_directions():
    assert convergence.step_error_pct(44.0, 40.0) == pytest.approx(10.0)
    assert convergence.step_error_pct(40.0, 44.0) == pytest.approx(-100 * 4 / 44)


def test_reference_step_that_is_not_positive_fails():
    with pytest.raises(MeasurementError):
        convergence.step_error_pct(40.0, 0.0)


def test_truncated_wave_fails():
    with pytest.raises(MeasurementError):
        convergence.figures(CASES / "convergence_truncated.txt")


def test_wave_without_ref_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, sig_drop=40e-3, ref_drop=3e-3, gate_rise=0.0, bias_move=0.0, amplitude=25e-3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        convergence.figures(path)


def test_deck_saves_and_writes_ref():
    deck = transient_deck("header.spice", "cells.spice", 1.8, Path("run"), {"idet": 1e-7, "idac": 1e-7, "igain": 1e-7})
    extended = convergence.with_reference_node(deck)
    save = next(line for line in extended.splitlines() if line.startswith("save "))
    write = next(line for line in extended.splitlines() if line.startswith("wrdata "))
    assert save.split()[1:] == ["v(sig)", "v(rfg)", "v(idet)", "v(ref)"]
    assert write.split()[2:] == ["v(sig)", "v(rfg)", "v(idet)", "v(ref)"]


def test_deck_without_its_node_lines_fails():
    with pytest.raises(MeasurementError):
        convergence.with_reference_node("save v(sig)\ntran 12p 6.2u\n")


def test_every_run_has_options_and_a_positive_step():
    assert convergence.REFERENCE in convergence.RUNS
    for options, largest_step in convergence.RUNS.values():
        assert "reltol=" in options and largest_step > 0
