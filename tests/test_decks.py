import re

import pytest

from wurx.decks import clock_bursts, dac_levels

PULSE = re.compile(r"^vclk(\d+) (\S+) (\S+) pulse\(0 1\.8 (\S+)u 5n 5n 495n 1u (\d+)\)$")


def test_bursts_in_series_to_the_clock_node():
    lines = clock_bursts(1.8, [(0.0, 156), (400e-6, 156), (800e-6, 10)]).splitlines()
    fields = [PULSE.match(line).groups() for line in lines]
    assert [field[0] for field in fields] == ["0", "1", "2"]
    assert fields[0][2] == "0" and fields[-1][1] == "clksource"
    assert [field[2] for field in fields[1:]] == [field[1] for field in fields[:-1]]
    assert [float(field[3]) for field in fields] == [0, 400, 800]
    assert [int(field[4]) for field in fields] == [156, 156, 10]


def test_one_burst_drives_the_node_from_ground():
    assert clock_bursts(1.8, [(1315e-6, 176)], node="clk") == "vclk0 clk 0 pulse(0 1.8 1315u 5n 5n 495n 1u 176)"


@pytest.mark.parametrize("bursts", [[], [(0.0, 0)], [(0.0, 10), (9e-6, 5)], [(0.0, 10), (20e-6, 0)]])
def test_empty_or_overlapping_bursts_fail(bursts):
    with pytest.raises(ValueError):
        clock_bursts(1.8, bursts)


def test_dac_levels_of_a_replica_side_code():
    levels = dac_levels(5)
    assert [levels[f"r{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert [levels[f"s{bit}"] for bit in range(5)] == [0] * 5
    assert [levels[f"d{bit}"] for bit in range(5)] == [0, 1, 0, 1, 1]
    assert (levels["hs"], levels["hr"], levels["hd"]) == (0, 0, 1)


def test_dac_levels_of_a_sig_side_code():
    levels = dac_levels(-18.5)
    assert [levels[f"s{bit}"] for bit in range(5)] == [0, 1, 0, 0, 1]
    assert [levels[f"r{bit}"] for bit in range(5)] == [0] * 5
    assert (levels["hs"], levels["hr"], levels["hd"]) == (1, 0, 0)


def test_dac_levels_reject_a_quarter_code():
    with pytest.raises(ValueError):
        dac_levels(-0.25)
