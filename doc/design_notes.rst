Design notes
============

Each failure met while building the circuit, with its cause and fix. All
were seen in schematic simulations at the corner named, except where the
extracted core is named.

Detector and input network
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - failure
     - cause
     - fix
   * - The detected step at -45 dBm grew from 93 to 341 mV as the time step
       shrank from 72 to 20 ps (tt, core alone), and the gate's mean rose by
       up to 16 mV.
     - With the default reltol of 1e-3, each Newton step may leave 0.1 % of
       the 136 uA carrier current unbalanced at the gate node. The error is
       biased and accumulates on a node held only by 2 Mohm.
     - reltol 1e-4 for every simulation (``[spice] options``). The gate drift
       fell to 36 uV and the step to 50 to 57 mV, in line with a gate driven
       by an ideal source (58 mV). That still read 9 % high; the wake decks
       now run at reltol 1e-5 with ``set xtrtol`` 20 (see Convergence).
   * - The gate bias could not settle within WAIT with a 10 pF coupling
       capacitor.
     - The bias diode carries 0.1 uA, so 12 pF of gate-side capacitance takes
       about 50 us to charge.
     - 1 pF coupling and 1 pF replica gate capacitors, 2 Mohm gate resistors,
       and the gate resistors shorted during WAIT.
   * - Trim range at ss_cold was 170.4 mV against 170 (range bench, first
       cut).
     - The unit sinks carried 5 % less than IDAC/8 at the detector drain
       voltage, so the LSB was 5.6 mV.
     - DAC reference diode units drawn 0.5 um longer than the sinks. The
       range rose to 180 mV at ss_cold.
   * - Threshold error of 3.997 mV in mismatch sample 8 at tt (sign-off run),
       with errors of +3.5 to +4.0 mV at N = 1, 4 and 7 and the search ending
       at code 0.
     - A residual of 0.66 LSB points at the rounding step. The half unit is
       two stacked units, which carry only roughly half a unit and have their
       own mismatch.
     - Each LSB unit is now two equal devices and the half unit is one of
       them: the range bench gives a half-unit ratio of 0.496 to 0.502 at
       every corner, and ``make dac-mismatch`` 1.012 with a sigma of 0.015
       (30 samples, tt).
   * - Carrier accuracy costs time: at 22 points a cycle the amplitude was
       10 % low.
     - Trapezoidal integration of the 868 MHz tank with automatic steps.
     - Accepted as a conservative error (the step is under-estimated). The
       wake deck leaves the step to the truncation-error control.
   * - The -50 dBm pattern (wake50, tt, sign-off run) decoded with 2 bit
       errors.
     - The SIG step of 26.7 mV is close to the bench's threshold of N = 4,
       about 24 mV (first circuit; 21.3 mV with the extracted core).
     - Open. The stretch row is printed as missed and listed in the pending
       list; the datasheet gives the bit error rate against input power for
       N = 1 to 7 at every corner (model). With the quieter front end the
       step is 13.0 mV (wake50, tt, run of 2026-12-24 17:01).
   * - The tank peaked at 858.8 MHz at tt with the extracted core, 6.34
       times the source voltage on the gate at 868 MHz and S11 of -4.9 dB.
     - The off-chip parts were chosen for the schematic core; the drawn
       wiring adds about 15 fF on the RF gate.
     - ``make match-tune`` sweeps both parts on the extracted RFIN load for
       the largest gate voltage at 868 MHz: 0.185 pF and 76.4 nH, 7.06
       times the source voltage and S11 of -12.1 dB at tt. One copy of the
       network (``benches/port_network.inc``) serves every bench. With the
       quieter front end (62.5 kohm, pair of twice the gate area) the same
       sweep, starting at 40 nH, gives 0.211 pF and 67.2 nH: 6.13 times and
       S11 of -12.9 dB at tt (run of 2026-12-24 17:01).
   * - At -20 dBm each one was followed by a false one (tt, header's
       tolerance, 2 Mohm gate resistors).
     - The strongly driven detector pushed the RF gate's mean about 20 mV
       up, which leaked back through 2.4 Mohm, so SIG stayed low 7 to 8 us
       into the next bit.
     - Gate resistors of 0.25 Mohm. ``make strong-input`` decodes 01100000
       at -20 dBm without error: the gate's mean is 2.9 mV up 0.5 us after
       the burst, and DATA falls 4.53 us after it, 0.47 us before the next
       bit's centre; SIG's own pole from 0 V now sets the recovery.
   * - With the quieter front end (62.5 kohm gate resistors, pair of twice
       the gate area) -20 dBm at tt gave one extra one: DATA fell 5.1 us
       after the burst, 0.1 us after the next bit's centre (``make
       strong-input``, run of 2026-12-24 17:01).
     - REF rose about 100 mV during the burst and was still 8 mV above its
       quiet level at that centre, with SIG 12 mV below its own, so the
       difference stayed under the N = 4 threshold. The replica's gate
       shares IDET with the RF gate, now through a quarter of the
       resistance, so more of the strong carrier reaches the bias node.
     - The two repairs below. Neither a larger replica-side resistor nor a
       separate bias device for the replica gate was tried, because either
       leaves the bias noise on one gate alone (review H3).
   * - In a study deck of the analog chain at -20 dBm (20 us of carrier, tt,
       schematic, reltol 1e-5 with trtol 20, run of 2026-12-25) REF rose
       153 mV in the burst, and SIG - REF took 4.62 us after it to come
       within 4 LSB.
     - The carrier that leaks through the RF gate resistor rides on IDET,
       whose only capacitance was its own devices', and the bias diode
       rectifies it: IDET fell 8.3 mV and the replica gate 10.8 mV, so the
       replica current fell and REF rose.
     - A 1 pF MIM capacitor from IDET to VSS shunts the carrier (367 ohm at
       868 MHz against the 62.5 kohm resistor). IDET then stays within
       0.01 mV in the burst and REF moves at most 12.7 mV (same deck); 4 pF
       gave 9.3 mV. The capacitor draws no current and closes no loop. IDET
       settles within 0.1 mV of its final level 20.7, 26.3 and 21.8 us after
       EN at tt, ss_cold and ff_hot (clamp bench, schematic), before the
       first sign vote at 35 us.
   * - In the same deck SIG sat at -0.03 V in the burst and took 3.42 us
       after it to come within 4 LSB of its quiet level.
     - The pair can sink about 30 uA at -20 dBm, and SIG recovers from 0 V
       through R_L C_S alone.
     - A native NMOS (nfet_05v0_nvt w 1 l 4.8) from VDD to SIG with its gate
       on REF. Its level, where it carries as much of a bench sink as R_L
       does, is 382.7, 397.3 and 352.5 mV below the quiet level at tt,
       ss_cold and ff_hot, and it draws 2.8, 1.7 and 16.4 pA with the port
       quiet (clamp bench, schematic). At l 5 the level was 400.0 mV at
       ss_cold. It cannot hold SIG at its level against 30 uA, but once the
       burst ends it recharges C_S from the floor within a few hundred
       nanoseconds: SIG came within 4 LSB 1.54 us after the burst (clamp
       alone, same deck). The clamp takes 0.7 % of the SIG-side DAC's reach
       at 31 LSB (lsb_sig 6.096 against 6.138 mV, model bench at tt).
   * - At the header's reltol 1e-4 the same deck read IDET 2.8 mV up and REF
       49 mV down in the burst, with the clamp and the capacitor in, and
       SIG - REF came within 4 LSB in 2.68 us against 2.98 us at reltol 1e-5
       (trtol 20).
     - Newton's current tolerance on IDET's high-impedance node, as for the
       RF gate at -45 dBm (Convergence), with a carrier current about 18
       times larger.
     - The strong bench runs at the wake settings. It then costs about half
       an hour a corner, and signoff starts the project's rows after the
       locked ones, so it would end CI near 65 minutes: it runs outside CI
       (``make strong``).

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - failure
     - cause
     - fix
   * - Comparator output inverter sat mid-rail for 18 us at 12 uA on a slow
       ramp.
     - First-stage gain of 23 with a short low-Vt pair.
     - Both inverters current-starved from the bias mirrors, longer pair.
   * - Gain fell 10 % at high input common mode.
     - Tail current rose 12 % with its drain voltage at L 2 um.
     - Tail and bias devices at L 8 um.
   * - Comparator PMOS pair out of headroom at ss_cold.
     - Gain-stage output common mode near VDD - 0.5 V.
     - Shared 0.33 Mohm in the gain-stage loads, 0.1 V lower output common
       mode.
   * - Chain delay 1.0 to 1.2 us, above the 1 us aim.
     - The figure counted the detector's own 1 us signal pole, which a
       1 mV overdrive crosses in about 0.7 us.
     - The noise bench drives SIG through 10 kohm with 1 mV either side of
       the trip point and prints chain_delay_us, the worse edge: 0.39 us at
       tt, 0.38 us at ss_cold and 0.60 us at ff_hot (schematic). With the
       detector's source kept it gives 1.28 and 1.44 us at tt from the
       source step. Met, with row chain_delay at 1 us.
   * - No room above Vbe plus Vgs in the reference.
     - Long-channel pfet_01v8 has a threshold near 0.9 V.
     - Low-Vt mirrors and low-Vt NMOS pair.
   * - Mirrors of single wide devices were 20 % off.
     - Model binning by width.
     - Repeated w 1 um, l 8 um units.
   * - IDET moved 3.4 % over supply.
     - DIBL of the pair and channel-length modulation of p1.
     - NMOS cascodes and a wide p1 cascode.
   * - IDAC x R rose 2.7 % at ff and 70 C.
     - A low-voltage cascode on the diode side went into triode.
     - Plain diodes, output cascodes biased from a stacked copy.
   * - Reference start-up stuck near zero.
     - The cascode bias floated high with its sink off.
     - The core no longer depends on it; a kick on the PMOS gate starts it.
   * - Across 8 mismatch samples the DAC reference moved -14 % to +1 %.
     - Weak-inversion PMOS mirror units.
     - Mirror units of w 1.5 um l 12 um and w 2.5 um l 20 um: -7.56 % to
       +4.79 % over 30 samples (``make dac-mismatch``, tt), start-up 14.6 us
       at ss_cold. Larger units broke start-up: w 2 um l 16 um gave 24 to
       27 us, w 1.75 um l 14 um 18 to 19 us, a w 8 um l 16 um pair 18.6 us,
       four times the CTAT mirror 58 us.
   * - A supply-level power-on detector released at 1.45 V (tt), 1.02 V
       (ff_hot) and not at all on a 1.62 V ramp (ss_cold).
     - The spread of Vth_p + Vth_n is wider than the supply window.
     - ``wurx_por`` compares the currents of 4 and 96 pnp emitters fed from
       VDD through res_high_po, a level of Vbe plus about 18 delta-Vbe:
       1.49 V at tt, 1.48 V at ss_cold, 1.51 V at ff_hot (DC), 1.46 to
       1.55 V over 8 mismatch samples. A PTAT current on a 7.7 pF MIM gives
       the hold-off, 1.2 to 2.2 ms. It draws 23 to 48 nA. Its 109 resistor
       pieces and 109 emitters make it the largest block, and they slow
       every whole-chain bench.
   * - The power-on detector was the largest block by far (about 0.3 mm2
       drawn) and made every whole-circuit carrier microsecond about 30 %
       dearer.
     - A divider of 207 mm of res_high_po and 100 emitters held the level
       with the supply on all the time, and 7.7 pF of MIM the hold-off.
     - A level cell of three emitters (one small, two large) and 4.1 Mohm,
       fed through a PMOS that the released output turns off; a comparator
       of long pairs; a 2 pF hold-off charged at about 1 nA and latched once
       past the inverter threshold; a peak-hold PMOS on 0.2 pF that clears
       the latch when VDD falls about an LVT threshold below its peak. The
       por bench at ss_cold (schematic, extracted core) gave a release at
       1.487 V, a hold-off of 1.73 ms, 5.9 nA after release and a trip
       shift of 4e-6 LSB, in 10.8 minutes against 19 to 24 before. Mismatch
       of the new level has not been run. The area estimate is 22,100 um2,
       13 % of the macro's (``make area``). The wake deck to the first
       carrier (260 us) and 4 us into it took 96.6 s and 574 s at tt with
       the header's former settings, 119 s a carrier microsecond against
       176 s with the former detector (both with 7 to 8 runs on the 8
       cores).

