from pathlib import Path

import numpy as np
import pytest

from wurx.measure import (
    MeasurementError,
    average,
    bit_errors,
    crossing,
    decode,
    print_post_figures,
    read_wrdata,
    require_pattern,
    require_span,
    step_height,
    time_above,
    trim_code,
    trip_drops,
    window_code,
    worst,
)

CASES = Path(__file__).parent / "cases"
US = 1e-6

# detector_step.cir: sig drops 60 mV at 10 us through a 1 us pole
STEP = -0.060
QUIET = (2 * US, 9 * US)
SETTLED = (20 * US, 28 * US)

# sent pattern; data_pattern.cir carries it from 20 us at 100 kb/s with bit 4 flipped
SENT = "10110010"
FIRST_CENTRE = 25 * US
BIT_PERIOD = 10 * US


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# reading

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "detector_step.txt", ["v(sig)", "V(REF)"])
    assert set(data) == {"time", "v(sig)", "V(REF)"}
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(30 * US)
    assert data["v(sig)"][0] == pytest.approx(1.1)
    assert data["v(sig)"][-1] == pytest.approx(1.04, abs=1e-6)
    assert np.all(data["V(REF)"] == pytest.approx(1.1))


def test_truncated_file_fails():
    with pytest.raises(MeasurementError, match="fields"):
        read_wrdata(CASES / "detector_step_truncated.txt", ["v(sig)"])


def test_truncated_file_without_partial_row_fails_span(tmp_path):
    lines = (CASES / "detector_step_truncated.txt").read_text().splitlines()
    data = read_wrdata(write(tmp_path, "\n".join(lines[:-1]) + "\n"), ["v(sig)"])
    with pytest.raises(MeasurementError, match="not inside"):
        step_height(data["time"], data["v(sig)"], QUIET, SETTLED)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(CASES / "detector_step_garbled.txt", ["v(sig)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(sig)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time v(sig)\n 0 1\n 1 1\n", "no column v\\(ref\\)"),
        (" time v(sig) v(ref)\n 0 1 1\n", "at least 2"),
        (" time v(sig) v(ref)\n 0 1 1\n 1 1\n", "fields"),
        (" time v(sig) v(ref)\n 0 1 1\n 1 1 1 1\n", "fields"),
        (" time v(sig) v(ref)\n 0 1 1\n 2 1 1\n 1 1 1\n", "decreases"),
        (" time v(sig) v(ref)\n 0 1 1\n 1 nan 1\n", "non-finite"),
        (" time v(sig) v(ref)\n 0 1 1\n time v(sig) v(ref)\n", "not a number"),
    ],
)
def test_bad_tables_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text), ["v(sig)", "v(ref)"])


def test_repeated_time_is_accepted(tmp_path):
    data = read_wrdata(write(tmp_path, " time v(a)\n 0 0\n 1 1\n 1 2\n 2 2\n"), ["v(a)"])
    assert list(data["time"]) == [0, 1, 1, 2]


# detector step

def test_step_height_of_detector_step():
    data = read_wrdata(CASES / "detector_step.txt", ["v(sig)", "v(ref)"])
    height = step_height(data["time"], data["v(sig)"], QUIET, SETTLED)
    assert height == pytest.approx(STEP, abs=0.5e-3)
    assert step_height(data["time"], data["v(ref)"], QUIET, SETTLED) == pytest.approx(0.0, abs=1e-9)


def test_step_height_sign_follows_window_order():
    data = read_wrdata(CASES / "detector_step.txt", ["v(sig)"])
    rise = step_height(data["time"], data["v(sig)"], SETTLED, QUIET)
    assert rise == pytest.approx(-STEP, abs=0.5e-3)


def test_step_crossing_at_half_height():
    data = read_wrdata(CASES / "detector_step.txt", ["v(sig)"])
    level = 1.1 + STEP / 2
    # the pwl edge starts at 10 us and lasts 10 ns, then the pole takes ln 2 time constants
    expected = 10.005 * US + np.log(2) * US
    assert crossing(data["time"], data["v(sig)"], level, "falling", 0.0) == pytest.approx(expected, abs=0.1 * US)
    with pytest.raises(MeasurementError, match="no rising"):
        crossing(data["time"], data["v(sig)"], level, "rising", 0.0)


# averaging

