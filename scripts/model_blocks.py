"""Block runs at the corner that set the real-number model's parameters, and the model's own runs."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx import measure, model  # noqa: E402
from wurx.decks import BENCH_BIAS, RFIN_LOAD, port_network, run_ngspice  # noqa: E402

RF_DBM = -45.0
CARRIER = 868e6
SEED = 1

# step windows of the model and of the transistor transient: carrier from 0.21 us, step over its last half microsecond
CARRIER_ON = 0.21e-6
QUIET_WINDOW = (0.05e-6, 0.2e-6)
LOADED_WINDOW = (5.7e-6, 6.2e-6)

# comparator step around its trip, in volts at SIG times the gain
OVERDRIVE_AT_SIG = 20e-3

# the white and flicker fit must follow the .noise density within this, rms over its points
NOISE_MISFIT_DB = 1.5

# flicker slower than a calibration (about 139 us) moves the trip point; faster noise is the votes' own
NOISE_SPLIT = 7.2e3

# untrimmed offsets of the eight trim samples at tt (ci run of 78114d5), SIG - REF in mV
TRIM_OFFSETS_MV = (-4.72933, 6.76009, -0.281212, -11.3028, -8.98168, 65.4833, 14.1496, -21.5444)

# relative sigma of one lsb unit, the half unit and the quarter unit against the array's mean unit
# (make dac-mismatch, 30 samples, tt, schematic core, run of 2026-12-25)
LSB_UNIT_SIGMA = 0.00989
HALF_SIGMA = 0.0153
QUARTER_SIGMA = 0.0117
MISMATCH_SEED = 11

# floor law: extra currents at sig, close through the clamp's knee, up to 60 uA or the first below 0 V,
# resampled on an even grid of FLOOR_POINTS drops for the model
FLOOR_CURRENTS = np.concatenate((np.arange(0, 800e-9 + 1e-12, 50e-9), [1e-6, 1.25e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6],
                                 np.arange(4e-6, 14e-6 + 1e-12, 1e-6), [16e-6, 18e-6, 20e-6, 25e-6, 30e-6, 40e-6,
                                                                        50e-6, 60e-6]))
FLOOR_POINTS = 513

# figures of the run that only the python side reads
REPORT_ONLY = ("half_ratio_ref", "quarter_ratio_ref", "noise_rms", "noise_median", "noise_misfit_db",
               "clamp_drop_mv", "floor_current_ua")

CHAIN_NAMES = ["sig_quiet", "ref_quiet", "gate_quiet", "sig_loaded", "sig_dac", "ref_dac", "sig_half", "ref_half",
               "sig_quarter", "ref_quarter", "gate_ratio"]
COMPARATOR_NAMES = ["gain_offset", "comp_trip", "output_mode", "delay_rise", "delay_fall"]
MODEL_NAMES = ["model_step_mv", "cal_time_us", "trim_code", "bits", "bit_errors", "missed_ones", "extra_ones",
               "quiet_slots", "false_ones"]


def open_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def controls(supply):
    return f"""ven en 0 {supply}
