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

The figures below come from one whole `.ci/run` on a clean clone (both
configurations, 8 cores), except where another run is named. In
`signoff/wurx.toml` the core is simulated as its extracted netlist (Magic,
capacitance only) and every other block as its schematic (kit devices and
cells, estimated wire loads between blocks); `signoff/wurx_core.toml` judges
the extracted core alone. Nothing comes from a model yet.

| row | limit | figure | view | run |
|---|---|---|---|---|
| decode_typical, bit errors at -45 dBm | 0 | 0 (pattern 01000010, SIG step 48.9 mV, trim code 4) | extracted core | wake at tt |
| decode, every corner | 0 | 0 at every corner (SIG steps 47.9 mV at ss_cold, 47.6 mV at ff_hot) | extracted core | wake at every corner |
| cal_time | 150 us | 139 us at every corner | extracted core | wake at every corner |
| idd_rx, receive current | 4.0 uA (stretch 2.5) | 2.47 uA at tt (logic leakage 0.5 nA of it); 2.21 uA at ss_cold, 2.89 uA at ff_hot | extracted core | wake at tt |
| decode_50dbm (stretch) | 0 | 2 bit errors (SIG step 21.3 mV against N = 4, about 24.7 mV) | extracted core | wake50 at tt |
| threshold_error, tt | 4 mV | 0.25 to 3.06 mV over 8 mismatch samples (worst: sample 5) | extracted core | trim |
| threshold_error, ss_cold | 4 mV | 0.17 to 2.98 mV over 8 samples | extracted core | trim |
| threshold_error, ff_hot | 4 mV | 0.05 to 2.88 mV over 8 samples | extracted core | trim |
| untrimmed_offset (reported) | | -26.4 to +53.5 mV over 8 samples and 3 corners | extracted core | trim |
| trim_range_pos, trim_range_neg | 170 mV | 185.0, 185.1 mV (worst, ss_cold) | extracted core | range at every corner |
| core_trim_range | 170 mV | 192.4, 182.8, 202.9 mV (tt, ss_cold, ff_hot) | extracted core alone | core_range at every corner |
| iref_startup | 20 us | 14.6 us (worst, ss_cold) | schematic reference, extracted array | startup at every corner |
| por_trip_shift (own row) | 0.5 LSB | under 2e-5 LSB at every corner (POR and EN-edge calibrations give code 4); release at 1.51 to 1.53 V, hold-off 1.24 to 2.24 ms, 23 to 48 nA | extracted core | por at every corner |
| comparator_noise (estimate from .noise) | reported | 98 to 126 uV rms | schematic | noise at every corner |
| chain_noise (own, estimate from .noise) | reported | 1.40 to 1.48 mV rms | schematic | noise_chain at every corner |
| logic_reset | 0 | 0 unknown outputs | RTL | logic_reset |
| DRC, LVS of wurx_core | clean, match | 0 errors (KLayout deck and Magic), LVS match, 22,454 um2 | layout | `signoff run signoff/wurx_core.toml` |

Other printed figures of the same run: DATA never high before CAL_DONE and a
quiet drift of 0.005 to 0.019 mV after it (wake); LSB 6.08 to 6.21 mV,
half-unit ratio 0.500 to 0.501, tau_sig 0.34 to 1.22 us and tau_ref 2.09 to 2.33 us (range);
IDAC within 0.010 to 0.060 % at the first MSB vote, 4.2 array time constants
after the precharge ends (startup). Outside CI, `make dac-mismatch` gave an
LSB-unit sigma of 0.98 % and a reference spread of -7.6 % to +4.8 % (30
samples, tt, schematic core), and `make temperature-hold` a threshold error
of at most 2.14 mV with the code held from 7 C to 47 C (8 samples, tt,
extracted core). The crossings are in the design notes.

The worst threshold error (3.06 mV) leaves 0.94 mV to the limit in this
noiseless bench. The noise of the whole chain at SIG, 1.45 mV rms at tt as
estimated from .noise, is larger than that margin and is not yet in any
figure of the search; it is the open item with the most weight (see the
design notes, Threshold budget).

The wake runs (calibration, then the pattern 01000010 at -45 dBm with THR =
4) took 61.7 min at tt, 53.0 min at ss_cold and 54.0 min at ff_hot, and
wake50 53.7 min, with the whole sign-off sharing the 8 cores; the wake
benches' time-out is 93 minutes, 1.5 times the slowest. The whole `.ci/run`
took 82 minutes (`signoff run signoff/wurx.toml` 4885 s,
`signoff/wurx_core.toml` 8 s). The search logic runs in d_cosim, so ngspice
tightens its truncation tolerance (trtol 1 in place of 7) and the carrier
costs about 33,500 time points a microsecond; the looser tolerance loses up
to 20 % of the detected step (see the design notes). One wake deck run
alone on a nearly free core, before the last change of the replica filter,
took about 130 s a carrier microsecond, against 84 s in the first circuit.
The added devices are the power-on detector (63 MOSFETs, 109 emitters) and
the drawn core's dummies.

## Use

The sign-off tool `signoff` is required, with ngspice 45 (its d_cosim and
Icarus bridge), Icarus Verilog, Yosys with read_slang, Magic, Netgen and
KLayout, Python 3, and the SKY130 kit under `$PDK_ROOT` (`/opt/pdk` if unset).
The make targets install the Python packages they use (numpy, scipy, pytest,
from `requirements.txt`). Only a last line of SIGNOFF PASS from `signoff run`
is a sign-off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| task | command |
|---|---|
| run the tests | `make test` |
| run the sign-off, both configurations | `make signoff` |
| draw the core (build/layout/wurx_core.gds) | `make layout` |
| run the main bench (wake, typical corner, about an hour) | `make wake` |
| DC mismatch run of the trim DAC, 30 samples at tt | `make dac-mismatch` |
| each block's shortest bench at the crossings | `make -j 4 crossings` |
| trim code held over 20 C each way, 8 samples at tt | `make temperature-hold` |

`make test` runs the logic's self-checking Icarus benches and the pytest
suite of the measurement code. CI (`.ci/run`) builds the logic and the
layout, runs `make test`, then `signoff run` whole on each configuration in
`signoff/`: `wurx.toml` (kind models, the whole macro) and `wurx_core.toml`
(kind analog, the drawn core alone). The crossings and the temperature hold
run from `sweeps/wurx.toml`, outside CI, and their results are kept in the
design notes.

## Layout of the tree

| folder | content |
|---|---|
| spice | one subcircuit a file; `wurx_analog` and `wurx_top` are parents |
| layout | Magic Tcl script of the drawn core and its plot script |
| rtl | search logic, the d_cosim wrapper and its Icarus benches |
| benches | ngspice decks of the sign-off benches |
| scripts | bench post-processing, the trim, power-on and temperature-hold command benches, the DAC mismatch run, synthesis for leakage |
| wurx | measurement library |
| tests | pytest suite, own cases in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations, the locked limits and the pending list |
| sweeps | configuration of the runs kept outside CI (crossings, temperature hold) |
| doc | design review, design notes, the layout plot (written by `layout/wurx_core_png.py` from the GDS) |
