wurx datasheet
==============

wurx is an 868 MHz on-off-keying wake-up receiver macro for SKY130, drawn at
transistor level. It listens at a few microamps while the processor sleeps,
trims its own detection threshold through the whole signal chain on every
enable, and then puts the demodulated bits on one wake line (DATA).

Every figure below names the view it was simulated in and the run that made
it. The views are the real-number model, the schematic, the extracted core with
the other blocks as schematics (the whole macro in ngspice), the extracted core
alone, the RTL in Icarus, and the routed search logic. Figures quoted in the
text without another name come from the ci run of 0786f7b, 2026-12-25 05:04.

Function
--------

The RF port reaches the RFIN pin through an off-chip L network. On chip, RFIN
drives the gate of a weak-inversion NMOS envelope detector through a 1 pF
coupling capacitor, and the detector's drain (SIG) falls as the carrier's
amplitude grows. A second, identical detector whose gate sees only the bias is
the replica, and its drain, filtered by an RC of about 0.15 us after its 1 us
drain pole, is the reference (REF). The pair, their res_high_po loads and the
trim DAC form the drawn core (``wurx_core``).

The gate networks, the signal and replica poles and two strong-input parts
form ``wurx_input``. Both detector gates take their bias from one diode node
(IDET) through equal resistors, so its noise is common to SIG and REF, and a
1 pF capacitor on IDET keeps the carrier off the diode, which would otherwise
rectify it and move the replica in a strong burst. A native NMOS from VDD to
SIG with its gate on REF clamps SIG about 0.35 to 0.4 V below its quiet
level: it carries picoamps with the port quiet and recharges SIG quickly
once a strong burst ends.

A resistor-loaded differential gain stage without feedback (``wurx_gain``)
amplifies SIG against REF, and a continuous-time comparator (``wurx_comp``)
goes high when SIG is below REF. DATA is the comparator's output gated by
CAL_DONE in a kit AND cell, so no bit reaches the pin during calibration.

The trim DAC is sign, 5-bit magnitude and a half unit as the code's least bit,
so a code reaches +-31.5 LSB in half-LSB steps. A quarter unit, used only
during the search on the side opposite the sign, makes each trial compare at
a quarter point, so the search rounds to the nearest half LSB. Its unit current comes from a self-biased reference (``wurx_iref``) as
V/R with R matched to the detector loads, so the LSB at SIG holds near 6.1 mV
over the corners. On every rising edge of EN, the search logic (``wurx_ctrl``,
SystemVerilog, kit cells) nulls the pair's offset by successive approximation
through the whole chain in seven decisions, adds THR whole LSBs as the
threshold, applies the code and raises CAL_DONE. The logic clock is then gated off at the pin. The gain stage
and comparator currents are mirrored from IBIAS (``wurx_bias``), and a
supply-level power-on detector (``wurx_por``) holds the logic in reset until
the supply can run the chain.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - RFIN
     - in
     - RF from the off-chip L network. DC-coupled to ground by the shunt coil,
       biased on chip behind 1 pF.
   * - IBIAS
     - in
     - 100 nA drawn by the bench. Its current comes from VDD and is counted in
       the supply current.
   * - CLK
     - in
     - 1 MHz calibration clock, gated at the pin once CAL_DONE is high
   * - EN
     - in
     - High runs the macro and each rising edge after the power-on hold-off
       restarts calibration. Low turns the bias off and resets the logic.
       The comparator's output then floats and the kit buffer behind it can
       conduct, so the supply current with EN low is not specified.
   * - THR[2:0]
     - in
     - threshold N in LSBs, read at the end of calibration (0 gives 1)
   * - DATA
     - out
     - demodulated bits, held low until CAL_DONE
   * - CAL_DONE
     - out
     - high once the trim code and threshold are applied
   * - TRIM[5:0]
     - out
     - final code for readback. TRIM[5] high puts the magnitude TRIM[4:0] on
       the REF side.
   * - TRIM_H
     - out
     - half bit of the final code, on the same side as the magnitude. The code
       in LSB is (TRIM[4:0] + TRIM_H / 2), positive when TRIM[5] is high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - condition
     - value
   * - supply VDD
     - 1.62 to 1.98 V (1.8 V typical)
   * - temperature
     - 0 to 70 C (27 C typical)
   * - CLK
     - 1 MHz, needed until CAL_DONE rises (benches drive 5 ns edges through
       50 ohm)
   * - IBIAS
     - 100 nA drawn from the pin (benches add 100 Mohm in parallel)
   * - RF input
     - 868 MHz OOK at 100 kb/s from a 50 ohm source, quiet during
       calibration. Power is available power, so the open-circuit amplitude is
       sqrt(8 P 50), 3.56 mV at -45 dBm.
   * - off-chip network
     - 0.211 pF in series from the port to RFIN, 67.2 nH with 12.2 ohm
       (Q 30) from RFIN to ground, chosen for the largest gate voltage at
       868 MHz on the extracted RFIN load (``make match-tune``, tt)
   * - capacitance at RFIN
     - 200 fF of pad and ESD (estimated) beside the 1 pF coupling capacitor,
       plus about 15 fF of drawn wiring on the detector gate
   * - THR[2:0]
     - static while EN is high
   * - supply ramp
     - 10 us to 1 ms from 0 V to VDD, EN may already be high. With EN high
       as the supply comes up, or raised before the power-on hold-off ends,
       calibration starts when the hold-off ends, so CAL_DONE rises about
       148 us after it. ``cal_time`` counts from an EN rising edge after the
       hold-off.