vbyp byp 0 0
vs s 0 0
vr r 0 0
vd d 0 {supply}
vhs hs 0 0
vhr hr 0 0
vhd hd 0 {supply}
vqs qs 0 0
vqr qr 0 0
vqd qd 0 {supply}
* bit 4 stays on its dump: at 31 units on the sig side the clamp carries a few percent hot
vs4 s4 0 0
vr4 r4 0 0
vd4 d4 0 {supply}
xana vdd 0 rfin ibias en byp s4 s s s s r4 r r r r d4 d d d d hs hr hd qs qr qd comp wurx_analog
xload comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__inv_1"""


# lsb from bits 3 to 0, a drop of about 90 mV
DAC_UNITS = 15

# each case turns one group of dac switches on, its dump group off, and reads one node
DAC_CASES = [("sig_dac", "vs", "vd", "sig"), ("ref_dac", "vr", "vd", "ref"),
             ("sig_half", "vhs", "vhd", "sig"), ("ref_half", "vhr", "vhd", "ref"),
             ("sig_quarter", "vqs", "vqd", "sig"), ("ref_quarter", "vqr", "vqd", "ref")]


def dac_points(supply):
    lines = []
    for name, switch, dump, node in DAC_CASES:
        lines += [f"alter {dump} dc = 0", f"alter {switch} dc = {supply}", "op",
                  f"let {name} = v(xana.{node})", f'echo "{name} = $&{name}"',
                  f"alter {switch} dc = 0", f"alter {dump} dc = {supply}"]
    return "\n".join(lines)


def block_circuit(header, netlist, supply, title):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/wurx_analog.spice

vvdd vdd 0 {supply}
{BENCH_BIAS}
vrf rfsource 0 dc 0 ac 1
{port_network("rfsource")}
{RFIN_LOAD}
{controls(supply)}

* bench test currents at sig and at the replica drain
isig xana.sig 0 dc 0 ac 0
irep xana.repd 0 dc 0 ac 0
"""


def block_control(supply, body):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = {supply}/2
set vhalf = $&half

op
{body}
.endc
.end
"""


def second_pair(header, netlist, supply, title):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/wurx_analog.spice

* a second pair alone, on its own supply
vvdd vdd 0 {supply}
ven en 0 {supply}
vcore law_vdd 0 {supply}
venb_law law_enb 0 0
rrf_law law_rfin 0 50
xiref_law vdd 0 en law_enb law_pre law_idet law_idac wurx_iref
vpre_law law_pre 0 0
* the sig clamp has a supply of its own, since a low gate lifts ref and the clamp then feeds the held sig
vclamp_law law_clamp 0 {supply}
xinput_law law_clamp 0 law_rfin law_idet law_pre law_rfg law_repg law_sig law_repd law_ref wurx_input
* dac units without current and dumping, so the pair's supply carries only the two strings
vidac_law law_idac 0 0
vdump_law law_dump 0 {supply}
xcore_law law_vdd 0 law_rfg law_repg law_sig law_repd law_idet law_idac {" ".join(["law_pre"] * 10 + ["law_dump"] * 5 + ["law_pre"] * 6)} wurx_core
"""


def law_deck(header, netlist, supply, folder, sig_quiet):
    return second_pair(header, netlist, supply, "wurx model: detector law") + f"""
* sig held at the quiet level of the chain run
vhold law_sig 0 {sig_quiet:.9g}
itune vdd law_idet dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc itune -60n 120n 10n
let law_gate = v(law_rfg)
let law_hold = -i(vhold)
let law_supply = -i(vcore)
let law_clamp = -i(vclamp_law)
wrdata {folder}/model_law.txt law_gate law_hold law_supply law_clamp
.endc
.end
"""


def chain_deck(header, netlist, supply, folder):
    circuit = block_circuit(header, netlist, supply, "wurx model: detector, network and gain stage")
    return circuit + block_control(supply, f"""let sig_quiet = v(xana.sig)
let ref_quiet = v(xana.ref)
let gate_quiet = v(xana.rfg)
echo "sig_quiet = $&sig_quiet"
echo "ref_quiet = $&ref_quiet"
echo "gate_quiet = $&gate_quiet"

* load at sig, 10 nA
dc isig 0 10n 10n
let loaded = v(xana.sig)
let sig_loaded = loaded[1]
echo "sig_loaded = $&sig_loaded"

* dac reach, bits 3 to 0 on each side, then the half and quarter units
{dac_points(supply)}

* network gate gain at the carrier
ac lin 1 {CARRIER:.6g} {CARRIER:.6g}
let gate_ratio = mag(v(xana.rfg))
echo "gate_ratio = $&gate_ratio"

* sig and replica responses
alter @vrf[acmag] = 0
alter @isig[acmag] = 1
ac dec 20 1k 100meg
let zsig = mag(v(xana.sig))
let chain = (v(xana.gainn)-v(xana.gainp))/(v(xana.sig)-v(xana.ref))
let chain_mag = mag(chain)
let chain_real = real(chain)
wrdata {folder}/model_sig.txt zsig chain_mag chain_real
alter @isig[acmag] = 0
alter @irep[acmag] = 1
ac dec 20 1k 100meg
let zrep = mag(v(xana.repd))
let filter = mag(v(xana.ref)/v(xana.repd))
wrdata {folder}/model_replica.txt zrep filter""")