Trim DAC and drawn core
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - failure
     - cause
     - fix
   * - With a bank of 32 unit devices on IDAC the extracted core reached
       only 164.9 mV at ss_cold (core_range; 174.6 mV at tt).
     - An LSB of 5.6 mV at tt, 8 % under the 6.1 mV aim, with the bank of
       32 devices of w 2 um l 20 um.
     - 15 devices of w 2 um l 10 um, each 1.94 unit devices within 1 % at
       every corner: core_range 182.6 mV at ss_cold.
   * - IDAC's time constant with the array is 7.8 us at every corner, so the
       precharge ends 4.2 tau before the first MSB vote, not 6.
     - About 13 pF of array gate with its wiring, on a 68 nA reference.
     - Precharge to within 1.4 to 8.4 % of the final current, which leaves
       0.01 to 0.06 % at the first MSB vote (startup, every corner). Open
       for the 6 tau. A 1.5 times reference (6 and 6 mirror units, bank of
       22.5 diodes) gave 5.7 us and 5.8 tau, with start-up 16.5 us at tt.
       WAIT 30 cycles with an 8-cycle precharge gave 6.1 tau at tt and 6.0
       at ss_cold, but left the array 49 % short at ss_cold and the error at
       the vote at 0.10 %. Both together gave 6.7 to 6.9 tau with start-up
       19.7 us at ss_cold (limit 20 us) and cal_done at 145 us in the logic
       bench (startup, tt and ss_cold, extracted array). None was kept,
       since each spends the start-up, supply or cal_time margin for an
       error that is already 0.01 to 0.06 % against 0.2 %.
   * - The replica-side DAC step reached 63 % in 3.5 to 3.9 us on the
       extracted core (range, every corner), and IDAC dipped 1.7 mV when 31
       units switched.
     - The 1 pF replica filter capacitor loaded the replica drain through
       R_L, and 179 fF of wiring coupled the unit drains to IDAC.
     - Filter capacitor 0.3 pF, the unit drains routed in metal3 under a VSS
       metal2 plane, IDAC collected above the array, and the metal1 over
       the units' drain contacts removed: 6.6 fF in all to IDAC, 2.19 us at
       tt. Open against the 1.9 us of the plan. A 0.35 pF replica drain
       capacitor gave 1.72, 1.77 and 1.68 us at tt, ss_cold and ff_hot,
       0.2 pF gave 1.54 us, and a 0.15 pF filter capacitor 1.89 us at tt
       (range, extracted core). They raised the chain noise at tt
       (noise_chain) from 1086 to 1109, 1126 and 1095 uV, because the replica
       drain pole also sets the noise band at REF. None was kept. The trim
       bench meets threshold_error with the present 2.15 us, because each
       vote comes 10 us after the DAC moves.
   * - The chain's noise at SIG is 1.43 mV rms from 10 Hz to 1 MHz at tt
       (noise_chain, estimate from .noise, with the 1 pF replica filter
       capacitor; 1.45 mV with 0.3 pF in the sign-off run), against the
       0.95 mV left in the threshold budget after rounding.
     - The gate resistors' kT/C on the 1 pF coupling and replica gate
       capacitors (about 1.0 mV at SIG through the pair's gain of 19), and
       the flicker noise of the w 5 um l 1 um pair halves (about 0.7 mV).
     - 10 pF gate capacitors gave 0.97 mV in the same bench but need a gate
       precharge, because the 0.1 uA bias diode charges 20 pF in about
       90 us. Gate resistors of 0.25 Mohm gave 1.04 to 1.12 mV; 62.5 kohm
       with pair halves of w 7 l 1.4 (twice the gate area, bias diode w 3.15
       l 1.4) give 0.78 to 0.83 mV over the three corners (noise_chain,
       extracted core, runs of 2026-12-24), under the 0.95 mV. In the votes'
       band (7 kHz to 1 MHz, ``vote_noise``) that is 0.68 to 0.70 mV,
       against about 0.4 mV: open (Threshold budget).
   * - The SIG step at -45 dBm fell from 67.6 mV (first circuit) to 48.9 mV
       at tt in the sign-off run with the extracted core (wake), against a
       threshold of about 24.7 mV at N = 4.
     - Not yet confirmed by a rerun. The extracted core adds 15 fF of wiring
       on the RF gate, next to the 200 fF pad and about 40 fF of gate; with a
       tank Q of 30 that shifts the resonance by about one bandwidth, and the
       step goes as the square of the gate amplitude.
     - The off-chip network was retuned on the extracted RFIN load (see
       Detector and input network): the wake step at tt is 52.8 mV in the ci
       run of 78114d5, at the converged wake settings.
   * - A quarter unit as a stack of two unit devices (w 2 l 20) carried
       0.539, 0.533 and 0.546 of a unit device at tt, ss and ff, 7 to 9 %
       above a quarter LSB, close to the +-10 % it may miss by. A single
       device of half the width carried 0.440, 0.420 and 0.456 (DC operating
       points on a bank fed 64 nA, schematic, 2026-12-25).
     - The stack's lower device works at about 20 mV of drain voltage, where
       the kit's model gives more current than the series law of two equal
       long devices. The narrow device loses threshold voltage to its width.
     - The stack's lower device at w 1.8: 0.507, 0.500 and 0.516 of a unit
       device at tt, ss and ff. The range bench reads a quarter-unit ratio
       of 0.2545 of the LSB on both sides at tt (schematic core).

Threshold budget
----------------

The threshold error is judged as a tail, the 99.9th percentile over many
calibrations, because a part whose offset sits a distance d from a rounding
edge ends at the rounding step plus d once noise flips the vote that decides
between the two codes. The code counts half LSBs, so rounding alone stays
within a quarter LSB, about 1.6 mV, where whole-LSB codes took 3.1 mV of the
4 mV. The rest goes to four terms:

.. list-table::
   :header-rows: 1

   * - term
     - measured by
     - figure
   * - static errors (unit, half-unit and quarter-unit mismatch, settling at
       the votes, comparator trip spread)
     - trim, 24 runs with mismatch, extracted core; the model draws each
       part's unit, half and quarter currents (below)
     - noiseless in trim: at most 1.70 mV (ff_hot sample 3, ci run of
       0786f7b), against 2.95 mV with whole-LSB codes
   * - noise at the deciding vote (flicker faster than a calibration, white
       noise of the gate networks and the pair)
     - ``cal_error_p999``, 1,200 modelled calibrations a corner
     - 3.13 mV at tt, 2.84 at ss_cold, 2.83 at ff_hot (model bench on the
       extracted core, ci run of 0786f7b)
   * - drift of the trip point after CAL_DONE (flicker below 7.2 kHz)
     - ``hold_error_p999``, the same calibrations held for 0.1 s
     - 3.58, 3.35 and 3.37 mV (same run)

Each modelled calibration is a part of its own. Bit k's current is drawn
with a relative sigma of 0.989 % / sqrt(2^k), the half unit with 1.53 % and
the quarter unit with 1.17 % (``make dac-mismatch``, 30 samples, tt,
schematic core, run of 2026-12-25; LSB-unit sigma 0.99 %, half-unit ratio
1.012 and quarter-unit ratio 0.990 of their nominal shares of the array's
mean unit). N = 1, 4 and 7 come in turn, so codes that cross zero move
bit 1, bit 0 and the half unit to the other side and count their errors
twice.

In a binary search each quarter-point edge is the comparison level of one
trial: the half trial decides half of the edges, bit 0 a quarter, bit 1 an
eighth and so on. Bits 1 and 0 step by 2 and 1 LSB and settle sooner than
the large trials, so their votes sample 6 to 14 us after the step, 2 us
apart, nearly independent at the chain's correlation time of about 2 us.
The half trial has 12 cycles and samples at 6 to 10 us. Noise slower than a
calibration (148 us, 7.2 kHz) is nulled with the offset at CAL_DONE but
then moves the trip point; the model splits its flicker sections there.
From 1,200 calibrations the 99.9th percentile lies between the largest and
the second largest error, so it scatters with the seeds: three other sets
of noise, offset and mismatch seeds at tt gave 2.72, 2.75 and 2.69 mV at
CAL_DONE and 3.58, 3.70 and 3.36 mV held (model bench, schematic core,
``signoff sim`` runs of 2026-12-25, scratch copies of the seeds).

Vote schedules tried with the half-LSB code (model bench, schematic core,
``signoff sim`` runs of 2026-12-25, scratch copies of the logic):

.. list-table::
   :header-rows: 1

   * - schedule
     - cal_error_p999
     - hold_error_p999 (0.1 s)
   * - bits 1 and 0 at 6 to 14 us, 2 us apart, the half trial at 6 to
       10 us (the product)
     - 3.13, 2.90, 2.83 mV (tt, ss_cold, ff_hot)
     - 3.58, 3.35, 3.37 mV
   * - every trial of 16 cycles at 10 to 14 us, 1 us apart, the half trial
       at 6 to 10 us
     - 3.13 mV (tt)
     - 3.58 mV
   * - the product with the half trial at 2 to 10 us, 2 us apart
     - 2.90, 2.85, 2.83 mV
     - 3.56, 3.35, 3.70 mV

The spread votes of bits 1 and 0 leave the tail where it was at tt, because
its largest errors came from edges that other trials decide; they are kept,
since they cost nothing in time. Half-trial votes from 2 us see about
1.3 mV of the half step still settling (tau_ref near 2.2 us) and moved the
held tail at ff_hot up by 0.3 mV, so the half trial keeps its votes from
6 us.

Before the half-LSB code, with whole-LSB codes, the two rows missed at
every corner (4.10 to 4.25 mV and 4.99 to 5.25 mV in the ci run of
f4caac9). Attempts then, all at tt in the model with 1,200 calibrations
unless named:

.. list-table::
   :header-rows: 1

   * - attempt
     - cal_error_p999
     - hold_error_p999 (0.1 s)
   * - 0.25 Mohm gate resistors, pair halves w 5 l 1 (model bench, runs of
       2026-12-24 14:17)
     - 4.47 mV
     - 5.66 mV
   * - 1: votes 2 us apart (ticks 7 to 15), a scratch copy of the logic, same
       front end
     - 4.54 mV
     - 5.51 mV
   * - 2: 62.5 kohm gate resistors, pair halves w 7 l 1.4 with the bias
       diode at w 3.15 l 1.4, network retuned (the product; model bench,
       ``signoff sim`` run of 2026-12-24 16:42)
     - 4.17 mV
     - 5.25 mV
   * - 3: white power x 0.55, flicker x 0.25 on the 0.25 Mohm fit, the
       expected effect of a pair of four times the gate area (1,000
       calibrations)
     - 3.79 mV
     - 4.28 mV
   * - the product held for 10 ms and for 1 ms instead of 0.1 s (fresh noise
       draws)
     - 4.51 and 4.14 mV
     - 5.29 and 4.69 mV

Spreading every trial's votes then let the first votes of the large trials
see the DAC step still settling, which cost what the averaging gained. The
quieter front end gives vote_noise of 0.68 to 0.70 mV and drift_noise
(1 Hz to 1 kHz) of 0.32 to 0.39 mV over the three corners (noise_chain,
extracted core), a gate gain of 6.13 against 7.06 (match, tt) and so about
three quarters of the step. A pair of four times the gate area halves the
flicker but keeps 0.57 to 0.61 of the step. The pair's channel noise
(0.41 mV between 7 kHz and 1 MHz, set by the 0.7 V load drop on the 0.7 pF
signal pole) and the rest of the chain leave a floor near 0.47 mV with no
gate-resistor and no flicker noise, so no noise cut within reach closed the
rows while rounding took 3.1 mV; the half-LSB code halved the rounding
instead.

Model
-----

The real-number model (``model/wurx_model.sv``) takes every parameter from
block runs at the corner made by ``scripts/model_bench.py``. The detector's
law was first taken from three DC points 2 mV apart on the gate, read at SIG.
That gave n = 2.25 and I0 = 0.72 uA at tt, and a model step of 33.8 mV
against 56.8 mV from the transistors (40.6 %). The curvature over 4 mV is a
1 % effect, so the fit was set by the load's own nonlinearity. The law now
comes from the drain current of a second detector pair with its own supply
and SIG held at its quiet level, fitted as a line of ln I_D over the gate
swing that the carrier gives (about 22 mV). At tt this gives n = 1.66 and
I0 = 0.533 uA. The device sits in moderate inversion, so n is the same
within 0.2 % for fits over 5, 10 and 22 mV.

In the sign-off the command benches run with ngspice's HSPICE compatibility
mode (``ngbehavior=hsa``). In that mode every point of a dc sweep in the
model's block deck converged only through gmin stepping, and the deck took
more than ten minutes against 35 s without it. The law sweep now uses 10 nA
steps, and the comparator's trip point for the noise run is found by 14
bisection steps on ``op``. The deck then takes 87 s.

The comparison transient did not settle with its time step at the header's
tolerances (reltol 1e-4, vntol 1 uV). The same deck (core extracted, input
network, references and the gain stage, -45 dBm, no HSPICE mode), run for
1.2 us at largest steps of 24, 12, 6 and 3 ps, gave a SIG drop after 1 us of
carrier of 23.8, 26.0, 28.2 and 29.8 mV. The RF gate's amplitude settled
(22.05, 22.44, 22.55 and 22.59 mV, against 22.54 mV from AC), but the gate's
mean rose above the bias node by 0.01, 0.20, 0.48 and 0.70 mV. That node has
no DC path but the 2 Mohm gate resistor, and the kit models carry no gate
current (igcmod and igbmod are 0). With Gear integration at 12 ps the shift
was 0.34 mV, and with ngspice's device bypass (``.option bypass=1``, 12 ps,
1.2 us) 1.35 mV against 0.24 mV, with a SIG drop of 32.5 against 26.0 mV.
Two attempts on the model's law (above) left 18.9 % at tt and 21.9 % at
ss_cold, the gap being this rise of the gate's mean (about 0.8 mV after 6 us,
times g_m R_L = 15.4).