def test_average_is_time_weighted():
    time = [0.0, 0.1, 1.0]
    value = [1.0, 1.0, 0.0]
    assert average(time, value, 0.0, 1.0) == pytest.approx(0.55)


def test_average_interpolates_window_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 2.0, 2.0, 0.0]
    assert average(time, value, 0.5, 2.5) == pytest.approx(1.75)
    assert average(time, value, 1.2, 1.8) == pytest.approx(2.0)


def test_average_of_offset_sine():
    time = np.linspace(0.0, 2e-6, 2001)
    value = 0.3 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert average(time, value, 0.0, 1e-6) == pytest.approx(0.3, abs=1e-9)
    assert average(time, value, 0.0, 0.5e-6) == pytest.approx(0.3 + 0.2 / np.pi, abs=1e-6)


def test_require_span():
    time = [0.0, 1.0, 2.0]
    require_span(time, 0.0, 2.0)
    with pytest.raises(MeasurementError):
        require_span(time, 0.0, 2.5)
    with pytest.raises(MeasurementError):
        require_span(time, -0.1, 1.0)
    with pytest.raises(MeasurementError, match="empty window"):
        require_span(time, 1.0, 1.0)


# crossings

TRIANGLE_TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_rising_and_falling_crossings_differ():
    rising = crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "rising", 0.0)
    falling = crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "falling", 0.0)
    assert rising == pytest.approx(0.25)
    assert falling == pytest.approx(1.75)


def test_crossing_after_a_time():
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "rising", 0.5) == pytest.approx(2.25)
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "falling", 1.8) == pytest.approx(3.75)
    # the window starts mid-segment below the level, so 2.1 still sees the rise at 2.25
    assert crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "rising", 2.1) == pytest.approx(2.25)


def test_crossing_missing_fails():
    with pytest.raises(MeasurementError, match="no falling"):
        crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "falling", 3.9)
    with pytest.raises(MeasurementError, match="no rising"):
        crossing(TRIANGLE_TIME, TRIANGLE, 1.5, "rising", 0.0)
    with pytest.raises(MeasurementError, match="outside"):
        crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "rising", 5.0)
    with pytest.raises(ValueError):
        crossing(TRIANGLE_TIME, TRIANGLE, 0.25, "up", 0.0)


# time above a threshold

def test_time_above():
    assert time_above(TRIANGLE_TIME, TRIANGLE, 0.5, 0.0, 4.0) == pytest.approx(2.0)
    assert time_above(TRIANGLE_TIME, TRIANGLE, 0.75, 0.0, 4.0) == pytest.approx(1.0)
    assert time_above(TRIANGLE_TIME, TRIANGLE, 0.5, 0.0, 1.0) == pytest.approx(0.5)
    assert time_above(TRIANGLE_TIME, TRIANGLE, 0.5, 1.2, 2.8) == pytest.approx(0.6)
    assert time_above(TRIANGLE_TIME, TRIANGLE, 2.0, 0.0, 4.0) == 0.0
    with pytest.raises(MeasurementError):
        time_above(TRIANGLE_TIME, TRIANGLE, 0.5, 0.0, 5.0)


# decoding

def test_decoded_pattern_with_one_flipped_bit_fails():
    data = read_wrdata(CASES / "data_pattern.txt", ["v(data)"])
    decoded = decode(data["time"], data["v(data)"], 0.9, FIRST_CENTRE, BIT_PERIOD, 8)
    assert "".join(map(str, decoded)) == "10111010"
    assert bit_errors(SENT, decoded) == 1
    with pytest.raises(MeasurementError, match="1 bit errors, at bits \\[4\\]"):
        require_pattern(SENT, decoded)


def test_decoded_pattern_that_matches_passes():
    data = read_wrdata(CASES / "data_pattern.txt", ["v(data)"])
    decoded = decode(data["time"], data["v(data)"], 0.9, FIRST_CENTRE, BIT_PERIOD, 8)
    require_pattern("10111010", decoded)
    assert bit_errors("10111010", decoded) == 0


def test_decode_outside_data_fails():
    data = read_wrdata(CASES / "data_pattern.txt", ["v(data)"])
    with pytest.raises(MeasurementError, match="outside"):
        decode(data["time"], data["v(data)"], 0.9, FIRST_CENTRE, BIT_PERIOD, 10)
    with pytest.raises(MeasurementError, match="outside"):
        decode(data["time"], data["v(data)"], 0.9, -5 * US, BIT_PERIOD, 8)