The power-on detector releases the logic's reset once VDD passes a level
of Vbe plus a multiple of delta-Vbe, then holds it for a hold-off of a small
current on a 2 pF MIM capacitor, latched once it ends; the level's divider is
then switched off, and a drop of VDD of about an LVT threshold below its
recent peak clears the latch. The por bench gave a release at 1.487 to
1.524 V, a hold-off of 1.33 to 1.73 ms (0.33 ms longer than the 1 ms ramp at
ff_hot) and a current of 0.8 to 5.9 nA once released, over the three corners
(ci run of 0786f7b, 2026-12-25 05:04, extracted core with other blocks schematic). A
calibration that starts at the power-on release with EN already high ends on
the same code as one started by an EN edge in the same run, which
the ``por_trip_shift`` row below holds to 0.5 LSB after both ramps.

Electrical characteristics
--------------------------

Each row is judged at every corner of the sign-off (tt: 1.8 V, 27 C; ss_cold:
ss, 1.62 V, 0 C, high resistance and capacitance; ff_hot: ff, 1.98 V, 70 C,
low resistance and capacitance) unless its words name fewer. Rows with mismatch
run 8 fixed-seed samples. The worst is the value farthest on the
wrong side of the limit, or the largest magnitude for a reported row. A row
marked open stands in the pending list of the sign-off and is described under
Known limits. Stretch rows are printed and gate nothing.