The third attempt found the cause: Newton's tolerances. Each time step
converges to within reltol times the node voltage plus vntol, about 50 uV at
the gate, and a one-sided residual at a node held only by 2 Mohm adds up over
the steps, so it grows as the step shrinks. Over 0.7 us at tt (12 ps, references
held) the header's tolerances gave a SIG drop of 15.15 mV and a gate rise of
+0.144 mV; reltol 1e-5 with vntol 10 nV gave 14.50 mV and -0.034 mV, and
reltol 1e-6 with vntol 1 nV 14.52 mV and -0.054 mV. At reltol 1e-5 and
vntol 10 nV, halving the step to 6 ps moved the SIG drop by 0.9 % (14.64 mV),
and over the whole 6.2 us the bench's step from 42.25 mV at 12 ps to 43.00 mV
at 6 ps (1.8 %, tt, references held, one run outside CI), inside the 2 % of
review D4. The comparison transient now sets these two
tolerances for itself (tighter than the header's, so no limit is eased); it
costs about 23 % more time. The model bench at the three corners
(``signoff sim``, 12 ps, extracted core, runs of 2026-12-23 21:00) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - model step
     - transistor step
     - step error
     - gate amplitude, transient against AC
   * - tt
     - 46.0 mV
     - 42.3 mV
     - 9.0 %
     - 22.42 against 22.54 mV
   * - ss_cold
     - 45.2 mV
     - 41.2 mV
     - 9.6 %
     - 21.39 against 21.53 mV
   * - ff_hot
     - 43.6 mV
     - 40.7 mV
     - 7.0 %
     - 23.24 against 23.34 mV

The model then read 7 to 10 % high. The earlier runs at the header's
tolerances gave transistor steps of 56.8, 57.8 and 43.7 mV. With the
retuned network and 0.25 Mohm gate resistors the agreement bench gives 5.5
to 6.6 % (ci run of 78114d5), and with 62.5 kohm and the pair of twice the
gate area 6.2 to 6.6 % (ci run of 82159e2, 2026-12-24 19:06); the wake decks run at converged settings
(see Convergence).

The model's noise at SIG is (W + A/f)/(1 + (f/fc)^2), fitted in log to the
.noise density of the whole chain at the corner (10 Hz to 1 MHz). At tt the
fit gives W = 3.16e-12 V2/Hz, A = 1.72e-8 V2 and fc = 94.3 kHz within 0.72 dB
rms (0.70 dB at ss_cold, 0.79 dB at ff_hot; ci run of 82159e2, 2026-12-24 19:06); with the former
0.25 Mohm front end it gave 6.18e-12, 3.10e-8 and 79.5 kHz. The white part is
one first-order source at fc, and the flicker part is a sum of first-order
sections three a decade from a hundredth of the receive window's inverse up to
fc, each carrying A ln(10)/3, so that their sum is A/f. Each section is
advanced exactly and held between updates for a power-of-two count of 50 ns
steps within 0.05 rad of its corner, so the slow ones cost almost nothing;
a run of 0.4 s read back the fitted density within about 1 dB from 30 Hz to
1 MHz. Before that, every section was stepped at each 50 ns step
(those below 1 kHz once a microsecond), and the bench took about 14 minutes a
corner, which with the model fault's reruns took the clean-clone CI to
84 minutes; held sections take 1,200 calibrations in about 70 s against
270 s. Each judged calibration starts from
a fresh offset and fresh noise states; without noise its trip error equals a
Python rendering of the search rule (test).

The model bench runs of 2026-12-23 gave no missed bit in 20,000 bits at
-45 dBm and no false one in 20,000 quiet bit slots at any corner, with the
former single first-order noise source (1.32 mV rms, median frequency 35 kHz
at tt). With the fitted white and flicker noise the run of 2026-12-24 14:17
at tt gave the same (0 of 20,000 each), as does ci run of 82159e2, 2026-12-24 19:06 at every corner. The
wake bench's SIG step (41.3 mV at tt, ci run of 82159e2, 2026-12-24 19:06) is above the N = 4
threshold. It carries the
calibrated code and reads the step 5 to 9.5 us into a bit at the wake
settings of Convergence.

The references (``wurx_iref``, ``wurx_bias``) only feed DC currents to the
compared core, and the comparison transient now holds those currents at the
values of an operating point of the same circuit with the references on
transistors, read through meter sources in the same bench run. Over 1.2 us at
tt the two forms gave the same SIG drop (25.988 and 25.986 mV) and the same
rise of the gate's mean (0.235 mV), and the held form took 92 s against
146 s; over the whole 6.2 us the transistor step moved from 56.791 to
56.779 mV and the model bench from 16.4 to 9.7 minutes (``signoff sim``, tt,
one run on a free core, both at the header's tolerances). With the tighter
tolerances the bench took 10.3 minutes at tt, with the three corners and one
other run sharing the cores.

The detector's rise drove SIG through a linear load, so at -40 dBm and above
the model put SIG far below 0 V and recovered from there, giving extra ones
at N = 1 and 2 that the circuit does not make. The model now maps the
detector's rise and the DAC's current to a drop through a floor law: a DC run
of the second pair sinks up to 60 uA at SIG, through R_L and the clamp, down
to SIG at 0 V. The signal pole over each step is C_S over the law's chord
conductance, so the clamp recharges SIG fast after a burst and the pole is
tau_sig near the quiet level. Once the clamp was in, the detector-law deck
stopped with a drain current that was not positive: a low gate lifted REF,
and the clamp, on the main supply, fed the held SIG. The clamp now has its
own supply in that deck and its current is counted back into the drain
current. At tt the model's -45 dBm figures moved by under 0.1 %
(step 43.24 against 43.27 mV, tails unchanged).

The model's REF stays at its quiet level in a strong burst, and the circuit's
IDET moves SIG and REF together after it (a 1 to 3 mV common bump over a few
microseconds). At ss_cold the model gives extra ones after the -20 dBm run of
two ones at N = 2 (449 of 2,000 bits, margin bench, extracted core, run of
2026-12-25), where the transistor study deck brings SIG - REF within 2 LSB
3.88 us after the burst, before the next bit's centre (at reltol 1e-4,
which reads the recovery about 10 % short). The datasheet's rule
takes the model's answer, N = 3.

Temperature hold
----------------

The calibration is done once, at enable, and its code is then held while the
temperature may move. ``make temperature-hold`` finds the code that the
search rounds to at 27 C (from the offset and LSB of the same sample, to the
nearest half LSB), holds it with N = 4, and measures the trip point of the
comparator at 7 C, 27 C and 47 C in one ngspice run, so the mismatch draw
stays the same. The search itself is not run in this bench; its rounding is
taken from the logic's rule. With whole-LSB codes and the former front end,
8 samples at tt gave a threshold error of 0.38 to 2.14 mV at the worst of
the three temperatures, moving by at most 0.56 mV from its value at 27 C
(schematic blocks around the extracted core).

With the half-LSB code the bench's first sample gave 3.98 mV at 27 C
itself, where a quarter LSB (1.6 mV) was due. The bench rounded SIG - REF
alone, while the search runs through the chain and so also nulls the gain
stage's and comparator's offset, 4.17 mV at SIG in that sample; with
whole-LSB codes the same omission had been hidden in the larger rounding.
The bench now takes that offset from the held code's trip point at 27 C
(the trip point's drop less SIG - REF at the same code) and, where the
counted offset moves the searched code, runs the hold again with the
corrected code. The 8 samples at tt then gave 0.11 to 2.23 mV at the worst
of the three temperatures, moving by at most 0.41 mV from the value at
27 C, with held codes from 1.5 to 8.5 LSB (``make temperature-hold``, run of
2026-12-25 09:19 on the landed design with the clamp and the IDET capacitor,
schematic blocks around the extracted core).

Crossings
---------

Each block's shortest bench (range, startup, noise, noise_chain) was run
once at six crossings beyond the sign-off corners with ``make crossings``
(schematic blocks around the extracted core), last on the landed design with
the clamp and the IDET capacitor (runs of 2026-12-25 09:20). Every row of
these benches held (chain_delay 0.35 to 0.68 us). Noise columns are
estimates from .noise at SIG, 10 Hz to 1 MHz and 7 kHz to 1 MHz. Two printed
figures missed their aim, and both are listed here rather than mended: the
unit-current error at the first MSB vote (review D1, aim 0.2 %) and the
replica-side settling (review R6, aim 1.9 us). The vote noise is above its
aim of about 0.4 mV everywhere (Threshold budget). The clamp costs trim
reach hot at the low supply: at ff, 70 C, 1.62 V the reach is 170.8 mV
against 185.8 mV before the clamp, and at ss, 70 C, 1.62 V 176.6 against
184.2 mV. There the quiet SIG sits lowest, the clamp's body effect is least
and its level closest, and at 31 LSB on the SIG side it carries a few
percent of the DAC's current. The sign-off corners keep 186 mV or more.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 11 12 12 11 12

   * - crossing
     - trim reach, mV
     - LSB, mV
     - startup, us
     - IDAC error at MSB vote, %
     - tau_ref, us
     - chain noise, uV
     - vote noise, uV
   * - ss, 0 C, 1.98 V
     - 194.0
     - 6.37
     - 14.3
     - 0.07
     - 2.32 (missed)
     - 879
     - 730
   * - ss, 70 C, 1.62 V
     - 176.6
     - 6.05
     - 15.5
     - -0.44 (missed)
     - 2.96 (missed)
     - 818
     - 690
   * - ff, 70 C, 1.62 V
     - 170.8
     - 6.08
     - 8.3
     - 0.01
     - 2.09 (missed)
     - 736
     - 643
   * - ff, 0 C, 1.98 V
     - 195.4
     - 6.42
     - 9.3
     - 0.08
     - 1.62
     - 780
     - 671
   * - ff, 70 C, 1.98 V, res and cap high
     - 184.5
     - 6.29
     - 16.1
     - 0.31 (missed)
     - 3.20 (missed)
     - 876
     - 733
   * - ss, 0 C, 1.62 V, res and cap low
     - 187.0
     - 6.14
     - 12.6
     - -0.01
     - 1.42
     - 732
     - 634

The first run of the startup bench at ss, 0 C, 1.98 V gave 127 us: the
current of the reference's own case left the 1 % band at 132 us, when the
bench's array case switched EN off on the same 10 ohm supply. The array
case now has its own supply, and the crossing gives 14.3 us.

Convergence
-----------

``make convergence`` runs the agreement circuit (extracted core with its
input network and the retuned off-chip parts, references held at their
operating-point currents, -45 dBm from 0.21 us) at tt and reads the SIG step
over 5.7 to 6.2 us against the quiet level. The gate rise is the RF gate's
mean above IDET, and the IDET column IDET's own movement, both over whole
carrier cycles. The reference is reltol 1e-6 with a largest step of 6 ps.
The table is the run of 2026-12-25 on the landed design (clamp and IDET
capacitor in the input network, 62.5 kohm gate resistors, extracted core
with the other blocks schematic), all fifteen runs in one bench run with
seven at a time and other runs sharing the cores, so the cpu seconds are
those of a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 11 11 11 11 11

   * - run (reltol, trtol, largest step)
     - SIG step (mV)
     - error
     - gate rise (mV)
     - IDET move (mV)
     - gate ampl. (mV)
     - points a carrier us
     - cpu s
   * - 1e-6, 7, 6 ps (reference)
     - 41.909
     - 0
     - -0.0003
     - -0.0048
     - 21.746
     - 168,610
     - 1041
   * - 1e-6, 7, 12 ps
     - 41.910
     - +0.00 %
     - -0.0003
     - -0.0047
     - 21.741
     - 95,481
     - 626
   * - 1e-6, 7, 20 ps
     - 41.927
     - +0.04 %
     - -0.0002
     - -0.0042
     - 21.734
     - 82,300
     - 633
   * - 1e-6, 7, 30 ps
     - 41.927
     - +0.04 %
     - -0.0002
     - -0.0042
     - 21.734
     - 82,300
     - 632
   * - 1e-5, 7, 12 ps (the agreement bench)
     - 41.946
     - +0.09 %
     - +0.0000
     - -0.0027
     - 21.739
     - 83,334
     - 518
   * - 1e-4, 7, 12 ps
     - 46.287
     - +10.45 %
     - +0.0328
     - +0.2173
     - 21.738
     - 83,334
     - 471
   * - 1e-4, 1, 200 ns (the former wake settings)
     - 45.361
     - +8.24 %
     - +0.0282
     - +0.1862
     - 21.580
     - 33,490
     - 227
   * - 1e-4, 3, 200 ns
     - 42.289
     - +0.91 %
     - +0.0140
     - +0.0921
     - 21.165
     - 22,658
     - 163
   * - 1e-4, 7, 200 ns
     - 38.733
     - -7.58 %
     - +0.0128
     - +0.0837
     - 20.136
     - 16,300
     - 135
   * - 3e-5, 1, 200 ns
     - 43.225
     - +3.14 %
     - +0.0099
     - +0.0638
     - 21.698
     - 50,646
     - 370
   * - 1e-5, 7, 200 ns
     - 41.782
     - -0.30 %
     - -0.0001
     - -0.0034
     - 21.638
     - 38,091
     - 307
   * - 1e-5, 10, 200 ns
     - 41.641
     - -0.64 %
     - -0.0001
     - -0.0037
     - 21.582
     - 33,488
     - 267
   * - 1e-5, 10, 200 ns, vntol 1 uV
     - 41.641
     - -0.64 %
     - -0.0001
     - -0.0037
     - 21.582
     - 33,488
     - 254
   * - 1e-5, 15, 200 ns
     - 41.400
     - -1.21 %
     - -0.0001
     - -0.0033
     - 21.491
     - 29,093
     - 225
   * - 1e-5, 20, 200 ns (the wake and strong settings)
     - 41.118
     - -1.89 %
     - -0.0002
     - -0.0038
     - 21.398
     - 26,349
     - 203

The time step alone moves the step by under 0.05 % between 6 and 30 ps. At
reltol 1e-4 the step reads 10.4 % high with a 12 ps step and 8.2 % high at
the former wake settings, with IDET 0.19 to 0.22 mV up: the gate's DC path
ends on IDET's 430 kohm, and Newton's current tolerance there scales with the
carrier current. At reltol 1e-5 the rise is gone. ngspice's truncation
tolerance scales with reltol too, and the adc_bridge forces trtol to 1, which
is why reltol 1e-5 alone cost the whole circuit about 2.2 times the time a
carrier microsecond. With ``set xtrtol`` at 20 the truncation tolerance is
that of reltol 2e-4 at trtol 1, and the step reads 1.89 % below the
reference (0.27 % above it in the run before the front end changed), within
the 2 % above and 10 % below that the wake benches allow, with 21 % fewer
points than the former settings. The header's 1 uV vntol gave the same step
to the microvolt as 10 nV at trtol 10, so wake and wake50 keep the header's
vntol and run at reltol 1e-5 and xtrtol 20; the strong bench, with no XSPICE
device, sets trtol 20 itself. In
the whole circuit at tt the wake deck took 100 s to the first carrier
(260 us) and 569 s to 4 us into it, 117 s a carrier microsecond, against
119 s at the former settings with the same power-on detector (7 to 8 runs
on the 8 cores); the agreement circuit's 21 % fewer points did not show in
the whole circuit's time (its points were not counted).

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - failure
     - cause
     - fix
   * - Corner runs at ss_cold ran at 27 C and 1.8 V.
     - Decks set their own ``.temp`` and ``vdd``, after the corner's.
     - Decks take both from the sign-off header only.
   * - The noise deck lost its fine-sweep limits.
     - Vectors made in one dc plot are not visible in the next.
     - Limits kept as shell variables.
   * - The first wake run at tt (three ones) had not finished after 90
       minutes.
     - Each microsecond of carrier takes about 33,500 accepted time points
       in the whole circuit, twice as many as with the logic's outputs held
       by static sources.
     - Two ones in the pattern. The wake and wake50 benches run in the
       configuration, with 90 minutes a run.
   * - Any XSPICE instance, even one adc_bridge on the comparator, doubled
       the time points of the carrier, and a wider ``trtol`` had no effect.
     - ngspice sets ``trtol`` to 1 whenever the netlist has an A device,
       whatever the options say (``set xtrtol`` overrides it).
     - Kept at 1. The tt wake deck with the carrier from 150 us, 3 us of
       carrier: trtol 1 gave a SIG drop of 58.5 mV over 100,700 points,
       trtol 3 gave 52.5 mV over 67,700 and trtol 7 gave 47.0 mV over
       49,500. The looser settings are faster only because they lose up to
       20 % of the detected step.
   * - Calibration took minutes of simulation per microsecond of clock.
     - A transient step of 10 ns also caps the largest time step.
     - Step 100 ns, largest step 200 ns.
   * - A wake run at tt with the second circuit timed out at 50 minutes
       while the crossings shared the cores.
     - Each carrier microsecond costs more with the added devices (about
       130 s on a nearly free core against 84 s), and the time-out had been
       set from the first circuit's times.
     - Time-out from the clean-clone sign-off: 1.5 times its slowest wake
       run, 93 minutes.
   * - The clean-clone ``.ci/run`` with the model bench took 130 minutes,
       over the 120 that CI allows.
     - signoff starts runs in the order of the specification's rows, eight at
       a time, so the wake runs at ss_cold and ff_hot (row cal_time) waited
       behind the 24 trim samples and the range runs, about 27 minutes, and
       the spec part ended at 97 minutes with the wake at ff_hot (72 min).
       Each of the three faults gets two workers, so the model fault ran its
       three corners in two rounds (1634 s for the faults). The order was
       read from a copy of the configuration whose benches only slept for
       their measured minutes; it matches the 97 minutes of that run.
     - The trim bench drives the logic's reset from the bench in place of the
       power-on detector, which is idle at a steady supply and is judged by
       the por bench: at tt the first calibration gave the same code, the
       same CAL_DONE time and SIG - REF within 10 nV, and a trim run took
       5.8 in place of 8.3 minutes. The model's comparison transient holds
       the references at their operating-point currents (see Model): the
       model bench took 9.7 in place of 16.4 minutes (both ``signoff sim``,
       tt, one run on a free core). The clean-clone ``.ci/run`` of 93c8a85
       then took 118 minutes: the wake runs at ss_cold and ff_hot started
       18 minutes in, but the spec part still took 98 minutes, now ended by
       wake50 (row decode_50dbm, started 24 minutes in, 73.6 minutes), and
       the faults took 1207 s. The margin to 120 minutes is small; the wake
       runs, 63 to 74 minutes each with the cores shared against about 44
       alone, set it. Without the power-on detector's devices the trim
       bench's mismatch samples are new draws: worst threshold error 3.16 mV
       (ss_cold, sample 5) against 3.06 mV before.
   * - With the whole chain added to the noise deck, the comparator-only
       figure moved between 100 and 1180 uV rms from run to run.
     - Its trip point is found to 0.2 uV at a node with a gain near 1000, so
       the second circuit in the same matrix most likely moved its operating
       point off the trip (not examined further).
     - The chain has its own deck, ``benches/noise_chain.sp``.
   * - The clean-clone ``.ci/run`` of 82159e2 took 67 minutes against the
       60 of its aim (spec 3466 s, faults 496 s).
     - The power-on bench, whose rows follow the locked ones, started only
       when the wake runs ended (45.8 minutes) and ran to 58.1. Each clock
       edge costs tens of time points, and the trim bench kept the pin
       clock running through its 200 us of test ramps a cycle. The model
       fault reran a bench of 3.8 to 4.4 minutes at three corners in two
       rounds: its block deck solved the law pair beside the whole chain,
       with gmin stepping at each of the law sweep's 19 points, and swept
       the comparator over 601 points.
     - The trim bench stops the pin clock 156 us after each EN cycle starts
       (the logic gates it off at CAL_DONE anyway): samples 1 and 2 at tt
       (``signoff sim``, extracted core with other blocks schematic) gave
       the same threshold errors within 0.03 mV, 5.1 minutes a run on a
       free core. The power-on bench clocks from 20 us before the expected
       release (in the ci run of 82159e2 the whole circuit released within
       2.6 us of the detector alone at every corner) and from each EN fall
       until 156 us past the edge: its 1 ms ramp deck at ff_hot (extracted
       core with other blocks schematic) took 482 s against 548 s side by
       side, trip shifts within 2e-6 LSB. The model bench runs the law pair
       alone, the noise deck beside the chain and comparator decks, the
       comparator's trip on a 10 mV then a 1 mV grid, and the pattern and
       quiet slots as runs of their own: every printed figure at tt
       unchanged (block runs on the extracted core, then the model), 1.5
       minutes on free cores. The clean-clone
       ``.ci/run`` of f4caac9 took 3127 s (52 minutes: spec 2925 s, faults
       170 s), trim runs 4.0 to 5.0 and model runs 1.6 to 1.8 minutes.
   * - With the half-LSB code the wake bench's post step would stop with an
       error, because its quiet-drift window, which reads SIG - REF 100 us
       after CAL_DONE, would reach past the first bit of the pattern at
       250 us.
     - CAL_DONE now rises 148 us after EN (EN at 5 us), 9 us later than
       with whole-LSB codes.
     - The pattern starts at 260 us and the run stops at 350 us. The trim
       bench's clock bursts run 165 cycles from each EN cycle's start, past
       the later CAL_DONE.
   * - The clean-clone ``.ci/run`` of eaefc85 took 64 minutes against the
       60 of its aim (``signoff run signoff/wurx.toml`` 3632 s: spec 3484 s,
       faults 148 s), with SIGNOFF PASS on both configurations.
     - The wake runs took 51 to 55 minutes against 45 to 47 in the run of
       f4caac9, and every other bench ran 10 to 20 % longer on the same
       host, so the power-on bench, which starts after the 24 trim runs,
       ended 58 minutes in. The trim and power-on decks ran at a truncation
       tolerance of 1, which ngspice forces whenever an XSPICE device is in
       the netlist; a first calibration alone took 17,600 accepted time
       points and 87 s.
     - Both decks restore ngspice's default truncation tolerance of 7 with
       ``set xtrtol``. A trim deck at tt then took 177 s against 283 s with
       36,500 against 58,800 accepted time points (ngspice alone, the same
       deck), and samples 1 and 2 at tt gave the same figures within 0.1 uV
       (``signoff sim``, extracted core with other blocks schematic). The
       power-on bench at tt took 4.3 against 8.0 minutes, with the trip
       shifts within 3e-8 LSB and the quiet levels unchanged. The
       clean-clone ``.ci/run`` of 0786f7b then took 3325 s (55 minutes:
       spec 3111 s, faults 171 s), with trim runs ending 33 minutes in, the
       power-on bench 41 minutes in and the wake runs, 50 to 52 minutes
       each, ending the spec part.
   * - The clean-clone ``.ci/run`` of b031d8c failed after 3982 s (66
       minutes, spec 3740 s, faults 198 s): ``hold_error_p999`` was
       4.41 mV at ff_hot (``cal_error_p999`` 3.81 mV), against 3.35 to
       3.58 mV before the clamp.
     - The model took each side's LSB from all 31 units, a drop of about
       190 mV, where the clamp hot carries a few percent of the DAC's
       current. It read the sig-side LSB 2.9 % below the replica side's
       (6.013 against 6.193 mV) and the half unit at 0.524 of it, so the
       modelled DAC was off by that much near the null, where the clamp
       carries nothing. The trim bench, on transistors, gave at most
       1.51 mV in the same run.
     - The block runs read the LSB from bits 3 to 0 (15 units, about
       90 mV), with bit 4 on its dump. At ff_hot the LSBs are then 6.221
       and 6.242 mV and the tails 2.82 and 3.67 mV; at tt 2.89 and 3.72 mV,
       at ss_cold 2.68 and 3.47 mV (``signoff sim`` of 9cc0789, extracted
       core with other blocks schematic), and the same in the clean-clone
       ``.ci/run`` of ba0ac9a.
   * - The same run took 66 minutes against the 60 it aims at. The wake
       runs took 58 to 62 minutes against 50 to 52 in the run of 0786f7b.
     - Not yet separated. The margin bench runs three model threads a
       corner, and its three corners started 41 minutes in beside the four
       carrier runs and the power-on bench (load about 13 on 8 cores for
       about 8 minutes); the clamp and the IDET capacitor may also cost
       carrier time. A make strong-input run shared a core for the last 10
       minutes.
     - The margin bench now runs one worker a corner (11.8 minutes at
       ff_hot with the same figures, ``signoff sim`` with one other run on
       the machine). The clean-clone ``.ci/run`` of ba0ac9a then took
       3479 s (58 minutes: spec 3280 s, faults 145 s), with wake runs of
       51.4 to 52.5 minutes and margin runs of 9.4 to 11.3. A timed wake
       run on a free core, which would show the clamp's and the
       capacitor's own cost, has not been made.

Datasheet
---------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - failure
     - cause
     - fix
   * - The pin tables said that EN low turns the bias off, as if the
       macro then drew next to nothing.
     - The comparator loses its bias and COMP floats between the rails, so
       the kit buffer behind it (``xcomp_buf`` in ``wurx_top``) can conduct.
       The startup bench reads only the reference and bias blocks with EN
       low, and no bench of the project reads the whole macro's current
       then. DATA stays low, gated by CAL_DONE.
     - No row of the specification bounds this current: both pin tables say
       that the supply current with EN low is not specified.
   * - The Calibration section counted CAL_DONE from any rising edge of EN,
       but with EN high through the supply ramp it rose only after the
       power-on hold-off.
     - The power-on detector holds the logic in reset until its hold-off
       ends, so an EN edge during the hold-off waits for it.
     - The Calibration section and the supply-ramp row say that CAL_DONE
       then rises about 148 us after the hold-off ends (147.2 to 148.0 us
       after the release, por bench, ci run of ba0ac9a, extracted core with
       other blocks schematic), and that ``cal_time`` counts from an EN edge
       after it.
   * - The Receive window section held the code's tail over 0.1 s without
       naming the conditions.
     - A held code's trip point moves with temperature (at most 0.41 mV
       over 20 C, ``make temperature-hold``, run of 2026-12-25 09:19,
       schematic blocks around the extracted core), no run of the project
       holds a code over a supply change, and the held tail (3.47 to
       3.72 mV, model bench, ci run of ba0ac9a) leaves little of the 4 mV.
     - The section says that the held tail assumes the supply and
       temperature of the calibration, and that EN is cycled after a change
       of either.
