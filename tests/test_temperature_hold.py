import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import temperature_hold  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

LSB = 6.1e-3


# searched code

def test_negative_offset_rounds_to_the_replica_side():
    assert temperature_hold.search_code(-2.8 * LSB, LSB, LSB) == 3
    assert temperature_hold.search_code(-2.7 * LSB, LSB, LSB) == 2.5
    assert temperature_hold.search_code(-2.2 * LSB, LSB, LSB) == 2


def test_positive_offset_rounds_to_the_sig_side():
    assert temperature_hold.search_code(2.8 * LSB, LSB, LSB) == -3
    assert temperature_hold.search_code(2.3 * LSB, LSB, LSB) == -2.5
    assert temperature_hold.search_code(2.2 * LSB, LSB, LSB) == -2


def test_each_side_uses_its_own_lsb():
    assert temperature_hold.search_code(-10 * LSB, LSB, 2 * LSB) == 10
    assert temperature_hold.search_code(10 * LSB, LSB, 2 * LSB) == -5


def test_code_saturates_at_full_scale():
    assert temperature_hold.search_code(-40 * LSB, LSB, LSB) == 31.5
    assert temperature_hold.search_code(40 * LSB, LSB, LSB) == -31.5
    assert temperature_hold.held_code(29, 4) == 31.5
    assert temperature_hold.held_code(-2.5, 4) == 1.5


def test_lsb_that_is_not_positive_fails():
    with pytest.raises(MeasurementError):
        temperature_hold.search_code(LSB, -LSB, LSB)


def test_chain_offset_moves_the_searched_code():
    # sig 2 lsb below ref needs 2 lsb on the replica side, but a chain that trips 0.6 lsb late needs 1.5
    offset = temperature_hold.chain_offset(4.6 * LSB, 4.0 * LSB)
    assert offset == pytest.approx(0.6 * LSB)
    assert temperature_hold.search_code(-2.0 * LSB, LSB, LSB) == 2
    assert temperature_hold.search_code(-2.0 * LSB + offset, LSB, LSB) == 1.5
    assert temperature_hold.chain_offset(3.4 * LSB, 4.0 * LSB) == pytest.approx(-0.6 * LSB)


# errors over temperature

def test_hold_errors_known_answer_in_both_orders():
    trips = {7.0: 4 * LSB + 1.0e-3, 27.0: 4 * LSB + 0.5e-3, 47.0: 4 * 1.1 * LSB - 2.0e-3}
    lsbs = {7.0: LSB, 27.0: LSB, 47.0: 1.1 * LSB}
    errors, moves = temperature_hold.hold_errors(trips, lsbs, 4, 27.0)
    assert errors[47.0] == pytest.approx(-2.0e-3)
    assert moves[7.0] == pytest.approx(0.5e-3)
    assert moves[47.0] == pytest.approx(-2.5e-3)
    reverse = {7.0: 4 * LSB - 2.0e-3, 27.0: 4 * LSB + 0.5e-3, 47.0: 4 * 1.1 * LSB + 1.0e-3}
    errors, moves = temperature_hold.hold_errors(reverse, lsbs, 4, 27.0)
    assert max(np.abs(list(moves.values()))) == pytest.approx(2.5e-3)


def test_missing_temperature_fails():
    with pytest.raises(MeasurementError):
        temperature_hold.hold_errors({7.0: 0.0, 27.0: 0.0}, {7.0: LSB, 47.0: LSB}, 4, 27.0)
