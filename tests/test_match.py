import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import match_tune  # noqa: E402
from wurx.decks import PORT_NETWORK, port_network  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402
from wurx.model import figures  # noqa: E402

PORTS = "VDD VSS RFIN IBIAS EN BYP S4 S3 S2 S1 S0 R4 R3 R2 R1 R0 D4 D3 D2 D1 D0 HS HR HD QS QR QD COMP"
COUPLING = 1e-12
GATE_RESISTANCE = 100e3
PAD = 200e-15


def port_values():
    text = PORT_NETWORK.read_text()
    found = re.search(r"capacitance=(\S+)p inductance=(\S+)n", text)
    return float(found.group(1)) * 1e-12, float(found.group(2)) * 1e-9


def stub_chip(frequency, gate_capacitance):
    """Admittance at rfin (pad included) and gate transfer of the stub below."""
    omega = 2 * np.pi * frequency
    gate = 1 / (1 / GATE_RESISTANCE + 1j * omega * gate_capacitance)
    coupling = 1 / (1j * omega * COUPLING)
    return 1j * omega * PAD + 1 / (coupling + gate), gate / (coupling + gate)


def run_bench(folder, gate_capacitance):
    """benches/match.sp around a stub chip: coupling cap onto a gate of known capacitance and resistance."""
    stub = f""".param vdd=1.8
.subckt wurx_analog {PORTS}
crf RFIN rfg {COUPLING}
cgate rfg VSS {gate_capacitance}
rgate rfg VSS {GATE_RESISTANCE}
ridet idet VSS 1k
rcomp COMP VSS 1k
.ends wurx_analog
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
rload A VGND 1meg
.ends sky130_fd_sc_hd__buf_1
"""
    lines = []
    for line in (ROOT / "benches/match.sp").read_text().splitlines():
        if line.startswith(".lib") or (line.startswith(".include") and "port_network" not in line):
            continue
        if line.startswith(".include") and "port_network" in line:
            line = f".include {PORT_NETWORK}\n{stub}"
        lines.append(line)
    deck = folder / "match.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def expected(gate_capacitance):
    capacitance, inductance = port_values()
    frequency = np.linspace(820e6, 920e6, 200001)
    admittance, transfer = stub_chip(frequency, gate_capacitance)
    gain, s11, _ = match_tune.network(admittance, transfer, capacitance, inductance, frequency)
    at = np.argmin(abs(frequency - 868e6))
    return gain[at], frequency[np.argmax(gain)], 20 * np.log10(abs(s11[at]))


@pytest.mark.parametrize("gate_capacitance", [70e-15, 130e-15])
def test_bench_on_a_known_chip(tmp_path, gate_capacitance):
    gain, peak, s11_db = expected(gate_capacitance)
    assert 825e6 < peak < 915e6
    found = figures(run_bench(tmp_path, gate_capacitance), ["gate_gain", "peak_mhz", "peak_error_pct", "s11_db"])
    assert found["gate_gain"] == pytest.approx(gain, rel=1e-3)
    assert found["peak_mhz"] == pytest.approx(peak / 1e6, abs=0.002)
    assert found["peak_error_pct"] == pytest.approx(100 * (peak - 868e6) / 868e6, abs=0.002)
    assert found["s11_db"] == pytest.approx(s11_db, abs=0.01)


@pytest.mark.parametrize("gate_capacitance, edge", [(600e-15, "low"), (1e-15, "high")])
def test_bench_withholds_a_peak_on_the_sweep_edge(tmp_path, gate_capacitance, edge):
    output = run_bench(tmp_path, gate_capacitance)
    assert f"peaks at the {edge} sweep edge" in output
    assert not re.search(r"^(gate_gain|peak_mhz|peak_error_pct|s11_db) =", output, re.M)


def test_matched_resistive_chip_takes_the_available_power():
    gain, s11, power = match_tune.network(1 / 50, 1.0, 1.0, 1.0)
    assert gain == pytest.approx(0.5, rel=1e-6)
    assert abs(s11) < 1e-6
    assert match_tune.loss_db(power) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("resistance, sign", [(100.0, 1), (25.0, -1)])
def test_s11_of_a_mismatched_chip(resistance, sign):
    _, s11, power = match_tune.network(1 / resistance, 1.0, 1.0, 1.0)
    assert s11.real == pytest.approx(sign / 3, rel=1e-5)
    assert match_tune.loss_db(power) == pytest.approx(10 * np.log10(8 / 9), abs=1e-4)


def test_lossless_chip_has_no_power():
    _, _, power = match_tune.network(1j * 1e-3, 1.0, 0.2e-12, 75e-9)
    with pytest.raises(MeasurementError):
        match_tune.loss_db(power)


def test_coil_resistance_for_q_of_30():
    assert match_tune.coil_resistance(85e-9) == pytest.approx(15.45, abs=0.01)


def grid(inductance, capacitance):
    inductances = np.arange(60, 101) * 1e-9
    capacitances = np.arange(100, 301, 10) * 1e-15
    rows, columns = np.meshgrid(inductances, capacitances, indexing="ij")
    return inductances, capacitances, -((rows - inductance) / 1e-9) ** 2 - ((columns - capacitance) / 1e-14) ** 2


@pytest.mark.parametrize("inductance, capacitance", [(70e-9, 250e-15), (90e-9, 150e-15)])
def test_best_pair(inductance, capacitance):
    inductances, capacitances, gain = grid(inductance, capacitance)
    chosen = match_tune.best_pair(gain, inductances, capacitances)
    assert chosen == pytest.approx((inductance, capacitance), rel=1e-9)


@pytest.mark.parametrize("inductance, capacitance", [(60e-9, 200e-15), (80e-9, 300e-15), (130e-9, 200e-15)])
def test_best_pair_on_the_edge_fails(inductance, capacitance):
    inductances, capacitances, gain = grid(inductance, capacitance)
    with pytest.raises(MeasurementError):
        match_tune.best_pair(gain, inductances, capacitances)


def test_garbled_grid_fails():
    inductances, capacitances, gain = grid(80e-9, 200e-15)
    gain[3, 4] = np.nan
    with pytest.raises(MeasurementError):
        match_tune.best_pair(gain, inductances, capacitances)
    with pytest.raises(MeasurementError):
        match_tune.best_pair(gain[:-1], inductances, capacitances)


def test_step_goes_as_amplitude_squared():
    assert match_tune.step_change_pct(1.1, 1.0) == pytest.approx(21.0)
    assert match_tune.step_change_pct(0.9, 1.0) == pytest.approx(-19.0)


def test_network_log_missing_a_figure_fails():
    with pytest.raises(MeasurementError):
        figures("gate_gain = 7.0\ns11_re = 0.1\nchip_power = 1e-4\n", match_tune.NETWORK_NAMES)


def test_port_network_is_the_benches_copy():
    text = port_network("rfsource", capacitance=0.19e-12, inductance=75e-9)
    assert f".include {PORT_NETWORK}" in text
    assert "xport rfsource rfin wurx_port capacitance=1.9e-13 inductance=7.5e-08" in text
    assert ".subckt wurx_port SOURCE RFIN" in PORT_NETWORK.read_text()
