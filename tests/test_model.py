import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wurx import MeasurementError, model  # noqa: E402


def exponential_sweep(slope, current, temp=27.0):
    gate = 0.5 + np.linspace(-0.04, 0.04, 81)
    return gate, current * np.exp((gate - 0.5) / (slope * model.thermal_voltage(temp)))


def test_detector_law_known_answer():
    gate, drain = exponential_sweep(1.4, 0.5e-6)
    slope, current = model.detector_law(gate, drain, 0.5, 0.02, 27.0)
    assert slope == pytest.approx(1.4, rel=1e-6)
    assert current == pytest.approx(0.5e-6, rel=1e-6)


def test_detector_law_temperature_matters():
    gate, drain = exponential_sweep(1.4, 0.5e-6, temp=70.0)
    slope, _ = model.detector_law(gate, drain, 0.5, 0.02, 27.0)
    assert slope == pytest.approx(1.4 * (70 + 273.15) / (27 + 273.15), rel=1e-6)


def test_detector_law_rejects_falling_current_and_short_sweeps():
    gate, drain = exponential_sweep(1.4, 0.5e-6)
    with pytest.raises(MeasurementError):
        model.detector_law(gate, drain[::-1], 0.5, 0.02, 27.0)
    with pytest.raises(MeasurementError):
        model.detector_law(gate, drain, 0.5, 0.0005, 27.0)
    with pytest.raises(MeasurementError):
        model.detector_law(gate[:5], drain[:5], 0.5, 0.02, 27.0)


def test_corner_frequency_one_pole():
    frequency = np.logspace(3, 8, 101)
    magnitude = 2e6 / np.sqrt(1 + (frequency / 150e3) ** 2)
    assert model.corner_frequency(frequency, magnitude) == pytest.approx(150e3, rel=0.01)


def test_corner_frequency_needs_a_corner():
    frequency = np.logspace(3, 4, 11)
    with pytest.raises(MeasurementError):
        model.corner_frequency(frequency, np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        model.corner_frequency(frequency[::-1], np.ones_like(frequency))


def test_noise_band_one_pole():
    frequency = np.logspace(1, 9, 1601)
    corner, level = 30e3, 4e-6
    density = level / np.sqrt(1 + (frequency / corner) ** 2)
    rms, median = model.noise_band(frequency, density)
    assert rms == pytest.approx(level * math.sqrt(math.pi / 2 * corner), rel=0.01)
    assert median == pytest.approx(corner, rel=0.02)


def test_noise_band_rejects_garbage():
    with pytest.raises(MeasurementError):
        model.noise_band([1.0, 2.0], [1.0, float("nan")])
    with pytest.raises(MeasurementError):
        model.noise_band([1.0, 2.0], [0.0, 0.0])


def test_amplitude_at_uneven_samples():
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 100e-9, 20000))
    time[0], time[-1] = 0.0, 100e-9
    value = 0.5 + 0.022 * np.sin(2 * math.pi * 868e6 * time + 0.3) + 0.004 * np.sin(2 * math.pi * 1736e6 * time)
    assert model.amplitude_at(time, value, 868e6, 10e-9, 90e-9) == pytest.approx(0.022, rel=0.01)


def test_amplitude_needs_cycles():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(MeasurementError):
        model.amplitude_at(time, np.sin(2 * math.pi * 868e6 * time), 868e6, 0, 5e-9)


def test_figures_parse_and_fail():
    text = "Doing analysis\nsig_quiet = 1.05\nref_quiet = 1.04E+00\n"
    assert model.figures(text, ["sig_quiet", "ref_quiet"]) == {"sig_quiet": 1.05, "ref_quiet": 1.04}
    with pytest.raises(MeasurementError):
        model.figures(text, ["sig_quiet", "gate_quiet"])
    with pytest.raises(MeasurementError):
        model.figures("sig_quiet = abc\n", ["sig_quiet"])
    with pytest.raises(MeasurementError):
        model.figures("sig_quiet = 1\nsig_quiet = 2\n", ["sig_quiet"])
    with pytest.raises(MeasurementError):
        model.figures("sig_quiet = \n", ["sig_quiet"])


