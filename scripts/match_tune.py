"""Off-chip network sweep: the series capacitor and shunt coil with the largest RF gate voltage at 868 MHz."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx import measure  # noqa: E402
from wurx.decks import BENCH_BIAS, port_network, run_ngspice  # noqa: E402
from wurx.model import figures  # noqa: E402

CARRIER = 868e6
PORT_RESISTANCE = 50.0
COIL_Q = 30.0
COIL_TOLERANCE = 0.02

# board steps: coils to 0.1 nH, capacitors to 0.001 pF
INDUCTANCES = np.arange(400, 1001) * 0.1e-9
CAPACITANCES = np.arange(100, 301) * 0.001e-12

# available power of a unit open-circuit amplitude into 50 ohm
AVAILABLE_POWER = 1.0 / (8 * PORT_RESISTANCE)

# receive state: EN high, bypass open, dac dumped
RECEIVE = ("vhigh high 0 {supply}\nvlow low 0 0\n"
           "xana vdd 0 rfchip ibias high low " + " ".join(["low"] * 10) + " " + " ".join(["high"] * 5)
           + " low low high low low high comp wurx_analog\n"
           "xload comp 0 0 vdd vdd compb sky130_fd_sc_hd__buf_1\n"
           "* wire load that wurx_top adds on rfin\n"
           "cwrfin rfchip 0 200f")

LOAD_NAMES = ["load_g", "load_b", "gate_re", "gate_im"]
NETWORK_NAMES = ["gate_gain", "s11_re", "s11_im", "chip_power"]


def coil_resistance(inductance):
    return 2 * np.pi * CARRIER * inductance / COIL_Q


def network(admittance, transfer, capacitance, inductance, frequency=CARRIER):
    """Gate gain, S11 and the power into the chip of the network on a chip of given admittance.

    transfer is the RF gate voltage over the rfin voltage; the source is a unit open-circuit amplitude."""
    omega = 2 * np.pi * frequency
    shunt = 1 / (coil_resistance(inductance) + 1j * omega * inductance)
    load = 1 / (admittance + shunt)
    entry = 1 / (1j * omega * capacitance) + load
    rfin = load / (PORT_RESISTANCE + entry)
    s11 = (entry - PORT_RESISTANCE) / (entry + PORT_RESISTANCE)
    power = 0.5 * np.abs(rfin) ** 2 * np.real(admittance)
    return np.abs(transfer * rfin), s11, power


def loss_db(power):
    if not np.all(np.asarray(power) > 0):
        raise measure.MeasurementError(f"no power into the chip: {power}")
    return 10 * np.log10(np.asarray(power) / AVAILABLE_POWER)


def best_pair(gain, inductances, capacitances):
    """The (inductance, capacitance) of the largest gate gain; one on the grid's edge is no answer."""
    gain = np.asarray(gain)
    if gain.shape != (len(inductances), len(capacitances)) or not np.all(np.isfinite(gain)):
        raise measure.MeasurementError("gate gain grid is garbled")
    row, column = np.unravel_index(np.argmax(gain), gain.shape)
    if row in (0, len(inductances) - 1) or column in (0, len(capacitances) - 1):
        raise measure.MeasurementError(
            f"largest gate gain on the sweep's edge: {inductances[row] * 1e9:.1f} nH, {capacitances[column] * 1e12:.3f} pF")
    return inductances[row], capacitances[column]


def step_change_pct(gain, reference):
    """The detected step goes as the gate amplitude squared."""
    return 100 * ((gain / reference) ** 2 - 1)


def header(netlist_header, netlist, title):
    return f"""{title}
.include {netlist_header}
.include {netlist}
.include {ROOT}/spice/wurx_analog.spice
"""


def load_deck(netlist_header, netlist, supply):
    return header(netlist_header, netlist, "wurx match tune: rfin load of the chip at 868 MHz") + f"""
vvdd vdd 0 {supply}
{BENCH_BIAS}
vdrive rfchip 0 dc 0 ac 1
{RECEIVE.format(supply=supply)}

.control
set num_threads=1
* three points around the carrier, because ngspice cannot index a one-point vector
ac lin 3 867.9meg 868.1meg
let admittance = -i(vdrive)
let gate = v(xana.rfg)
let load_g = real(admittance[1])
let load_b = imag(admittance[1])
let gate_re = real(gate[1])
let gate_im = imag(gate[1])
echo "load_g = $&load_g"
echo "load_b = $&load_b"
echo "gate_re = $&gate_re"
echo "gate_im = $&gate_im"
.endc
.end
"""


