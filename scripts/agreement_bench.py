"""The model's detected step against a transistor transient of the core with its input network."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_blocks import (CARRIER, CARRIER_ON, LOADED_WINDOW, QUIET_WINDOW, RF_DBM, corner_parameters,  # noqa: E402
                          environment, open_amplitude, run_corner_model)
from wurx import measure, model  # noqa: E402
from wurx.decks import BENCH_BIAS, RFIN_LOAD, port_network, run_ngspice  # noqa: E402

LARGEST_STEP = 12e-12
NEWTON_RELTOL = 1e-5
NEWTON_VNTOL = 1e-8
TRANSIENT_NAMES = ["v(sig)", "v(rfg)", "v(idet)"]


# reference outputs that the compared core draws from, and their meter sources
REFERENCE_OUTPUTS = [("idet", "vm_idet"), ("idac", "vm_idac"), ("igain", "vm_igain")]


def compared_circuit(supply, references):
    """Carrier, port network, core with its input network and the gain stage as load, code 0."""
    return f"""vvdd vdd 0 {supply}
{BENCH_BIAS}

* carrier from {CARRIER_ON * 1e6:g} us, open-circuit amplitude from available power
venv envelope 0 pwl(0 0 {CARRIER_ON * 1e6 - 0.01:.6g}u 0 {CARRIER_ON * 1e6 + 0.01:.6g}u 1)
brf rfsource 0 v = {open_amplitude(RF_DBM):.6g}*v(envelope)*sin({2 * math.pi * CARRIER:.10g}*time)
{port_network("rfsource")}
{RFIN_LOAD}

{references}
vlow low 0 0
vhigh high 0 {supply}
xinput vdd 0 rfin idet low rfg repg sig repd ref wurx_input
xcore vdd 0 rfg repg sig repd idet idac low low low low low low low low low low high high high high high low low high low low high wurx_core
xgain vdd 0 sig ref igain gainp gainn wurx_gain"""


def reference_deck(header, netlist, supply):
    references = f"""* references on transistors, outputs through meters
ven en 0 {supply}
venb enb 0 0
xiref vdd 0 en enb low idet_ref idac_ref wurx_iref
xbias vdd 0 ibias en enb igain_ref icomp wurx_bias
vm_idet idet_ref idet 0
vm_idac idac_ref idac 0
vm_igain igain_ref igain 0"""
    readout = "\n".join(f'let {node} = i({meter})\necho "{node} = $&{node}"' for node, meter in REFERENCE_OUTPUTS)
    return f"""wurx model: reference currents into the compared core, operating point
.include {header}
.include {netlist}

{compared_circuit(supply, references)}

.control
set num_threads=1
op
{readout}
.endc
.end
"""


def transient_deck(header, netlist, supply, folder, currents, name="model_step", largest_step=LARGEST_STEP,
                   options=f"reltol={NEWTON_RELTOL:g} vntol={NEWTON_VNTOL:g}"):
    sources = "\n".join(f"i{node} vdd {node} dc {currents[node]:.10g}" for node, _ in REFERENCE_OUTPUTS)
    references = "* references held at their currents from the operating point\n" + sources
    return f"""wurx model: detector step at {RF_DBM:g} dBm for comparison, fixed largest step
.include {header}
.include {netlist}

{compared_circuit(supply, references)}

* newton tolerances tighter than the header's, else the rf gate's mean drifts
.option {options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(TRANSIENT_NAMES)}
tran {largest_step * 1e12:g}p {LOADED_WINDOW[1] * 1e6:g}u 0 {largest_step * 1e12:g}p
wrdata {folder}/{name}.txt {" ".join(TRANSIENT_NAMES)}
.endc
.end
"""


def reference_currents(folder, header, netlist, supply, name="model_references"):
    """Operating-point currents of the references into the compared core, each between 1 nA and 1 uA."""
    run_ngspice(folder, name, reference_deck(header, netlist, supply))
    currents = model.figures((folder / f"{name}.log").read_text(), [node for node, _ in REFERENCE_OUTPUTS])
    for node, current in currents.items():
        if not 1e-9 < current < 1e-6:
            raise measure.MeasurementError(f"reference current into {node} is {current:.3g} A")
    return currents


def transistor_step(folder, header, netlist, supply):
    """SIG step and RF gate amplitude of the compared core, with references held at their operating point."""
    currents = reference_currents(folder, header, netlist, supply)
    run_ngspice(folder, "model_step", transient_deck(header, netlist, supply, folder, currents))
    wave = measure.read_wrdata(folder / "model_step.txt", TRANSIENT_NAMES)
    time = wave["time"]
    measure.require_span(time, 0.0, LOADED_WINDOW[1] - 1e-9)
    step = -measure.step_height(time, wave["v(sig)"], QUIET_WINDOW, (LOADED_WINDOW[0], LOADED_WINDOW[1] - 1e-9))
    amplitude = model.amplitude_at(time, wave["v(rfg)"], CARRIER, LOADED_WINDOW[0], LOADED_WINDOW[1] - 1e-9)
    return step, amplitude


def main():
    header, netlist, folder, supply, temp = environment()
    parameters = corner_parameters(header, netlist, supply, temp, folder)
    result = run_corner_model(folder, parameters, bits=0, slots=0)
    step, gate_amplitude = transistor_step(folder, header, netlist, supply)
    predicted_gate = parameters["gate_gain"] * open_amplitude(RF_DBM)

    figures = {
        "step_error_pct": 100 * abs(result["model_step_mv"] * 1e-3 - step) / step,
        "model_step_mv": result["model_step_mv"],
        "transistor_step_mv": step * 1e3,
        "gate_amplitude_mv": gate_amplitude * 1e3,
        "gate_amplitude_ac_mv": predicted_gate * 1e3,
        "gate_amplitude_error_pct": 100 * (gate_amplitude - predicted_gate) / predicted_gate,
        "gate_gain": parameters["gate_gain"],
        "slope": parameters["slope"],
        "bias_current": parameters["bias_current"],
        "load": parameters["load"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