def test_model_step_known_answer(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import model_blocks

    parameters = {"bias_current": 0.5e-6, "slope": 1.5, "load": 1.2e6, "gate_gain": 6.0, "tau_sig": 1.0e-6,
                  "temp": 27.0}
    program = model_blocks.compile_model(tmp_path)
    output = model_blocks.run_model(program, parameters, rf_dbm=-45, bits=0, slots=0)
    step = model.figures(output, ["model_step_mv"])["model_step_mv"] * 1e-3

    from scipy.special import i0
    amplitude = 6.0 * model_blocks.open_amplitude(-45)
    settled = 1.2e6 * 0.5e-6 * (i0(amplitude / (1.5 * model.thermal_voltage(27.0))) - 1)
    start, stop, on = 5.7e-6, 6.2e-6, 0.21e-6
    fraction = 1 - 1e-6 * (math.exp(-(start - on) / 1e-6) - math.exp(-(stop - on) / 1e-6)) / (stop - start)
    assert step == pytest.approx(settled * fraction, rel=0.02)
    assert settled > 0.03


def test_compared_core_holds_its_references():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import agreement_bench

    meters = agreement_bench.reference_deck("h.spice", "n.spice", 1.8)
    assert "wurx_iref" in meters and "wurx_bias" in meters
    assert 'echo "idac = $&idac"' in meters
    currents = {"idet": 9.7e-8, "idac": 6.8e-8, "igain": 1.03e-7}
    held = agreement_bench.transient_deck("h.spice", "n.spice", 1.8, Path("f"), currents)
    assert "wurx_iref" not in held and "wurx_bias" not in held
    assert "iidac vdd idac dc 6.8e-08" in held
    # both decks drive the same compared core
    core = [line for line in meters.splitlines() if line.startswith(("xinput", "xcore", "xgain"))]
    assert core and all(line in held for line in core)


def test_noise_fit_known_answer():
    frequency = np.logspace(1, 6, 101)
    density = model.noise_spectrum(frequency, 6e-12, 3e-8, 80e3)
    fit = model.noise_fit(frequency, density)
    assert fit["white"] == pytest.approx(6e-12, rel=1e-3)
    assert fit["flicker"] == pytest.approx(3e-8, rel=1e-3)
    assert fit["corner"] == pytest.approx(80e3, rel=1e-3)
    assert fit["misfit_db"] < 0.01


def test_noise_fit_rejects_garbage():
    frequency = np.logspace(1, 6, 101)
    density = model.noise_spectrum(frequency, 6e-12, 3e-8, 80e3)
    with pytest.raises(MeasurementError):
        model.noise_fit(frequency[:20], density[:20])
    broken = density.copy()
    broken[40] = -1.0
    with pytest.raises(MeasurementError):
        model.noise_fit(frequency, broken)


def test_tail_of_magnitudes():
    values = np.concatenate((np.linspace(-1.0, 1.0, 999), [-5.0]))
    assert model.tail(values, 100, 1000) == 5.0
    assert model.tail(values[::-1], 100, 1000) == 5.0
    assert model.tail(values, 50, 1000) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasurementError):
        model.tail(values[:999], 99.9, 1000)
    with pytest.raises(MeasurementError):
        model.tail(np.append(values, np.nan), 99.9, 1000)


SEARCH_PARAMETERS = {"lsb_sig": 6.1e-3, "lsb_ref": 6.0e-3, "half_ratio": 0.5, "quarter_ratio": 0.25, "sig_quiet": 1.05, "ref_quiet": 1.05,
                     "comp_trip": 0.0, "gain_offset": 0.0, "gain": -13.0}


def test_search_rounds_to_the_nearest_half_code():
    # 1.2 lsb of offset rounds to 1, 1.3 to 1.5, 1.7 to 1.5 and 1.8 to 2, both signs
    lsb = 6.05e-3
    parameters = dict(SEARCH_PARAMETERS, lsb_sig=lsb, lsb_ref=lsb)
    assert model.search_trip_error(1.2 * lsb, 4, parameters) == pytest.approx(0.2 * lsb, abs=1e-9)
    assert model.search_trip_error(1.3 * lsb, 4, parameters) == pytest.approx(-0.2 * lsb, abs=1e-9)
    assert model.search_trip_error(1.7 * lsb, 4, parameters) == pytest.approx(0.2 * lsb, abs=1e-9)
    assert model.search_trip_error(1.8 * lsb, 4, parameters) == pytest.approx(-0.2 * lsb, abs=1e-9)
    assert model.search_trip_error(-1.3 * lsb, 4, parameters) == pytest.approx(0.2 * lsb, abs=1e-9)
    assert model.search_trip_error(-1.7 * lsb, 1, parameters) == pytest.approx(-0.2 * lsb, abs=1e-9)


