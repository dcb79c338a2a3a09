import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_leakage  # noqa: E402
import noise_post  # noqa: E402
import trim_bench  # noqa: E402
import wake_post  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from tables import trim_levels, write_table  # noqa: E402

SUPPLY = 1.8
STEP = 0.1e-6


# leakage

LIBERTY = """library (test) {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__a_1") {
        cell_leakage_power : 1.8;
    }
    cell ("sky130_fd_sc_hd__b_1") {
        cell_leakage_power : 3.6;
    }
}
"""
NETLIST = """module top;
  sky130_fd_sc_hd__a_1 one (.A(x));
  sky130_fd_sc_hd__a_1 two (.A(y));
  sky130_fd_sc_hd__b_1 three (.A(z));
endmodule
"""


def test_leakage_known_answer():
    assert logic_leakage.leakage_ua(NETLIST, LIBERTY) == pytest.approx(0.004, rel=1e-9)


def test_leakage_unknown_cell_fails():
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.leakage_ua(NETLIST.replace("b_1", "c_1"), LIBERTY)


def test_leakage_wrong_unit_fails():
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.leakage_ua(NETLIST, LIBERTY.replace("1nW", "1pW"))


def test_leakage_empty_netlist_fails():
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.leakage_ua("module top;\nendmodule\n", LIBERTY)


def test_leakage_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.main(str(tmp_path / "none.v"))


# trim

def trim_waveform(path, lsb=6e-3, residual=0.5e-3, errors=(0.2e-3, 1.0e-3, 0.2e-3), codes=(1, 4, 7), stop=None):
    """Three calibrations, each then pulled down by a slow ramp that trips data at N x lsb + error."""
    stop = stop or len(trim_bench.THRESHOLDS) * trim_bench.CYCLE
    time = np.arange(0, stop, STEP)
    columns = {"time": time}
    enable = np.zeros_like(time)
    calibrated = np.zeros_like(time)
    data = np.zeros_like(time)
    sig = np.full_like(time, 1.0)
    ref = np.full_like(time, 1.0)
    pins = {name: np.zeros_like(time) for name in trim_levels(0)}
    for index, (threshold, error, code) in enumerate(zip(trim_bench.THRESHOLDS, errors, codes)):
        start = index * trim_bench.CYCLE
        inside = (time >= start + trim_bench.ENABLE_AT) & (time < start + trim_bench.CYCLE - 5e-6)
        enable[inside] = SUPPLY
        done = inside & (time >= start + 145e-6)
        calibrated[done] = SUPPLY
        for name, level in trim_levels(code).items():
            pins[name][done] = SUPPLY * level
        quiet = code * lsb + residual
        ref[done] = 1.0 - quiet
        since = time - (start + trim_bench.RAMP_START)
        drop = np.clip(np.minimum(since, 2 * trim_bench.RAMP - since), 0, None) * 0.6e3
        sig = np.where(inside, 1.0 - drop, sig)
        data[inside & (drop > threshold * lsb + error) & done] = SUPPLY
        enable_edge = inside & (time < start + trim_bench.ENABLE_AT + trim_bench.SIGN_WINDOW[1] + 1e-6)
        ref[enable_edge] = 1.0 + 2e-3
    columns.update({"v(en)": enable, "v(cal_done)": calibrated, "v(data)": data, "v(xdut.xana.sig)": sig,
                    "v(xdut.xana.ref)": ref})
    columns.update(pins)
    write_table(path, columns)
    return path