def test_bit_errors():
    assert bit_errors([1, 0, 1, 1], [1, 0, 1, 1]) == 0
    assert bit_errors([1, 0, 1, 1], [0, 1, 1, 1]) == 2
    with pytest.raises(MeasurementError, match="3 bits expected, 4 decoded"):
        bit_errors("101", "1010")
    with pytest.raises(MeasurementError, match="not a bit pattern"):
        bit_errors([1, 2], [1, 0])


# worst case

@pytest.mark.parametrize(
    "values, expected",
    [
        ([2.0, -5.0], -5.0),
        ([-5.0, 2.0], -5.0),
        ([5.0, -2.0], 5.0),
        ([-2.0, 5.0], 5.0),
        ([0.1, -0.3, 0.2], -0.3),
        ([-0.3, 0.1, 0.2], -0.3),
    ],
)
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")])


# trip drops: sig ramps down 1 mV/us from 10 us, back up from 110 us; output high below 0.97 V

def trip_case():
    time = np.arange(0, 220e-6, 10e-9)
    sig = 1.0 - 1e3 * np.clip(time - 10e-6, 0, None) + 2e3 * np.clip(time - 110e-6, 0, None)
    sig = np.minimum(sig, 1.0)
    output = np.where(sig < 0.97, 1.8, 0.0)
    return time, sig, output


def test_trip_drops_known_answer():
    time, sig, output = trip_case()
    falling, rising, drops = trip_drops(time, sig, output, 0.9, 5e-6, 1.0)
    assert falling == pytest.approx(40e-6, abs=20e-9)
    assert rising == pytest.approx(180e-6, abs=20e-9)
    assert drops == pytest.approx([0.030, 0.030], abs=0.2e-3)


def test_trip_drops_with_an_inverted_output_fails():
    time, sig, output = trip_case()
    with pytest.raises(MeasurementError):
        trip_drops(time, sig, 1.8 - output, 0.9, 5e-6, 1.0)


def test_post_figures_need_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        print_post_figures(lambda path, supply: {}, "none.txt")


def test_post_figures_print_each_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    print_post_figures(lambda path, supply: {"seen_v": supply, "name_ok": float(path.name == "a.txt")}, "a.txt")
    assert capsys.readouterr().out == "seen_v = 1.8\nname_ok = 1\n"


def pin_levels(sign, magnitude, half, supply=1.8):
    levels = {"v(trim5)": supply * sign, "v(trim_h)": supply * half}
    for bit in range(5):
        levels[f"v(trim{bit})"] = supply * (magnitude >> bit & 1)
    return levels


@pytest.mark.parametrize("sign, magnitude, half, expected", [
    (1, 0, 0, 0.0), (1, 0, 1, 0.5), (0, 0, 1, -0.5), (1, 19, 0, 19.0), (0, 19, 1, -19.5),
    (1, 31, 1, 31.5), (0, 31, 1, -31.5), (1, 1, 0, 1.0), (1, 16, 0, 16.0)])
def test_trim_code_known_answers(sign, magnitude, half, expected):
    assert trim_code(pin_levels(sign, magnitude, half), 1.8) == expected


def test_trim_code_of_arrays():
    levels = {name: np.array([a, b]) for (name, a), b in
              zip(pin_levels(1, 3, 1).items(), pin_levels(0, 12, 0).values())}
    assert list(trim_code(levels, 1.8)) == [3.5, -12.0]


def test_trim_code_without_half_pin_fails():
    levels = pin_levels(1, 3, 1)
    del levels["v(trim_h)"]
    with pytest.raises(MeasurementError):
        trim_code(levels, 1.8)


def test_window_code_averages_each_pin():
    time = np.array([0.0, 1.0, 2.0])
    wave = {name: np.full(3, level) for name, level in pin_levels(0, 5, 1).items()}
    wave["v(trim4)"] = np.array([1.8, 1.8, 0.0])
    assert window_code(time, wave, 0.0, 0.9, 1.8) == -21.5
    assert window_code(time, wave, 1.5, 2.0, 1.8) == -5.5