.. begin of the table generated by scripts/datasheet.py from the sign-off's spec/values.csv, not to be edited by hand

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 10 12 10

   * - parameter
     - limit
     - typical (tt)
     - worst
     - corner of the worst
     - view
     - run
   * - ``cal_time`` enable rising to calibration-done rising, whole circuit on transistors, every corner
     - at most 150 us
     - 148 us
     - 148 us
     - tt
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``decode`` 8-bit OOK pattern at -45 dBm after calibration decoded without error, whole circuit on transistors, every corner
     - at most 0 bits
     - 0 bits
     - 0 bits
     - tt
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``decode_typical`` 8-bit OOK pattern at -45 dBm after calibration decoded without error, whole circuit on transistors, typical
     - at most 0 bits
     - 0 bits
     - 0 bits
     - tt
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``idd_rx`` supply current in receive after calibration, port quiet: VDD pin plus the IBIAS reference plus the logic's leakage (transistors)
     - at most 4 uA
     - 2.444 uA
     - 2.444 uA
     - tt
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``decode_50dbm`` 8-bit pattern at -50 dBm decoded without error, typical
     - at most 0 bits (stretch)
     - 2 bits
     - 2 bits
     - tt
     - extracted core with other blocks schematic
     - wake50, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``idd_rx_stretch``
     - at most 2.5 uA (stretch)
     - 2.444 uA
     - 2.444 uA
     - tt
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``model_agreement`` model's detected step at -45 dBm against the transistors at the same corner
     - at most 15 %
     - 4.755 %
     - 5.567 %
     - ss\_cold
     - model against the extracted core with its input network
     - agreement, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``missed_bits`` missed-bit rate below 1e-3 at -45 dBm over a long pattern (model), every corner
     - at most 0.000999
     - 0
     - 0
     - tt
     - model
     - model, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``false_ones`` ones decoded while the port is quiet, over a long window (model), every corner
     - at most 0 bits
     - 0 bits
     - 0 bits
     - tt
     - model
     - model, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``threshold_error`` largest \|trip point - N x LSB\| after trim, referred to the detector output, every corner with mismatch (extracted core)
     - at most 4 mV
     - 0.09476 to 1.506 mV
     - 1.506 mV
     - tt sample 3
     - extracted core with other blocks schematic
     - trim, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``trim_range_pos`` trim DAC reach above its centre at the detector output, every corner (extracted core)
     - at least 170 mV
     - 190.1 mV
     - 187.2 mV
     - ss\_cold
     - extracted core with other blocks schematic
     - range, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``trim_range_neg`` trim DAC reach below its centre at the detector output, every corner (extracted core)
     - at least 170 mV
     - 189 mV
     - 186.4 mV
     - ff\_hot
     - extracted core with other blocks schematic
     - range, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``iref_startup`` self-biased trim reference: from all nodes at zero, enable rising to its current staying within 1% of final, every corner
     - at most 20 us
     - 11.95 us
     - 14.63 us
     - ss\_cold
     - extracted core with other blocks schematic
     - startup, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``logic_bench`` self-checking bench of the search logic around the model
     - at most 0
     - 0
     - 0
     - tt
     - RTL
     - logic\_tb, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``logic_reset`` outputs that are X or Z after reset in Icarus
     - at most 0
     - 0
     - 0
     - tt
     - RTL
     - logic\_reset, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_setup_slow``
     - at least 0 ns
     - 7.614 ns
     - 7.614 ns
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_hold_slow``
     - at least 0 ns
     - 0.2883 ns
     - 0.2883 ns
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_setup_fast``
     - at least 0 ns
     - 9.151 ns
     - 9.151 ns
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_hold_fast``
     - at least 0 ns
     - 0.134 ns
     - 0.134 ns
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_violations`` detailed-route DRC violations, antenna violations and unrouted nets, summed
     - at most 0
     - 0
     - 0
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``flow_derate`` on-chip-variation derate applied to the slack figures above
     - at least 5 %
     - 5 %
     - 5 %
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``untrimmed_offset`` detector-pair offset at the detector output with the trim DAC at its centre, reported only
     - reported (stretch)
     - -23.62 to 18.65 mV
     - -23.62 mV
     - tt sample 7
     - extracted core with other blocks schematic
     - trim, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``comparator_noise`` gain stage and comparator noise referred to the detector output, an estimate from .noise
     - reported (stretch)
     - 108.5 uV rms
     - 125.6 uV rms
     - ff\_hot
     - schematic
     - noise, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``logic_area`` core area of the search logic after the stock flow
     - reported (stretch)
     - 3911 um2
     - 3911 um2
     - tt
     - routed logic
     - flow, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``clamp_level`` drop of SIG below its quiet level at which the SIG clamp carries as much of a bench sink as the load does
     - at least 350 mV and at most 400 mV
     - 382.7 mV
     - 352.5 mV
     - ff\_hot
     - extracted core with other blocks schematic
     - clamp, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``bias_startup`` IDET with its capacitor, from all nodes at zero: enable rising to staying within 0.1 mV of its final level, before the first sign vote 35 us after EN
     - at most 35 us
     - 20.63 us
     - 26.17 us
     - ss\_cold
     - extracted core with other blocks schematic
     - clamp, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``clamp_leak`` SIG clamp current with the port quiet, code 0
     - at most 1000 pA
     - 2.755 pA
     - 16.44 pA
     - ff\_hot
     - extracted core with other blocks schematic
     - clamp, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``por_trip_shift`` trip point after a 10 us and a 1 ms supply ramp with EN high, against an EN-edge calibration in the same run, every corner
     - at most 0.5 LSB
     - 5.867e-05 LSB
     - 0.0001537 LSB
     - ff\_hot
     - extracted core with other blocks schematic
     - por, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``chain_delay`` gain stage and comparator delay for 1 mV either side of the trip point at SIG, worse of the two edges, SIG driven through 10 kohm, every corner
     - at most 1 us
     - 0.3946 us
     - 0.5994 us
     - ff\_hot
     - schematic
     - noise, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``chain_noise`` detector pair, gate network, gain stage and comparator noise referred to the detector output, 10 Hz to 1 MHz, an estimate from .noise
     - reported (stretch)
     - 808.4 uV rms
     - 828.3 uV rms
     - ss\_cold
     - extracted core with other blocks schematic
     - noise\_chain, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``vote_noise`` the same noise in the band of the calibration's votes, 7 kHz to 1 MHz, an estimate from .noise
     - reported (stretch)
     - 688 uV rms
     - 689.6 uV rms
     - ss\_cold
     - extracted core with other blocks schematic
     - noise\_chain, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``cal_charge`` charge drawn through the VDD pin from EN rising to CAL\_DONE, plus the logic's leakage, once per enable (the logic's switching is not in the run)
     - reported (stretch)
     - 411.2 pC
     - 479.7 pC
     - ff\_hot
     - extracted core with other blocks schematic
     - wake, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``match_peak`` frequency of the largest gate gain against 868 MHz, extracted core behind the off-chip network, AC
     - at least -0.5 % and at most 0.5 %
     - 0.004785 %
     - 0.004785 %
     - tt
     - extracted core with other blocks schematic
     - match, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``match_gain`` RF gate amplitude over the open-circuit source amplitude at 868 MHz, extracted core behind the off-chip network, every corner
     - reported (stretch)
     - 6.115
     - 6.187
     - ss\_cold
     - extracted core with other blocks schematic
     - match, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``match_s11`` S11 of the off-chip network and the chip at 868 MHz, 50 ohm port, every corner
     - reported (stretch)
     - -12.82 dB
     - -12.82 dB
     - tt
     - extracted core with other blocks schematic
     - match, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``cal_error_p999`` 99.9th percentile of \|trip point - N x LSB\| at CAL\_DONE over 1,200 modelled calibrations with white and flicker noise fitted to .noise at the corner, pair offsets spread as the trim samples', N = 1, 4 and 7 in turn
     - at most 4 mV
     - 2.887 mV
     - 2.887 mV
     - tt
     - model
     - model, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``hold_error_p999`` the same percentile of the largest \|trip point - N x LSB\| with the code held over the 0.1 s receive window (read from 100 us at half-decade steps), flicker slower than a calibration moving the trip point
     - at most 4 mV
     - 3.721 mV
     - 3.721 mV
     - tt
     - model
     - model, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``decode_margin_n4`` -45 dBm minus the lowest input power down to which every 0.5 dB step decodes under 1e-3 missed bits (4,000 bits a step, model after its calibration), at N = 4 with the trip point moved 4 mV against the signal, every corner
     - reported (stretch)
     - 1 dB
     - 2 dB
     - ss\_cold
     - model
     - margin, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``decode_margin_rule`` the same margin at the datasheet's threshold, N = 3, the largest of the corners' rules, every corner
     - at least 3 dB (stretch)
     - 2 dB
     - 1.5 dB
     - ff\_hot
     - model
     - margin, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``threshold_rule`` no larger than the datasheet's N = 3: the smallest N from 1 to 7 with no false one over 20,000 quiet slots and no extra one in 2,000 bits at -20 dBm, model after its calibration, every corner
     - at most 3 LSB
     - 2 LSB
     - 3 LSB
     - ss\_cold
     - model
     - margin, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``false_ones_rule`` ones decoded over 20,000 quiet slots at the datasheet's N = 3 (model), every corner
     - at most 0 bits
     - 0 bits
     - 0 bits
     - tt
     - model
     - margin, ci run of ba0ac9a, 2026-12-25 22:00
   * - ``core_trim_range`` the smaller of the trim DAC's two reaches at the detector output, drawn core alone after extraction, unit current set through a kit resistor, every corner
     - at least 170 mV
     - 194.2 mV
     - 184.7 mV
     - ss\_cold
     - extracted core alone
     - core\_range, ci run of ba0ac9a, 2026-12-25 22:00

