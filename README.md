# wurx

wurx is an 868 MHz on-off-keying wake-up receiver macro for a SKY130 low-power
microcontroller, designed at transistor level. It listens at a few microamps
while the CPU sleeps, trims its own detection threshold through the whole
signal chain on every enable, and puts the demodulated bits on one wake line
(DATA).

Two identical weak-inversion NMOS envelope detectors form the front end. The
first sees the RF through an off-chip L network, and the second is a replica
whose filtered output is the comparator's reference. A sign-magnitude 6-bit
current DAC nulls their mismatch in a successive-approximation search, then
adds N LSBs as the threshold. A resistor-loaded gain stage with no feedback and
a continuous-time comparator follow. The logic clock stops after calibration.

```
 RF 50 ohm ─ L network ─ RFIN ─┬─ M_RF ── R_L ─ VDD ── SIG ─┐
  (off chip, Q 30)              │                            ├─ wurx_gain ─ wurx_comp ─┬─ and2 ─ DATA
               replica M_REP ── R_L ── R_F/C_F ──────── REF ─┘                         │
               trim DAC: sign + 5-bit magnitude + half unit, on SIG or replica drain    │
 IBIAS ─ wurx_bias ─ gain, comparator        wurx_iref ─ DAC unit (V/R), detectors (PTAT/R)
 EN, CLK, THR[2:0] ─ kit buffers ─ wurx_ctrl (SystemVerilog) ─ TRIM[5:0], CAL_DONE ─┘
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| RFIN | in | RF from the off-chip L network; DC-coupled to ground by the shunt coil, biased on chip behind 1 pF |
| IBIAS | in | 100 nA drawn by the bench; its current comes from VDD and is counted in the supply current |
| CLK | in | 1 MHz calibration clock; gated at the pin once CAL_DONE is high |
| EN | in | high runs the macro; each rising edge restarts calibration; low turns the bias off and resets the logic |
| THR[2:0] | in | threshold N in LSBs, read at the end of calibration (0 gives 1) |
| DATA | out | demodulated bits, held low until CAL_DONE |
| CAL_DONE | out | high once the trim code and threshold are applied |
| TRIM[5:0] | out | final code: TRIM[5] selects the REF side, TRIM[4:0] is the magnitude |

## Results

Every figure below comes from the schematic (kit devices and cells, estimated
wire loads), from the run named beside it. The model, the drawn core and the
logic flow are not built yet, so no figure comes from a model or an extracted
layout.

| row | limit | figure | run |
|---|---|---|---|
| decode_typical, bit errors at -45 dBm | 0 | 0 (pattern 01000010, SIG step 67.6 mV) | `make wake`, tt, outside sign-off |
| cal_time | 150 us | 139 us | same run |
| idd_rx, receive current | 4.0 uA (stretch 2.5) | 2.47 uA (logic leakage 0.5 nA of it) | same run |
| DATA high before CAL_DONE, quiet drift after it | | 0 us, 0.03 mV | same run |
| trim_range_pos, trim_range_neg | 170 mV | 180.0, 179.9 mV (worst, ss_cold) | `signoff run signoff/wurx.toml`, all corners |
| iref_startup | 20 us | 13.9 us (worst, ss_cold) | `signoff run signoff/wurx.toml`, all corners |
| comparator_noise (estimate from .noise) | reported | 95 to 122 uV rms | `signoff run signoff/wurx.toml`, all corners |
| threshold_error | 4 mV | 0.44 to 3.997 mV over 8 mismatch samples (worst: sample 8) | `signoff run signoff/wurx.toml`, tt with mismatch |
| untrimmed_offset (reported) | | -42.8 to +27.6 mV over 8 samples | same run |
| logic_reset | 0 | 0 unknown outputs | same run |

The corners, the mismatch samples and the rows not met or not built are
printed by `signoff run`; `signoff/pending` lists what is open and why.

The whole-circuit wake bench (calibration, then the pattern 01000010 at
-45 dBm) is not in the sign-off configuration yet. With the search logic in
d_cosim every microsecond of 868 MHz carrier costs about 3 minutes of
simulation (40,000 time points at 4.5 ms each), so one corner takes over an
hour. It runs as `make wake`, and its rows stay open until it fits CI.

The worst threshold error is met by 3 uV. A rounding residual of half an
LSB (about 3 mV) is expected, and this sample adds about 1 mV, probably from the
stacked half unit (see the design notes). It is the row with the least margin.

A whole `signoff run` took 16 minutes on 8 cores (CI log). Bench times seen while designing, one ngspice run a core: range 1 to 2 min,
startup under 1 min, noise under 1 min, trim 9 to 14 min a sample (8 samples
at each of three corners), logic_reset seconds.

## Use

The sign-off tool `signoff` is required, with ngspice 45 (its d_cosim and
Icarus bridge), Icarus Verilog, Yosys with read_slang, Python 3 with numpy,
scipy and pytest, and the SKY130 kit under `$PDK_ROOT`. Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| task | command |
|---|---|
| run the main bench (wake, typical corner, over an hour) | `make wake` |
| run the tests | `make test` |
| run the sign-off | `make signoff` |

`make test` runs the logic's self-checking Icarus benches and the pytest
suite of the measurement code. CI (`.ci/run`) builds the logic, runs
`make test`, then `signoff run signoff/wurx.toml` whole.

## Layout of the tree

| folder | content |
|---|---|
| spice | one subcircuit a file; `wurx_analog` and `wurx_top` are parents |
| rtl | search logic, the d_cosim wrapper and its Icarus benches |
| benches | ngspice decks of the sign-off benches |
| scripts | bench post-processing, the trim command bench, synthesis for leakage |
| wurx | measurement library |
| tests | pytest suite, own cases in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
