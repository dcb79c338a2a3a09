import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import por_bench  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from tables import trim_levels, write_table  # noqa: E402

SUPPLY = 1.8
STEP = 0.5e-6
LSB = 6e-3
LEVEL = 1.5
HOLDOFF = 1.2e-3
CAL = 142e-6


def ramp_waveform(path, ramp, quiet, codes, release_at=None, calibrates=True, stop=None):
    """One power-up: a linear ramp, the level, the release, then one calibration per entry of quiet."""
    level_at = ramp * LEVEL / SUPPLY if ramp > 1e-4 else ramp + 150e-6
    release = release_at if release_at is not None else level_at + HOLDOFF
    times = por_bench.schedule(ramp, release, third=len(quiet) == 3)
    if stop:
        times["stop"] = stop
    time = np.arange(0, times["stop"] + STEP / 2, STEP)

    vdd = np.clip(time / ramp, 0, 1) * SUPPLY
    enable = vdd.copy()
    lows = [times["first_low"]] + ([times["second_low"]] if times["third"] else [])
    for low in lows:
        enable[(time >= low) & (time < low + por_bench.EN_LOW)] = 0.0
    por = np.where(time < release, vdd, 0.0)
    below = np.where(time < level_at, vdd, 0.0)

    starts = [release] + [low + por_bench.EN_LOW for low in lows]
    ends = lows + [times["stop"]]
    calibrated = np.zeros_like(time)
    ref = np.full_like(time, 1.0)
    pins = {name: np.zeros_like(time) for name in trim_levels(0)}
    for start, end, level, code in zip(starts, ends, quiet, codes):
        done = (time >= start + CAL) & (time < end) if calibrates else np.zeros_like(time, dtype=bool)
        calibrated[done] = SUPPLY
        ref[done] = 1.0 - level
        for name, value in trim_levels(code).items():
            pins[name][done] = SUPPLY * value

    columns = {"time": time, "v(vdd)": vdd, "v(en)": enable, "v(cal_done)": calibrated, "v(xdut.por_i)": por,
               "v(xdut.xpor.below)": below, "v(xdut.xana.sig)": np.full_like(time, 1.0),
               "v(xdut.xana.ref)": ref}
    columns.update(pins)
    write_table(path, columns)
    return path, times


def both_ramps(tmp_path, fast_shift=0.2, slow_shift=-0.3, fast_codes=(3, 3, 6), slow_codes=(3, 3)):
    base = 3 * LSB + 0.5e-3
    fast_quiet = [base + fast_shift * LSB, base, base + 3 * LSB]
    slow_quiet = [base + slow_shift * LSB, base]
    results = {}
    for name, ramp, quiet, codes in (("fast", 10e-6, fast_quiet, fast_codes), ("slow", 1e-3, slow_quiet, slow_codes)):
        path, times = ramp_waveform(tmp_path / f"{name}.txt", ramp, quiet, codes)
        results[name] = por_bench.ramp_figures(path, SUPPLY, times)
    return por_bench.figures(results)