.. end of the table generated by scripts/datasheet.py from the sign-off's spec/values.csv, not to be edited by hand

Noise figures are estimates from .noise, because ngspice devices are silent in
a transient and the search is a clocked circuit.

Supply current
--------------

.. figure:: datasheet_current.png

   Supply current of each block at tt in receive, port quiet, after
   calibration. The blocks are simulated in a deck of their own with the cells
   of the wake run (extracted core with other blocks schematic), each on its
   own supply. The power-on detector's current is the por bench's and the
   logic's is its leakage from the typical Liberty. The title names the run.

The drawn core (detector pair, loads and trim DAC) draws about half of the
total. The bias block's bar excludes IBIAS, which is shown apart (the 100 nA
source plus its 100 Mohm).

Input network
-------------

The off-chip series capacitor and shunt coil were chosen by ``make
match-tune`` at tt (schematic blocks, extracted core, AC with EN high): a
sweep of both parts for the largest RF gate voltage at 868 MHz against the
open-circuit source voltage, on the chip's RFIN load of 5.2 - j632 ohm
(run of 2026-12-24 17:01).

.. list-table::
   :header-rows: 1

   * - figure (tt, ``make match-tune``)
     - value
   * - series capacitor, shunt coil
     - 0.211 pF, 67.2 nH (Q 30, 12.2 ohm)
   * - RF gate voltage / open-circuit source voltage at 868 MHz
     - 6.13
   * - S11 at 868 MHz
     - -12.9 dB
   * - network loss (power into the chip against available power)
     - -9.2 dB, most of it in the coil
   * - coil 2 % high / 2 % low
     - gate gain 5.86 / 5.82, detected step -8.8 % / -9.9 %

