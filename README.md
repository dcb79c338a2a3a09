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
layout. The figures are those of one whole `signoff run signoff/wurx.toml`
on a clean clone through `.ci/run` (44 minutes on 8 cores), where single
bench runs (`signoff sim`) gave the same values.

| row | limit | figure | run |
|---|---|---|---|
| decode_typical, bit errors at -45 dBm | 0 | 0 (pattern 01000010, SIG step 67.6 mV) | `signoff run`, wake at tt |
| decode, every corner | 0 | 0 at every corner (SIG steps 69.2 mV at ss_cold, 62.0 mV at ff_hot) | `signoff run`, wake at every corner |
| cal_time | 150 us | 139 us at every corner | same runs |
| idd_rx, receive current | 4.0 uA (stretch 2.5) | 2.47 uA at tt (logic leakage 0.5 nA of it) | wake, tt |
| DATA high before CAL_DONE, quiet drift after it | | 0 us, 0.03 mV at tt | wake, tt |
| decode_50dbm (stretch) | 0 | 2 bit errors (SIG step 26.7 mV against N = 4) | `signoff run`, wake50 at tt |
| trim_range_pos, trim_range_neg | 170 mV | 180.0, 179.9 mV (worst, ss_cold) | `signoff run`, range at every corner |
| iref_startup | 20 us | 13.9 us (worst, ss_cold) | `signoff run`, startup at every corner |
| comparator_noise (estimate from .noise) | reported | 95 to 122 uV rms | `signoff run`, noise at every corner |
| threshold_error, tt | 4 mV | 0.44 to 3.997 mV over 8 mismatch samples (worst: sample 8) | `signoff run`, trim |
| threshold_error, ss_cold | 4 mV | 0.51 to 3.85 mV over 8 samples | same run |
| threshold_error, ff_hot | 4 mV | 0.48 to 2.62 mV over 8 samples | same run |
| untrimmed_offset (reported) | | -42.8 to +27.6 mV over 8 samples | `signoff run`, trim at tt |
| logic_reset | 0 | 0 unknown outputs | `signoff run` |

The corners, the mismatch samples and the rows not met or not built are
printed by `signoff run`; `signoff/pending` lists what is open and why.

The wake bench (calibration, then the pattern 01000010 at -45 dBm with THR =
4) runs at every corner, and wake50 at tt. Each took 33 to 34 minutes as a
single-bench run (`signoff sim`) with up to seven other ngspice runs on the 8
cores, and in the clean-clone sign-off the ss_cold wake run was the last bench
to finish. The search logic runs in d_cosim, so ngspice tightens its
truncation tolerance (trtol 1 in place of 7) and the carrier costs about
33,500 time points a microsecond. The looser tolerance would halve that but
loses up to 20 % of the detected step (see the design notes), so it is kept.

The worst threshold error is met by 3 uV (tt, sample 8). A rounding residual
of half an LSB (about 3 mV) is expected, and this sample adds about 1 mV,
probably from the stacked half unit (see the design notes). It is the row
with the least margin.

Bench times seen while designing, one ngspice run a core: wake and wake50
about 34 min, trim 5 to 6 min a sample (8 samples at each of three corners),
range 1 to 2 min, startup and noise under 1 min, logic_reset seconds.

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
| run the main bench (wake, typical corner, about half an hour) | `make wake` |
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