def test_trim_known_answer(tmp_path):
    result = trim_bench.figures(trim_waveform(tmp_path / "trim.txt"), SUPPLY)
    assert result["local_lsb_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["threshold_error_mv"] == pytest.approx(1.0, abs=0.1)
    assert result["error_n4_mv"] == pytest.approx(1.0, abs=0.1)
    assert result["untrimmed_offset_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["code_n7"] == 7


def test_trim_worst_keeps_the_largest_of_either_sign(tmp_path):
    low = trim_bench.figures(trim_waveform(tmp_path / "a.txt", errors=(-1.5e-3, 0.5e-3, 0.2e-3)), SUPPLY)
    high = trim_bench.figures(trim_waveform(tmp_path / "b.txt", errors=(0.5e-3, -1.5e-3, 0.2e-3)), SUPPLY)
    assert low["threshold_error_mv"] == pytest.approx(1.5, abs=0.1)
    assert high["threshold_error_mv"] == pytest.approx(1.5, abs=0.1)


def test_trim_sig_side_codes(tmp_path):
    result = trim_bench.figures(trim_waveform(tmp_path / "trim.txt", codes=(-3, 0, 3)), SUPPLY)
    assert result["local_lsb_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["code_n1"] == -3


def test_trim_half_lsb_codes(tmp_path):
    result = trim_bench.figures(trim_waveform(tmp_path / "trim.txt", codes=(-2.5, 0.5, 3.5)), SUPPLY)
    assert result["local_lsb_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["code_n1"] == -2.5
    assert result["code_n7"] == 3.5
    assert result["threshold_error_mv"] == pytest.approx(1.0, abs=0.1)


def test_trim_truncated_fails(tmp_path):
    path = trim_waveform(tmp_path / "trim.txt", stop=2.5 * trim_bench.CYCLE)
    with pytest.raises(MeasurementError):
        trim_bench.figures(path, SUPPLY)


def test_trim_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim_bench.figures(tmp_path / "none.txt", SUPPLY)


# wake

def wake_waveform(path, pattern=wake_post.PATTERN, cal_at=153e-6, idle_ua=2.5, cal_ua=None, stop=350e-6):
    time = np.arange(0, stop, STEP)
    enable = np.where(time > 5e-6, SUPPLY, 0.0)
    calibrated = np.where(time > cal_at, SUPPLY, 0.0)
    index = np.floor((time - wake_post.FIRST_BIT) / wake_post.BIT).astype(int)
    inside = (index >= 0) & (index < len(pattern))
    ones = np.zeros_like(time, dtype=bool)
    ones[inside] = np.array([pattern[i] == "1" for i in index[inside]])
    data = np.where(ones & (time > cal_at), SUPPLY, 0.0)
    sig = np.where(ones, 0.95, 1.0)
    columns = {"time": time, "v(en)": enable, "v(cal_done)": calibrated, "v(data)": data,
               "v(xdut.xana.sig)": sig, "v(xdut.xana.ref)": np.full_like(time, 0.98),
               "v(xdut.xana.rfg)": np.full_like(time, 0.5), "i(vvdd)": np.full_like(time, -idle_ua * 1e-6)}
    if cal_ua is not None:
        columns["i(vvdd)"] = np.where((time > 5e-6) & (time < cal_at), -cal_ua * 1e-6, columns["i(vvdd)"])
    for name, level in trim_levels(4.5).items():
        columns[name] = calibrated * level
    write_table(path, columns)
    return path


def test_wake_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_leakage, "main", lambda: 0.001)
    result = wake_post.figures(wake_waveform(tmp_path / "wake.txt"), SUPPLY)
    assert result["bit_errors"] == 0
    assert result["cal_time_us"] == pytest.approx(148.0, abs=0.2)
    assert result["idd_rx_ua"] == pytest.approx(2.501, abs=1e-3)
    assert result["sig_step_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["trim_code"] == 4.5


def test_wake_calibration_charge(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_leakage, "main", lambda: 0.001)
    result = wake_post.figures(wake_waveform(tmp_path / "wake.txt", idle_ua=2.5, cal_ua=6.0), SUPPLY)
    assert result["cal_current_ua"] == pytest.approx(6.001, abs=0.02)
    assert result["cal_charge_pc"] == pytest.approx(6.001 * 148.0, rel=0.01)
    assert result["idd_rx_ua"] == pytest.approx(2.501, abs=1e-3)


def test_wake_flipped_bit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_leakage, "main", lambda: 0.001)
    flipped = "01100001"
    result = wake_post.figures(wake_waveform(tmp_path / "wake.txt", pattern=flipped), SUPPLY)
    assert result["bit_errors"] == 1


def test_wake_truncated_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_leakage, "main", lambda: 0.001)
    with pytest.raises(MeasurementError):
        wake_post.figures(wake_waveform(tmp_path / "wake.txt", stop=300e-6), SUPPLY)


def test_wake_late_calibration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_leakage, "main", lambda: 0.001)
    with pytest.raises(MeasurementError):
        wake_post.figures(wake_waveform(tmp_path / "wake.txt", cal_at=230e-6), SUPPLY)


def test_trim_deck_resets_from_the_bench(tmp_path):
    text = trim_bench.deck("header.spice", "netlist.spice", SUPPLY, tmp_path)
    top = (tmp_path / "wurx_top.spice").read_text()
    assert "wurx_por" not in top
    assert top.count("vpor por_i VSS pwl(0u 1.8 2u 1.8 2.1u 0)") == 1
    assert f".include {tmp_path}/wurx_top.spice" in text


def test_trim_deck_without_power_on_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "POWER_ON", "xpor VDD VSS por_x wurx_por")
    with pytest.raises(MeasurementError):
        trim_bench.deck("header.spice", "netlist.spice", SUPPLY, tmp_path)


# chain delay

def delay_waveform(path, rise=0.3e-6, fall=0.4e-6, stop=30e-6, inverted=False):
    """SIG steps 2 mV up at 5 us and back at 15 us; the output follows after the given delays."""
    time = np.arange(0, stop, 5e-9)
    high = (time >= 5e-6) & (time < 15e-6)
    sig = np.where(high, 1.101, 1.099)
    late = (time >= 5e-6 + rise) & (time < 15e-6 + fall)
    if inverted:
        late = (time >= 5e-6 + fall) & (time < 15e-6 + rise)
        late = ~late
    write_table(path, {"time": time, "v(sig)": sig, "v(cout)": np.where(late, SUPPLY, 0.0)})
    return path


def test_delay_known_answer(tmp_path):
    result = noise_post.figures(delay_waveform(tmp_path / "delay.txt"), SUPPLY)
    assert result["chain_delay_rise_us"] == pytest.approx(0.3, abs=0.01)
    assert result["chain_delay_fall_us"] == pytest.approx(0.4, abs=0.01)
    assert result["chain_delay_us"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(1.1e-6, 0.2e-6), (0.2e-6, 1.1e-6)])
def test_delay_worst_of_either_edge(tmp_path, rise, fall):
    result = noise_post.figures(delay_waveform(tmp_path / "delay.txt", rise=rise, fall=fall), SUPPLY)
    assert result["chain_delay_us"] == pytest.approx(1.1, abs=0.01)


def test_delay_inverted_output_names_its_edges(tmp_path):
    result = noise_post.figures(delay_waveform(tmp_path / "delay.txt", rise=0.3e-6, fall=0.7e-6, inverted=True), SUPPLY)
    assert result["chain_delay_rise_us"] == pytest.approx(0.3, abs=0.01)
    assert result["chain_delay_fall_us"] == pytest.approx(0.7, abs=0.01)


def test_delay_stuck_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.figures(delay_waveform(tmp_path / "delay.txt", fall=20e-6), SUPPLY)


def test_delay_truncated_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.figures(delay_waveform(tmp_path / "delay.txt", stop=12e-6), SUPPLY)


def test_delay_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.figures(tmp_path / "none.txt", SUPPLY)