The ``match_`` rows in the table above give the gain, peak frequency and S11
at every corner from the sign-off's ``match`` bench.

Sensitivity
-----------

.. figure:: datasheet_sensitivity.png

   Detected step at SIG (top left) and bit error rate against available
   input power for N = 1 to 7 at each corner. Lines are the real-number
   model with the search logic and the chain's noise (2,000 bits a point,
   one calibration a point at the threshold shown); a rate below 1/2,000 is
   drawn at the bottom of the axis. Markers are transistor runs with the
   extracted core: the agreement bench's step at -45 dBm, and the wake and
   wake50 benches' first one and their bit errors over 8 bits at N = 4.
   The title names the runs.

A one is detected once the step at SIG exceeds the threshold of N LSBs, so the
sensitivity follows N: each step of N costs about 1 dB near N = 4 and 3 dB
from N = 1 to 2. The table gives, for each corner, the input power at which
the model's noiseless step equals each threshold, and the span of the sweep
with no error in 2,000 bits. At N = 1 and 2 the strongest inputs also give
extra ones at some corners: SIG has not recovered to within N LSBs of its
quiet level by the next bit's centre, 5 us after the carrier stops.
At -45 dBm the model decodes 2,000 bits without error up to N = 6 at tt and
ss_cold and up to N = 5 at ff_hot, where the step (37 mV) meets the N = 6
threshold.

.. begin of the sensitivity table generated by scripts/datasheet_plots.py from the model bench's parameters, not to be edited by hand

.. list-table::
   :header-rows: 1

   * - N
     - step of N LSB, tt (dBm)
     - step of N LSB, ss_cold (dBm)
     - step of N LSB, ff_hot (dBm)
     - no error in 2000 bits, tt (dBm)
     - no error in 2000 bits, ss_cold (dBm)
     - no error in 2000 bits, ff_hot (dBm)
   * - 1
     - -53.5
     - -54.0
     - -52.7
     - -50 to -40
     - -50 to -42.5
     - -50 to -40
   * - 2
     - -50.5
     - -51.0
     - -49.7
     - -47.5 to -40
     - -50 to -40
     - -47.5 to -40
   * - 3
     - -48.7
     - -49.2
     - -47.9
     - -47.5 to -40
     - -47.5 to -40
     - -45 to -40
   * - 4
     - -47.5
     - -48.0
     - -46.7
     - -45 to -40
     - -47.5 to -40
     - -45 to -40
   * - 5
     - -46.5
     - -47.0
     - -45.7
     - -45 to -40
     - -45 to -40
     - -45 to -40
   * - 6
     - -45.7
     - -46.3
     - -44.9
     - -45 to -40
     - -45 to -40
     - -42.5 to -40
   * - 7
     - -45.1
     - -45.6
     - -44.3
     - -42.5 to -40
     - -45 to -40
     - -42.5 to -40