def test_search_half_unit_error_shows_across_zero():
    # searched -2.5 with N = 4 ends at +1.5: the half unit leaves the sig side 0.05 lsb short and lands
    # on the replica side 0.05 lsb long, and the quarter unit, off by then, only moved the rounding edges
    lsb = 6.0e-3
    parameters = dict(SEARCH_PARAMETERS, lsb_sig=lsb, lsb_ref=lsb, half_ratio=0.55, quarter_ratio=0.3)
    assert model.search_trip_error(2.5 * lsb, 4, parameters) == pytest.approx(0.05 * lsb, abs=1e-9)


def test_search_saturates_at_the_top_code():
    lsb = 6.0e-3
    parameters = dict(SEARCH_PARAMETERS, lsb_sig=lsb, lsb_ref=lsb)
    # searched +30 with N = 4 stops at +31.5; searched -31.5 with N = 1 ends at -30.5
    assert model.search_trip_error(-29.9 * lsb, 4, parameters) == pytest.approx(-2.4 * lsb, abs=1e-9)
    assert model.search_trip_error(40.0 * lsb, 1, parameters) == pytest.approx(8.5 * lsb, abs=1e-9)


def test_model_without_noise_equals_the_noiseless_search(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import model_blocks

    parameters = dict(SEARCH_PARAMETERS, comp_trip=3e-3, gain_offset=1e-4, half_ratio=0.51, quarter_ratio=0.27,
                      noise_white=6e-12, noise_flicker=3e-8, noise_corner=80e3)
    program = model_blocks.compile_model(tmp_path)
    options = model_blocks.calibration_options(12, 0.1, noise_off=True, mismatch=False)
    records = model_blocks.calibration_records(model_blocks.run_model(program, parameters, **options), 12)
    assert [record["threshold"] for record in records[:3]] == [1, 4, 7]
    for record in records:
        expected = model.search_trip_error(record["offset_mv"] * 1e-3, int(record["threshold"]), parameters)
        assert record["error_mv"] == pytest.approx(expected * 1e3, abs=1e-4)
        assert record["held_error_mv"] == pytest.approx(record["error_mv"], abs=2e-5)
        assert record["cal_time_us"] < 150


def test_model_draws_unit_mismatch_per_calibration(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import model_blocks

    parameters = dict(SEARCH_PARAMETERS, noise_white=6e-12, noise_flicker=3e-8, noise_corner=80e3)
    program = model_blocks.compile_model(tmp_path)
    options = model_blocks.calibration_options(12, 0.1, noise_off=True, mismatch=False)
    options.update(lsb_unit_sigma=0.05, half_sigma=0.1, quarter_sigma=0.1)
    records = model_blocks.calibration_records(model_blocks.run_model(program, parameters, **options), 12)
    moved = [abs(record["error_mv"] - 1e3 * model.search_trip_error(record["offset_mv"] * 1e-3,
                                                                     int(record["threshold"]), parameters))
             for record in records]
    # 5 % units move a code of a few lsb by tenths of a millivolt, never by an lsb
    assert max(moved) > 0.05
    assert max(moved) < 6.0


def test_model_noise_moves_the_trip_point_after_calibration(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import model_blocks

    parameters = dict(SEARCH_PARAMETERS, noise_white=1e-15, noise_flicker=3e-8, noise_corner=80e3)
    program = model_blocks.compile_model(tmp_path)
    options = model_blocks.calibration_options(6, 1.0)
    records = model_blocks.calibration_records(model_blocks.run_model(program, parameters, **options), 6)
    drift = [abs(record["held_error_mv"]) - abs(record["error_mv"]) for record in records]
    assert all(value >= 0 for value in drift)
    assert max(drift) > 0.05


def test_calibration_records_fail_on_garbage():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import model_blocks

    line = ("calibration 0: threshold = 1 offset_mv = 2.5 code = -3.5 cal_time_us = 139 error_mv = 1.25 "
            "held_error_mv = -1.5")
    assert model_blocks.calibration_records(line, 1)[0]["held_error_mv"] == -1.5
    with pytest.raises(MeasurementError):
        model_blocks.calibration_records(line, 2)
    with pytest.raises(MeasurementError):
        model_blocks.calibration_records(line.replace("1.25", "x"), 1)
    with pytest.raises(MeasurementError):
        model_blocks.calibration_records(line.replace("calibration 0", "calibration 1"), 1)
