import re

import pytest

from wurx.decks import clock_bursts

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