Model with the parameters of ci run of ba0ac9a, 2026-12-25 22:00 at each corner, LSB 6.19 mV at tt, 6.10 mV at ss_cold, 6.22 mV at ff_hot (``lsb_sig``); the step column has no noise, the error column has noise on and a sweep step of 2.5 dB.

.. end of the sensitivity table generated by scripts/datasheet_plots.py from the model bench's parameters, not to be edited by hand

The gap between the model line and the agreement bench's transistor marker
at -45 dBm is the ``model_agreement`` row (model 4.8 % above the transistors at tt,
ci run of ba0ac9a, 2026-12-25 22:00). With the extracted core in the same run,
the wake bench's step at -45 dBm (41.3 mV at tt) is about 1.7 times the N = 4
threshold, and wake50's at -50 dBm (12.9 mV) is below the N = 3 threshold.

Threshold
~~~~~~~~~

The datasheet's threshold is N = 3 (THR = 3). It is the smallest N that, at
every corner, gives no false one over 20,000 quiet slots and no extra one
after a -20 dBm run of two ones, in the model after its calibration (margin
bench). The corners' own smallest N are 2 at tt, 3 at ss_cold and 1 at ff_hot. At N = 2 the run of ones at
ss_cold leaves SIG - REF above 2 LSB at the next bit's centre, so that N is
not offered. A larger N buys nothing against false ones and costs about 1 dB
a step. The benches keep N = 4 for wake, as the specification's pattern
does.

The decode margin is -45 dBm minus the lowest input power down to which the
model, swept in 0.5 dB steps, keeps the missed-bit rate under 1e-3 over
4,000 bits, with the trip point moved 4 mV against the signal for the
threshold error's tail.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest N by the rule
     - margin at N = 3, dB
     - margin at N = 4, dB
     - margin at N = 3 without the tail shift, dB
   * - tt
     - 2
     - 2.0
     - 1.0
     - 3.0
   * - ss_cold
     - 3
     - 3.0
     - 2.0
     - 3.5
   * - ff_hot
     - 1
     - 1.5
     - 0.5
     - 2.0

Model with the search logic, parameters from block runs on the extracted
core (margin bench, ci run of ba0ac9a, 2026-12-25 22:00).

Strong input
~~~~~~~~~~~~

At -20 dBm the detector can sink about 30 uA and pulls SIG close to 0 V for
the whole burst. The clamp recharges SIG once the burst ends, and the IDET
capacitor keeps REF within about 25 mV, so SIG - REF is back within N LSB
before the next bit's centre, 5 us after the carrier stops.

.. list-table::
   :header-rows: 1

   * - corner
     - bit errors
     - DATA falls after the burst, us
     - SIG within 3 LSB, us
     - SIG - REF within 3 LSB, us
     - largest REF move, mV
   * - tt
     - 0
     - 3.95
     - 4.29
     - 3.52
     - 20.6
   * - ss_cold
     - 0
     - 4.75
     - 5.16
     - 4.33
     - 15.5
   * - ff_hot
     - 0
     - 3.15
     - 3.47
     - 2.76
     - 25.8

Pattern 01100000 at -20 dBm on the analog chain at code +3 (N = 3 with no
offset), reltol 1e-5 and trtol 20, extracted core with the other blocks as
schematics (``make strong``, run of 2026-12-25 08:26, outside CI). ss_cold
has the least room: DATA falls 0.25 us before the next bit's centre.
The whole circuit at -10 dBm (``make strong-input``) has not been run to
its end on this design, so the largest input known to decode without error
is -20 dBm, on the analog chain at every corner.

Calibration
-----------