def network_deck(netlist_header, netlist, supply, capacitance, inductance):
    return header(netlist_header, netlist, "wurx match tune: chip behind the off-chip network at 868 MHz") + f"""
vvdd vdd 0 {supply}
{BENCH_BIAS}
vsource source 0 dc 0 ac 1
{port_network("source", capacitance=capacitance, inductance=inductance)}
vsense rfin rfchip 0
{RECEIVE.format(supply=supply)}

.control
set num_threads=1
* three points around the carrier, because ngspice cannot index a one-point vector
ac lin 3 867.9meg 868.1meg
let gate_gain = mag(v(xana.rfg)[1])
let s11 = 2*v(xport.port) - 1
let s11_re = real(s11[1])
let s11_im = imag(s11[1])
let chip_power = 0.5*(real(v(rfchip)[1])*real(i(vsense)[1]) + imag(v(rfchip)[1])*imag(i(vsense)[1]))
echo "gate_gain = $&gate_gain"
echo "s11_re = $&s11_re"
echo "s11_im = $&s11_im"
echo "chip_power = $&chip_power"
.endc
.end
"""


def run_network(folder, name, netlist_header, netlist, supply, capacitance, inductance):
    run_ngspice(folder, name, network_deck(netlist_header, netlist, supply, capacitance, inductance))
    found = figures((folder / f"{name}.log").read_text(), NETWORK_NAMES)
    s11 = complex(found["s11_re"], found["s11_im"])
    return found["gate_gain"], 20 * np.log10(abs(s11)), float(loss_db(found["chip_power"]))


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if key not in os.environ:
            raise measure.MeasurementError(f"{key} is not set")
    netlist_header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])

    # chip admittance and gate transfer at rfin
    run_ngspice(folder, "load", load_deck(netlist_header, netlist, supply))
    found = figures((folder / "load.log").read_text(), LOAD_NAMES)
    admittance = complex(found["load_g"], found["load_b"])
    transfer = complex(found["gate_re"], found["gate_im"])

    # sweep on the board grid
    inductance_grid, capacitance_grid = np.meshgrid(INDUCTANCES, CAPACITANCES, indexing="ij")
    gain, _, _ = network(admittance, transfer, capacitance_grid, inductance_grid)
    inductance, capacitance = best_pair(gain, INDUCTANCES, CAPACITANCES)
    predicted, _, _ = network(admittance, transfer, capacitance, inductance)

    # chosen pair and the coil's tolerance, each through the network itself
    gate_gain, s11_db, loss = run_network(folder, "chosen", netlist_header, netlist, supply, capacitance, inductance)
    if abs(gate_gain / predicted - 1) > 0.01:
        raise measure.MeasurementError(f"network run gives {gate_gain:.4g}, the sweep {predicted:.4g}")
    high, _, _ = run_network(folder, "coil_high", netlist_header, netlist, supply, capacitance,
                             inductance * (1 + COIL_TOLERANCE))
    low, _, _ = run_network(folder, "coil_low", netlist_header, netlist, supply, capacitance,
                            inductance * (1 - COIL_TOLERANCE))

    print(f"capacitance_pf = {capacitance * 1e12:.3f}")
    print(f"inductance_nh = {inductance * 1e9:.1f}")
    print(f"coil_resistance_ohm = {coil_resistance(inductance):.3f}")
    print(f"chip_load_ohm_re = {(1 / admittance).real:.4g}")
    print(f"chip_load_ohm_im = {(1 / admittance).imag:.4g}")
    print(f"sweep_gate_gain = {predicted:.5g}")
    print(f"gate_gain = {gate_gain:.5g}")
    print(f"s11_db = {s11_db:.4g}")
    print(f"network_loss_db = {loss:.4g}")
    print(f"gate_gain_coil_high = {high:.5g}")
    print(f"step_change_coil_high_pct = {step_change_pct(high, gate_gain):.4g}")
    print(f"gate_gain_coil_low = {low:.5g}")
    print(f"step_change_coil_low_pct = {step_change_pct(low, gate_gain):.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"match tune: {error}")