def floor_deck(header, netlist, supply, folder):
    levels = " ".join(f"{level:.6g}" for level in FLOOR_CURRENTS)
    return second_pair(header, netlist, supply, "wurx model: sig floor under an extra current") + f"""
* extra current at sig through r_l and the clamp, on to the 0 V floor
isig law_sig 0 dc 0

* an operating point for each current, since a dc sweep of this pair
* falls back to gmin stepping at every point and is many times slower
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach level {levels}
  alter isig dc = $level
  op
  let floor_current = $level
  let floor_sig = v(law_sig)
  wrdata {folder}/model_floor_points.txt floor_current floor_sig
  if floor_sig < 0
    break
  end
end
.endc
.end
"""


def floor_points(path):
    """Current and sig of each floor point, as the deck appends them: scale, current, sig."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise measure.MeasurementError(f"{path}:{number}: not three finite numbers: {line.strip()!r}")
        rows.append(row[1:])
    if not rows:
        raise measure.MeasurementError(f"{path}: no floor points")
    current, sig = np.array(rows).T
    return current, sig


def floor_table(folder, load, sig_quiet):
    """The floor law from the floor deck, written to model_floor.txt as drop and current."""
    current, sig = floor_points(folder / "model_floor_points.txt")
    if abs(sig[0] - sig_quiet) > 1e-4:
        raise measure.MeasurementError(f"the floor deck's quiet level {sig[0]:.6f} V is not the chain's "
                                       f"{sig_quiet:.6f} V")
    drops, currents = model.floor_law(current, sig, FLOOR_POINTS)
    (folder / "model_floor.txt").write_text("".join(f"{drop:.12g} {value:.12g}\n" for drop, value in zip(drops, currents)))
    return {"clamp_drop_mv": model.clamp_drop(drops, currents, load) * 1e3, "floor_current_ua": currents[-1] * 1e6}


def floor_option(folder):
    path = Path(folder).resolve() / "model_floor.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file, the floor deck has not run")
    return {"floor_table": str(path)}


def noise_deck(header, netlist, supply, temp, folder):
    circuit = block_circuit(header, netlist, supply, "wurx model: noise at the trip point")
    return circuit + """
* poly noise check
vcheck checksrc 0 0 ac 1
xrcheck checksrc check 0 sky130_fd_pr__res_high_po w=0.35 l=1000
""" + block_control(supply, f"""
* noise at the trip point, referred to sig through the comparator's first stage
* trip point by bisection on op, because every dc point here converges through gmin stepping
* the bounds live in control variables, since each op makes a new plot
set low = -60n
set high = 60n
set bracket = 0
alter isig dc = $low
op
let state = v(xana.xcomp.inv1)
if state > $vhalf
  alter isig dc = $high
  op
  let state = v(xana.xcomp.inv1)
  if state < $vhalf
    set bracket = 1
  end
end
if $bracket > 0
  repeat 14
    let middle = ($low+$high)/2
    set middle = $&middle
    alter isig dc = $middle
    op
    let state = v(xana.xcomp.inv1)
    if state > $vhalf
      set low = $middle
    else
      set high = $middle
    end
  end
end
let itrip = ($low+$high)/2
if $bracket < 1
  let itrip = 1
end
if itrip < 0.5
  alter isig dc = $&itrip
  alter @isig[acmag] = 1
  ac dec 20 10 1meg
  let hsig = mag(v(xana.xcomp.stage1)/v(xana.sig))
  set acplot = $curplot
  noise v(xana.xcomp.stage1) isig dec 20 10 1meg
  setplot previous
  let density = onoise_spectrum/{{$acplot}}.hsig
  wrdata {folder}/model_noise.txt density