Calibration starts on every rising edge of EN and needs the RF port quiet.
With EN high as the supply comes up, or raised before the power-on hold-off
ends, calibration starts when the hold-off ends, so CAL_DONE rises about
148 us after it (147.2 to 148.0 us after the power-on release on both ramps
at the three corners, por bench, ci run of ba0ac9a, 2026-12-25 22:00,
extracted core with other blocks schematic). ``cal_time`` counts from an EN
rising edge after the hold-off. The sequence below is counted in cycles of the 1 MHz clock from EN
rising.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 54

   * - phase
     - cycles
     - time (us)
     - action
   * - reset release
     - 2
     - 0 to 2
     - EN is synchronised into the logic's reset
   * - start
     - 1
     - 2 to 3
     - gate-resistor bypass and IDAC precharge asserted at its end
   * - WAIT
     - 24
     - 3 to 27
     - bypass and precharge held for 16 cycles in all, then 8 cycles for the
       release kick and REF to settle
   * - sign decision
     - 16
     - 27 to 43
     - magnitude 0, sign from a majority of 5 comparator votes
   * - magnitude trials
     - 5 x 16
     - 43 to 123
     - bits 4 to 0, each kept or cleared by a majority of 5 votes, with the
       quarter unit on the side opposite the sign so that the search rounds
   * - half trial
     - 12
     - 123 to 135
     - the half unit beside the magnitude, kept or cleared by 5 votes, the
       quarter unit still opposite
   * - settle
     - 13
     - 135 to 148
     - final code (search result plus N whole LSBs, saturated at +-31.5)
       applied, quarter unit off
   * - CAL_DONE
     - \-
     - 148
     - CAL_DONE rises, DATA is enabled and the clock stops at the pin

Each vote reads the comparator through a two-stage synchroniser. The votes
of the sign decision and of bits 4 to 2 sample the comparator 10 to 14 us
after the DAC moved, 1 us apart. The steps of bits 1 and 0 (2 and 1 LSB)
settle sooner, so their votes sample at 6, 8, 10, 12 and 14 us, 2 us apart,
which makes them nearly independent at the chain's correlation time of about
2 us. The half trial's votes sample at 6 to 10 us, where its half-LSB step
has settled to about 0.2 mV. The times hold to within one clock period,
depending on the phase of EN against CLK. The simulated ``cal_time`` is in
the table above (wake bench, extracted core with other blocks schematic).

.. figure:: datasheet_calibration.png

   SIG, REF, the signed trim code in LSB (TRIM[5:0] with TRIM_H) and
   CAL_DONE over the first 160 us after EN rising, wake bench at tt with
   THR = 4 (extracted core with other blocks schematic). The start-up swing of SIG and REF from the rail
   runs off the scale. The title names the run.

Receive window
--------------

A calibration holds its threshold for a receive window of 0.1 s: the
``hold_error_p999`` row reads the trip point with the code held over that
window, from 100 us after CAL_DONE at half-decade steps, while the pair's
flicker noise slower than a calibration moves it. After the window, EN is
cycled low and high again to recalibrate (the model bench holds it low for
30 us between calibrations; no transistor run has a second enable), and the
clock must run again until CAL_DONE rises. Each enable costs the
calibration's charge, the ``cal_charge`` row (409 pC at tt in the wake
bench, ci run of 0786f7b, 2026-12-25 05:04, extracted core with other
blocks schematic: 2.77 uA for 148 us, beside the receive current of
2.44 uA). At one enable each 0.1 s that adds about 4 nA to the receive
current. The logic's switching runs in the Icarus bridge and draws no
current in the run, so it is not in the figure.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - row
   * - receive window, code held
     - 0.1 s, then EN cycled
     - ``hold_error_p999``
   * - charge per enable (VDD pin, EN rising to CAL_DONE)
     - ``cal_charge`` in the table above
     - ``cal_charge``
   * - receive current, after CAL_DONE
     - ``idd_rx`` in the table above
     - ``idd_rx``

Over the window the 99.9th percentile of the threshold error stays within
4 mV in the model (``hold_error_p999`` in the table above), 0.80 to
0.85 mV above its figure at CAL_DONE (``cal_error_p999``, model bench, ci
run of ba0ac9a, 2026-12-25 22:00), because the pair's flicker
keeps moving the trip point once the code is held. A shorter window helps
only through the logarithm of its length. The held tail assumes that the
supply and temperature stay as they were at calibration. After a change of
either, EN is cycled to recalibrate.

