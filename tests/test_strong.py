import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import strong_post  # noqa: E402
from tables import write_table  # noqa: E402
from wurx import measure  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

SUPPLY = 1.8
STEP = 0.02e-6
QUIET = 1.05
LSB = 6.2e-3


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 - 0.4 * np.exp(-np.maximum(time - 2e-6, 0) / 1e-6)
    # from 0.4 V below to within 25 mV: ln(16) time constants
    assert measure.settle_time(time, value, 1.0, 0.025, 2e-6) == pytest.approx(np.log(16) * 1e-6, rel=1e-3)


def test_settle_time_from_above_and_below():
    time = np.linspace(0, 10e-6, 10001)
    low = 1.0 - 0.1 * np.exp(-time / 1e-6)
    high = 1.0 + 0.1 * np.exp(-time / 2e-6)
    assert measure.settle_time(time, low, 1.0, 0.01, 0.0) == pytest.approx(np.log(10) * 1e-6, rel=1e-3)
    assert measure.settle_time(time, high, 1.0, 0.01, 0.0) == pytest.approx(np.log(10) * 2e-6, rel=1e-3)


def test_settle_time_counts_the_last_exit():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time > 1e-6) & (time < 2e-6), 0.9, 1.0)
    value = np.where((time > 4e-6) & (time < 5e-6), 1.1, value)
    assert measure.settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(5e-6, abs=2e-8)


def test_settle_time_never_settled_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, 0.9 + 0 * time, 1.0, 0.05, 0.0)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, 1.0 + 0 * time, 1.0, 0.0, 0.0)


def strong_waveform(path, pattern="01100000", recovery=1e-6, ref_move=0.0, lsb=LSB, stop=160e-6):
    """Sig falls to 0.1 V in each one and recovers with one time constant; data follows sig - ref."""
    time = np.arange(0, stop + STEP / 2, STEP)
    burst = np.zeros_like(time, dtype=bool)
    for index, bit in enumerate(pattern):
        if bit == "1":
            burst |= (time >= 60e-6 + index * 10e-6) & (time < 70e-6 + index * 10e-6)
    sig = np.full_like(time, QUIET)
    level = QUIET
    for index in range(1, time.size):
        target = 0.1 if burst[index] else QUIET
        level = target + (level - target) * np.exp(-STEP / recovery)
        sig[index] = level
    sig = sig - np.where(time > 140.05e-6, lsb, 0.0)
    ref = QUIET + np.where(burst, ref_move, 0.0)
    data = np.where((sig - ref) < -strong_post.THRESHOLD_LSB * LSB, SUPPLY, 0.0)
    bias = 0.5 - 0.3 * np.exp(-np.maximum(time - 2.05e-6, 0) / 3e-6)
    write_table(path, {"time": time, "v(data)": data, "v(xana.sig)": sig, "v(xana.ref)": ref, "v(xana.idet)": bias})
    return path


def test_strong_known_answer(tmp_path):
    result = strong_post.figures(strong_waveform(tmp_path / "strong.txt"), SUPPLY)
    assert result["bit_errors"] == 0 and result["extra_ones"] == 0
    assert result["lsb_mv"] == pytest.approx(6.2, abs=0.01)
    # from 0.95 V below to within N LSB
    band = strong_post.THRESHOLD_LSB * LSB
    assert result["sig_recovery_us"] == pytest.approx(np.log(0.95 / band), abs=0.02)
    assert result["difference_recovery_us"] == pytest.approx(result["sig_recovery_us"], abs=0.02)
    assert result["data_fall_us"] == pytest.approx(result["sig_recovery_us"], abs=0.03)
    assert result["sig_floor_v"] == pytest.approx(0.1, abs=1e-3)
    assert result["ref_excursion_mv"] == pytest.approx(0.0, abs=1e-6)
    # 0.3 V to 0.1 mV: ln(3000) time constants of 3 us
    assert result["bias_settle_us"] == pytest.approx(3 * np.log(3000), abs=0.05)


def test_strong_slow_recovery_gives_an_extra_one(tmp_path):
    result = strong_post.figures(strong_waveform(tmp_path / "strong.txt", recovery=1.6e-6), SUPPLY)
    assert result["extra_ones"] == 1 and result["missed_ones"] == 0 and result["bit_errors"] == 1
    assert result["data_fall_us"] > 5.0


def test_strong_reference_move_is_seen_with_its_sign(tmp_path):
    result = strong_post.figures(strong_waveform(tmp_path / "strong.txt", ref_move=0.1), SUPPLY)
    assert result["ref_excursion_mv"] == pytest.approx(100.0, abs=1e-3)
    assert result["difference_recovery_us"] == pytest.approx(result["sig_recovery_us"], abs=0.05)


def test_strong_lsb_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasurementError):
        strong_post.figures(strong_waveform(tmp_path / "strong.txt", lsb=-LSB), SUPPLY)


def test_strong_truncated_fails(tmp_path):
    with pytest.raises(MeasurementError):
        strong_post.figures(strong_waveform(tmp_path / "strong.txt", stop=150e-6), SUPPLY)