end

noise v(check) vcheck dec 10 10 1k
setplot previous
let poly_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*({temp}+273.15)*1e6)
echo "noise_check = $&poly_ratio"
""")


def comparator_deck(header, netlist, supply, folder, level, overdrive):
    return f"""wurx model: gain-stage offset, comparator trip and delay
.include {header}
.include {netlist}

vvdd vdd 0 {supply}
{BENCH_BIAS}
ven en 0 {supply}
venb enb 0 0
xbias vdd 0 ibias en enb igain icomp wurx_bias

* gain stage with both inputs at the quiet detector level
vinp inp 0 {level:.6g}
vinn inn 0 {level:.6g}
xgain vdd 0 inp inn igain gainp gainn wurx_gain

* comparator alone, driven around the gain stage's output mode through 10 kohm
vmode mode 0 0.9
vdiff drive mode dc 0 pulse(0 0 5u 10n 10n 10u 40u)
rdrive drive cinp 10k
rmode mode cinn 10k
xcomp vdd 0 cinp cinn icomp cout wurx_comp
xand cout vdd 0 0 vdd vdd data sky130_fd_sc_hd__and2_1

.control
set num_threads=1
let half = {supply}/2
set vhalf = $&half

op
let offset = v(gainn)-v(gainp)
let mode = (v(gainn)+v(gainp))/2
echo "gain_offset = $&offset"
echo "output_mode = $&mode"
alter vmode dc = $&mode

* trip on a 10 mV grid, then on the 1 mV grid from 10 mV below it
dc vdiff -0.3 0.3 10m
let coarse = 1
meas dc coarse when v(cout)=$vhalf rise=1
let trip = 1
if coarse < 0.5
  let fine_from = -0.3 + 1m*floor((coarse-0.01+0.3)/1m+0.5)
  let fine_to = fine_from + 0.02
  dc vdiff $&fine_from $&fine_to 1m
  meas dc trip when v(cout)=$vhalf rise=1
end
if trip < 0.5
  echo "comp_trip = $&trip"
  let low = trip-{overdrive:.6g}
  let high = trip+{overdrive:.6g}
  alter @vdiff[pulse] = [ $&low $&high 5u 10n 10n 10u 40u ]
  tran 5n 30u 0 5n
  let rise = -1
  let fall = -1
  meas tran rise when v(cout)=$vhalf rise=1 from=5u
  meas tran fall when v(cout)=$vhalf fall=1 from=15u
  if rise > 5u
    let delay_rise = rise-5.005u
    echo "delay_rise = $&delay_rise"
  end
  if fall > 15u
    let delay_fall = fall-15.015u
    echo "delay_fall = $&delay_fall"
  end