Threshold error
---------------

The threshold error is the trip point of DATA, as the drop of SIG from its
quiet level, minus N times the LSB measured in the same run, worst of N = 1, 4
and 7. The trim bench runs three calibrations and trip-point ramps in one
ngspice run a mismatch sample.

.. figure:: datasheet_threshold_error.png

   Threshold error of each mismatch sample at each corner, with the 4 mV limit
   of the specification (trim bench, extracted core with other blocks
   schematic). The title names the run.

The trim bench is noiseless, so these figures contain no noise at the
decision.

Search logic
------------

``wurx_ctrl`` goes through the stock OpenROAD flow on sky130_fd_sc_hd
(``make flow``), timed at the slow and fast Liberty corners with a 5 % derate
on a 1 MHz clock. Its setup and hold slack, the routing violations, the derate
applied and the area are the ``flow_`` rows and ``logic_area`` in the table
above (routed logic). The RTL passes a reset test in Icarus with no unknown
output (``logic_reset``).

Drawn core
----------

.. figure:: wurx_core_layout.png

   ``wurx_core`` as drawn: detector pair, loads, trim DAC and dummies
   (layout). It is 23,317 um2 and passes DRC and LVS in the ci run of
   0786f7b, 2026-12-25 05:04.

Area
----

The drawn core's area is its layout's bounding box; every other block is an
estimate from its devices' areas (MOS, poly resistor strips, MIM, the kit's
PNP cells) scaled by the drawn core's ratio of drawn to device area, and the
kit cells at a row density. The total is therefore an estimate too.

.. begin of the area table generated by scripts/area.py, not to be edited by hand

Device area times 4.31, the drawn core's ratio of drawn to device area; kit cells at 70% row density.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - share
     - source
   * - wurx_core
     - 23,317
     - 13.6 %
     - drawn
   * - wurx_input
     - 10,030
     - 5.9 %
     - estimate
   * - wurx_iref
     - 80,484
     - 47.1 %
     - estimate
   * - wurx_bias
     - 939
     - 0.5 %
     - estimate
   * - wurx_gain
     - 28,961
     - 17.0 %
     - estimate
   * - wurx_comp
     - 659
     - 0.4 %
     - estimate
   * - wurx_por
     - 22,501
     - 13.2 %
     - estimate
   * - wurx_analog
     - 123
     - 0.1 %
     - estimate
   * - wurx_top
     - 93
     - 0.1 %
     - estimate
   * - wurx_ctrl (search logic)
     - 3,732
     - 2.2 %
     - estimate
   * - macro total
     - 170,839
     - 100.0 %
     - estimate

.. end of the area table generated by scripts/area.py, not to be edited by hand

Known limits
------------

The open items of the sign-off at the time of the run shown are listed here
with their figures.

- The -50 dBm stretch row is missed at tt with 2 bit errors, because the SIG
  step of 12.9 mV is below the threshold of the datasheet's N = 3 (about
  18.4 mV). N = 2 sits just under the step with no room for the threshold
  error's tail, and it gives extra ones after a -20 dBm burst at ss_cold.
- The decode margin at N = 3 is 2.0 dB at tt and 1.5 dB at ff_hot, against
  an aim of 3 dB (Threshold).
- The noise at SIG in the votes' band (7 kHz to 1 MHz) is 0.68 to 0.69 mV
  rms over the three corners (``vote_noise``, estimate from .noise), against
  an aim of about 0.4 mV; from 10 Hz to 1 MHz it is 0.77 to 0.83 mV
  (``chain_noise``).
- The strong-input bench runs outside CI, because at the converged settings
  a corner takes about 40 minutes.
- The DAC precharge is released 4.2 array time constants (7.8 us) before the
  first MSB vote, not 6. The unit current is then within 0.07 % of final
  (aim 0.2 %).
- The replica-side DAC step reaches 63 % in 2.19 us at tt on the extracted
  core, against an aim of 1.9 us.
- The power-on detector is estimated at 22,500 um2, 13.2 % of the macro's
  estimate (Area), against an aim of about 10 %.
