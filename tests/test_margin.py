import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import margin_bench  # noqa: E402
from wurx import MeasurementError  # noqa: E402

BITS = margin_bench.SWEEP_BITS

# three errors in 4,000 bits are under the 1e-3 rate, four are not
PASS = (3, BITS)
FAIL = (4, BITS)


def points(*entries):
    return {-45.0 - 0.5 * index: entry for index, entry in enumerate(entries)}


def test_margin_known_answer():
    assert margin_bench.decode_margin(points(PASS, PASS, PASS, PASS, FAIL)) == pytest.approx(1.5)
    assert margin_bench.decode_margin(points((0, BITS), FAIL)) == pytest.approx(0.0)
    assert margin_bench.decode_margin(points(PASS, (39, 40000), FAIL)) == pytest.approx(0.5)
    assert margin_bench.decode_margin(points(PASS, (40, 40000), PASS, FAIL)) == pytest.approx(0.0)


def test_margin_counts_down_to_the_first_failure_only():
    # a point that decodes again below a failing one does not extend the margin
    assert margin_bench.decode_margin(points(PASS, PASS, FAIL, PASS, PASS, FAIL)) == pytest.approx(0.5)


def test_margin_ignores_the_order_of_the_points():
    sweep = points(PASS, PASS, PASS, FAIL, PASS, FAIL)
    shuffled = list(sweep.items())
    random.Random(3).shuffle(shuffled)
    assert margin_bench.decode_margin(dict(shuffled)) == pytest.approx(1.0)
    assert margin_bench.decode_margin(dict(reversed(list(sweep.items())))) == pytest.approx(1.0)


def test_margin_negative_when_the_top_fails():
    sweep = {-45.0: FAIL, -44.5: FAIL, -44.0: PASS}
    assert margin_bench.decode_margin(sweep) == pytest.approx(-1.0)
    assert margin_bench.decode_margin({-45.0: FAIL, -44.5: PASS}) == pytest.approx(-0.5)


@pytest.mark.parametrize("sweep", [
    {},
    points(PASS, PASS),
    {-45.5: PASS, -46.0: FAIL},
    {-45.0: PASS, -45.7: FAIL},
    {-45.0: FAIL, -44.5: FAIL},
    {-45.0: FAIL, -44.0: PASS},
    {-45.0: FAIL, -44.5: PASS, -44.0: FAIL},
    points(PASS, (3, BITS - 1), FAIL),
    points(PASS, (BITS + 1, BITS), FAIL),
    points(PASS, (-1, BITS), FAIL),
    points(PASS, (2.5, BITS), FAIL),
    points(PASS, (float("nan"), BITS), FAIL),
    points(PASS, "3 of 4000", FAIL),
    points(PASS, (3, BITS, 0), FAIL),
    {float("nan"): PASS, -45.0: PASS, -45.5: FAIL},
])
def test_margin_rejects_missing_or_garbled_sweeps(sweep):
    with pytest.raises(MeasurementError):
        margin_bench.decode_margin(sweep)


def sweep_with_edge(edge):
    asked = []

    def run_point(power):
        asked.append(power)
        return (0, BITS) if power >= edge - 1e-9 else (BITS // 2, BITS)

    return asked, run_point


def test_sweep_runs_down_to_the_first_failure():
    asked, run_point = sweep_with_edge(-47.2)
    found = margin_bench.sweep(run_point)
    assert asked == [-45.0, -45.5, -46.0, -46.5, -47.0, -47.5]
    assert margin_bench.decode_margin(found) == pytest.approx(2.0)


def test_sweep_runs_up_when_the_top_fails():
    asked, run_point = sweep_with_edge(-43.7)
    found = margin_bench.sweep(run_point)
    assert asked == [-45.0, -44.5, -44.0, -43.5]
    assert margin_bench.decode_margin(found) == pytest.approx(-1.5)


def test_sweep_without_an_end_fails():
    with pytest.raises(MeasurementError):
        margin_bench.sweep(sweep_with_edge(-100.0)[1])
    with pytest.raises(MeasurementError):
        margin_bench.sweep(sweep_with_edge(0.0)[1])


def quiet_rule(**changes):
    counts = {threshold: (0, 0) for threshold in margin_bench.THRESHOLDS}
    counts.update(changes)
    return {int(key[1:]) if isinstance(key, str) else key: value for key, value in counts.items()}


def test_rule_known_answer():
    assert margin_bench.threshold_rule(quiet_rule(n1=(3, 0), n2=(0, 2))) == 3
    assert margin_bench.threshold_rule(quiet_rule()) == 1
    # a higher N that also holds does not move the rule
    counts = quiet_rule(n1=(1, 0), n3=(0, 1), n4=(2, 0))
    assert margin_bench.threshold_rule(counts) == 2


def test_rule_needs_both_counts_at_zero():
    assert margin_bench.threshold_rule(quiet_rule(n1=(0, 1), n2=(1, 0))) == 3
    assert margin_bench.threshold_rule(quiet_rule(n1=(1, 0), n2=(0, 1))) == 3


def test_rule_none_when_no_threshold_holds():
    counts = {threshold: (0, 1) for threshold in margin_bench.THRESHOLDS}
    counts[7] = (1, 0)
    assert margin_bench.threshold_rule(counts) is None


@pytest.mark.parametrize("counts", [
    {threshold: (0, 0) for threshold in range(1, 7)},
    {threshold: (0, 0) for threshold in range(1, 9)},
    {threshold: (0, 0) for threshold in range(0, 7)},
    quiet_rule(n1=(-1, 0)),
    quiet_rule(n1=(0.5, 0)),
    quiet_rule(n1=(float("nan"), 0)),
    quiet_rule(n1=("0", 0)),
    quiet_rule(n1=(True, 0)),
    quiet_rule(n1=(0,)),
    quiet_rule(n1=None),
])
def test_rule_rejects_missing_or_garbled_counts(counts):
    with pytest.raises(MeasurementError):
        margin_bench.threshold_rule(counts)