end
.endc
.end
"""


def block_parameters(block, folder, temp):
    if block["noise_check"] < 0.5:
        raise measure.MeasurementError(f"poly resistors make no noise in .noise (ratio {block['noise_check']:.3f})")
    load = (block["sig_quiet"] - block["sig_loaded"]) / 10e-9
    # drain current of the held detector: its string's share of the pair's supply, the holding current and the clamp's
    law = measure.read_wrdata(folder / "model_law.txt", ["law_gate", "law_hold", "law_supply", "law_clamp"])
    quiet = np.flatnonzero(np.abs(law["i-sweep"]) < 1e-15)
    if quiet.size != 1:
        raise measure.MeasurementError("the gate sweep has no point at zero tuning current")
    gate, hold, supply, clamp = law["law_gate"], law["law_hold"], law["law_supply"], law["law_clamp"]
    string = (supply[quiet[0]] - hold[quiet[0]] - clamp[quiet[0]]) / 2
    span = block["gate_ratio"] * open_amplitude(RF_DBM)
    slope, bias_current = model.detector_law(gate, string + hold + clamp, gate[quiet[0]], span, temp)

    sig = measure.read_wrdata(folder / "model_sig.txt", ["zsig", "chain_mag", "chain_real"])
    replica = measure.read_wrdata(folder / "model_replica.txt", ["zrep", "filter"])
    noise = measure.read_wrdata(folder / "model_noise.txt", ["density"])
    frequency = sig["frequency"]
    noise_rms, noise_median = model.noise_band(noise["frequency"], noise["density"])
    fit = model.noise_fit(noise["frequency"], noise["density"])
    if fit["misfit_db"] > NOISE_MISFIT_DB:
        raise measure.MeasurementError(f"noise fit off by {fit['misfit_db']:.2f} dB rms, more than {NOISE_MISFIT_DB} dB")

    lsb_sig = (block["sig_quiet"] - block["sig_dac"]) / DAC_UNITS
    lsb_ref = (block["ref_quiet"] - block["ref_dac"]) / DAC_UNITS
    floor = floor_table(folder, load, block["sig_quiet"])
    return {
        "temp": temp,
        "bias_current": bias_current,
        "slope": slope,
        "load": load,
        "gate_gain": block["gate_ratio"],
        "tau_sig": 1 / (2 * math.pi * model.corner_frequency(frequency, sig["zsig"])),
        "tau_replica": 1 / (2 * math.pi * model.corner_frequency(replica["frequency"], replica["zrep"])),
        "tau_filter": 1 / (2 * math.pi * model.corner_frequency(replica["frequency"], replica["filter"])),
        "sig_quiet": block["sig_quiet"],
        "ref_quiet": block["ref_quiet"],
        "lsb_sig": lsb_sig,
        "lsb_ref": lsb_ref,
        "half_ratio": (block["sig_quiet"] - block["sig_half"]) / lsb_sig,
        "half_ratio_ref": (block["ref_quiet"] - block["ref_half"]) / lsb_ref,
        "quarter_ratio": (block["sig_quiet"] - block["sig_quarter"]) / lsb_sig,
        "quarter_ratio_ref": (block["ref_quiet"] - block["ref_quarter"]) / lsb_ref,
        "gain": sig["chain_real"][0],
        "tau_gain": 1 / (2 * math.pi * model.corner_frequency(frequency, sig["chain_mag"])),
        "noise_rms": noise_rms,
        "noise_median": noise_median,
        "noise_white": fit["white"],
        "noise_flicker": fit["flicker"],
        "noise_corner": fit["corner"],
        "noise_misfit_db": fit["misfit_db"],
        **floor,
    }


def compile_model(folder):
    target = folder / "wurx_model.vvp"
    sources = [ROOT / "model/wurx_model_tb.sv", ROOT / "model/wurx_model.sv", ROOT / "rtl/wurx_ctrl.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def run_model(program, parameters, **options):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}" if value is None else f"+{name}={value}" for name, value in options.items()]
    done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"model run failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def environment():
    """Header, netlist, run folder, supply and temperature of this corner, from signoff."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in os.environ:
            raise measure.MeasurementError(f"{key} is not set")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]).resolve(),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def corner_parameters(header, netlist, supply, temp, folder, workers=1):
    """The model's parameters from block runs at this corner, also written to model_parameters.txt.

    With workers above 1 the noise and law decks run beside the chain and comparator decks."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        def start(name, text):
            if workers > 1:
                return pool.submit(run_ngspice, folder, name, text)
            run_ngspice(folder, name, text)
            return None

        (folder / "model_floor_points.txt").unlink(missing_ok=True)
        running = [start("model_noise", noise_deck(header, netlist, supply, temp, folder)),
                   start("model_floor", floor_deck(header, netlist, supply, folder))]
        run_ngspice(folder, "model_blocks", chain_deck(header, netlist, supply, folder))
        block = model.figures((folder / "model_blocks.log").read_text(), CHAIN_NAMES)
        running.append(start("model_law", law_deck(header, netlist, supply, folder, block["sig_quiet"])))
        sig = measure.read_wrdata(folder / "model_sig.txt", ["zsig", "chain_mag", "chain_real"])
        overdrive = abs(sig["chain_real"][0]) * OVERDRIVE_AT_SIG
        run_ngspice(folder, "model_comparator",
                    comparator_deck(header, netlist, supply, folder, block["sig_quiet"], overdrive))
        for done in running:
            if done is not None:
                done.result()
    block.update(model.figures((folder / "model_noise.log").read_text(), ["noise_check"]))
    parameters = block_parameters(block, folder, temp)

    comparator = model.figures((folder / "model_comparator.log").read_text(), COMPARATOR_NAMES)
    for name in ("gain_offset", "comp_trip", "delay_rise", "delay_fall"):
        parameters[name] = comparator[name]

    lines = [f"{name} = {value:.9g}" for name, value in parameters.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    return parameters


CALIBRATION_LINE = re.compile(
    r"^calibration (\d+): threshold = (\d+) offset_mv = (\S+) code = (-?\d+(?:\.\d)?) cal_time_us = (\S+) "
    r"error_mv = (\S+) held_error_mv = (\S+)$")


def calibration_records(text, count):
    """The model's calibration lines: threshold, offset, code, time, error at cal_done and worst held error."""
    records = []
    for line in text.splitlines():
        if not line.startswith("calibration "):
            continue
        match = CALIBRATION_LINE.match(line)
        if not match:
            raise measure.MeasurementError(f"unparsed calibration line: {line!r}")
        try:
            values = [float(field) for field in match.groups()]
        except ValueError:
            raise measure.MeasurementError(f"not a number in {line!r}") from None
        if int(values[0]) != len(records):
            raise measure.MeasurementError(f"calibration {int(values[0])} out of order")
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasurementError(f"non-finite value in {line!r}")
        records.append(dict(zip(("index", "threshold", "offset_mv", "code", "cal_time_us", "error_mv",
                                 "held_error_mv"), values)))
    if len(records) != count:
        raise measure.MeasurementError(f"{len(records)} calibrations printed, {count} asked")
    return records