def test_known_answer(tmp_path):
    result = both_ramps(tmp_path)
    assert result["local_lsb_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["shift_fast_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["shift_slow_lsb"] == pytest.approx(-0.3, abs=0.01)
    assert result["trip_shift_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["ramp_level_v"] == pytest.approx(LEVEL, abs=0.005)
    assert result["holdoff_us"] == pytest.approx(HOLDOFF * 1e6, abs=1.0)
    assert result["code_por_fast"] == 3
    assert result["cal_time_por_slow_us"] == pytest.approx(CAL * 1e6, abs=1.0)


def test_worst_shift_of_either_ramp_and_sign(tmp_path):
    one = both_ramps(tmp_path, fast_shift=-0.45, slow_shift=0.1)
    other = both_ramps(tmp_path, fast_shift=0.1, slow_shift=0.45)
    assert one["trip_shift_lsb"] == pytest.approx(0.45, abs=0.01)
    assert other["trip_shift_lsb"] == pytest.approx(0.45, abs=0.01)


def test_one_code_apart_is_one_lsb(tmp_path):
    result = both_ramps(tmp_path, fast_shift=1.0, fast_codes=(4, 3, 6))
    assert result["trip_shift_lsb"] == pytest.approx(1.0, abs=0.01)


def test_never_released_fails(tmp_path):
    path, times = ramp_waveform(tmp_path / "slow.txt", 1e-3, [0.02, 0.02], (3, 3), release_at=10.0, stop=3e-3)
    with pytest.raises(MeasurementError):
        por_bench.ramp_figures(path, SUPPLY, times)


def test_no_cal_done_fails(tmp_path):
    path, times = ramp_waveform(tmp_path / "slow.txt", 1e-3, [0.02, 0.02], (3, 3), calibrates=False)
    with pytest.raises(MeasurementError):
        por_bench.ramp_figures(path, SUPPLY, times)


def test_truncated_run_fails(tmp_path):
    path, times = ramp_waveform(tmp_path / "slow.txt", 1e-3, [0.02, 0.02], (3, 3))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        por_bench.ramp_figures(path, SUPPLY, times)


def test_garbled_run_fails(tmp_path):
    path, times = ramp_waveform(tmp_path / "slow.txt", 1e-3, [0.02, 0.02], (3, 3))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        por_bench.ramp_figures(path, SUPPLY, times)


def test_missing_run_fails(tmp_path):
    times = por_bench.schedule(1e-3, 2e-3, third=False)
    with pytest.raises(MeasurementError):
        por_bench.ramp_figures(tmp_path / "none.txt", SUPPLY, times)


def test_alone_release_and_current(tmp_path):
    time = np.arange(0, 3e-3, 1e-6)
    vdd = np.clip(time / 1e-3, 0, 1) * SUPPLY
    por = np.where(time < 2.1e-3, vdd, 0.0)
    current = np.where(time < 2.1e-3, 200e-9, 30e-9)
    below = np.where(vdd < LEVEL, vdd, 0.0)
    write_table(tmp_path / "alone.txt", {"time": time, "v(vdd)": vdd, "v(por)": por, "i(vpor)": current,
                                         "v(xpor.below)": below})
    released, idd = por_bench.release_alone(tmp_path / "alone.txt", SUPPLY)
    assert released == pytest.approx(2.1e-3, abs=2e-6)
    assert idd == pytest.approx(30e-9, rel=1e-3)
    assert por_bench.level_alone(tmp_path / "alone.txt") == pytest.approx(LEVEL, abs=0.003)


def test_alone_level_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        por_bench.level_alone(tmp_path / "none.txt")


def alone_level_table(path, below):
    time = np.arange(0, 20e-3, 2e-6)
    vdd = np.clip(time / 20e-3, 0, 1) * SUPPLY
    write_table(path, {"time": time, "v(vdd)": vdd, "v(por)": vdd, "i(vpor)": np.full_like(time, 1e-9),
                       "v(xpor.below)": below(vdd)})
    return path


def test_alone_level_ignores_comparator_before_awake(tmp_path):
    def below(vdd):
        return np.where((vdd < 0.5) | ((vdd >= 0.7) & (vdd < LEVEL)), vdd, 0.0)
    assert por_bench.level_alone(alone_level_table(tmp_path / "alone.txt", below)) == pytest.approx(LEVEL, abs=0.003)


def test_alone_level_of_an_earlier_flip(tmp_path):
    early = alone_level_table(tmp_path / "early.txt", lambda vdd: np.where(vdd < 1.2, vdd, 0.0))
    late = alone_level_table(tmp_path / "late.txt", lambda vdd: np.where(vdd < 1.6, vdd, 0.0))
    assert por_bench.level_alone(early) == pytest.approx(1.2, abs=0.003)
    assert por_bench.level_alone(late) == pytest.approx(1.6, abs=0.003)


def test_comparator_never_switching_fails(tmp_path):
    with pytest.raises(MeasurementError):
        por_bench.level_alone(alone_level_table(tmp_path / "alone.txt", lambda vdd: vdd))


@pytest.mark.parametrize("ramp, release, third", [(10e-6, 1335.1e-6, True), (1e-3, 2114.5e-6, False)])
def test_clock_runs_through_each_calibration_and_stops_before_the_next(ramp, release, third):
    times = por_bench.schedule(ramp, release, third)
    lows = [times["first_low"]] + ([times["second_low"]] if third else [])
    starts = [release] + [low + por_bench.EN_LOW for low in lows]
    after = lows + [times["stop"]]
    assert len(times["bursts"]) == len(starts)
    for (begin, cycles), start, next_low in zip(times["bursts"], starts, after):
        end = begin + cycles * 1e-6
        assert begin <= start - 10e-6
        assert start + 150e-6 < end <= next_low