def calibration_options(count, hold_window, noise_off=False, mismatch=True):
    """Plusargs of a run of calibrations from offsets spread as the trim samples', each a part of its own
    with unit, half and quarter currents drawn from the dac's mismatch."""
    offsets = np.array(TRIM_OFFSETS_MV) * 1e-3
    options = {"calibrations": count, "hold_window": f"{hold_window:.9g}", "noise_split": f"{NOISE_SPLIT:.9g}",
               "noise_low": f"{0.01 / hold_window:.9g}", "offset_mean": f"{offsets.mean():.9g}",
               "offset_sigma": f"{offsets.std(ddof=1):.9g}", "bits": 0, "slots": 0, "seed": SEED}
    if noise_off:
        options["noise_off"] = None
    if mismatch:
        options.update({"lsb_unit_sigma": LSB_UNIT_SIGMA, "half_sigma": HALF_SIGMA, "quarter_sigma": QUARTER_SIGMA,
                        "mismatch_seed": MISMATCH_SEED})
    return options


def model_plusargs(parameters):
    return {name: value for name, value in parameters.items() if name not in REPORT_ONLY}


def run_corner_model(folder, parameters, bits, slots, program=None, log="model_run.log"):
    """The model with the search logic: step, calibration, then a pattern and quiet slots."""
    if program is None:
        program = compile_model(folder)
    plusargs = model_plusargs(parameters)
    output = run_model(program, plusargs, **floor_option(folder), rf_dbm=RF_DBM, bits=bits, slots=slots, seed=SEED,
                       carrier_on_ns=CARRIER_ON * 1e9, window_from_ns=LOADED_WINDOW[0] * 1e9,
                       window_to_ns=LOADED_WINDOW[1] * 1e9, quiet_from_ns=QUIET_WINDOW[0] * 1e9,
                       quiet_to_ns=QUIET_WINDOW[1] * 1e9)
    (Path(folder) / log).write_text(output)
    return model.figures(output, MODEL_NAMES)
