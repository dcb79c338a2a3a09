Design review
=============

The plan was reviewed by reading it against the specification, and a second
set of cases was raised later on the same basis. Each case that held is kept
below with its fix and the run that covers it. Runs named here are benches of
``signoff/wurx.toml``; a case marked open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A DAC unit current fixed by IBIAS makes the LSB follow R_L, 1.29x over
       the corners and 1.39x at the crossings, against 5.5 to 6.7 mV.
     - breaks threshold error and range
     - Unit current from ``wurx_iref`` as V/R, with R a res_high_po like R_L.
     - range at every corner; ``make crossings``
   * - R2
     - An offset-binary DAC puts the likely null on the 15/16 carry.
     - breaks threshold error
     - Sign and 5-bit magnitude, so likely codes use the small bits.
     - trim, 8 samples
   * - R3
     - A truncating search leaves up to 1 LSB.
     - breaks threshold error
     - Half-LSB unit during the magnitude trials.
     - ``make test-rtl`` (final code against round(d) + N); trim
   * - R4
     - A shunt coil at the gate removes the gate bias.
     - breaks decode
     - 1 pF coupling capacitor inside the core, gate biased through 2 Mohm.
     - wake prints ``gate_dc_v``
   * - R5
     - dBm taken as sqrt(2PR) halves the drive.
     - breaks decode margin
     - Open-circuit amplitude sqrt(8 P 50) in every bench.
     - wake prints ``source_amplitude_mv`` (3.557 at -45 dBm)
   * - R6
     - A slow replica filter leaves REF unsettled at each decision.
     - breaks threshold error
     - Filter 0.5 Mohm by 0.3 pF after the 1 us drain pole; first sample
       10 us after each DAC change. With 1 pF the filter loaded the replica
       drain through R_L and the replica-side step took 2.6 to 3.5 us to
       reach 63 %.
     - range prints ``tau_ref_us``; ``make test-rtl`` checks the sample time
   * - R7
     - A signed range definition fails one side by definition.
     - breaks trim range
     - Both reaches printed as magnitudes, positive on the REF side.
     - range
   * - R8
     - DATA toggles during start-up and search.
     - false wake on every enable
     - DATA = comparator AND CAL_DONE in a kit and2; CAL_DONE 16 cycles after N.
     - wake prints ``data_before_cal_us``
   * - R9
     - Power-up with EN high never resets the logic.
     - breaks a mode
     - Reset input ``por`` in the logic, driven by ``wurx_por``.
     - ``make test-rtl`` reset case; por at every corner
   * - R10
     - THR = 0 leaves no threshold; THR = 7 can exceed the weakest step.
     - breaks a mode
     - THR = 0 maps to N = 1.
     - ``make test-rtl``
   * - R11
     - Gain-stage input range ends below the quiet SIG at 1.98 V.
     - risk
     - Low-Vt input pair, range 0.55 V to VDD - 0.55 V.
     - range prints ``cm_margin_low_mv`` and ``cm_margin_high_mv``
   * - R12
     - The gate bias settles through R x C_block during the first decisions.
     - breaks decode and threshold error
     - Gate resistors shorted by an EN-timed switch during WAIT; trim and wake
       include the input network.
     - wake prints ``quiet_drift_mv``
   * - R13
     - A half unit on the magnitude's own side truncates.
     - breaks threshold error
     - Half unit on the node opposite the sign.
     - ``make test-rtl`` with offsets of +-(k + 0.4) and +-(k + 0.6) LSB
   * - R14
     - REF-side units at the filter output see R_L + R_F.
     - breaks threshold error
     - REF-side units sink at the replica drain.
     - range prints ``lsb_mismatch_pct``
   * - R15
     - Comparator hysteresis adds to the threshold error.
     - breaks threshold error
     - No positive feedback in ``wurx_comp``; trip taken falling and rising.
     - trim prints ``hysteresis_mv``
   * - R16
     - Large DAC units load SIG and the replica drain.
     - risk
     - Steering switches at the array, so only the selected side is loaded.
     - range prints ``tau_sig_us`` and ``tau_ref_us``
   * - R17
     - The wake deck is millions of carrier points.
     - CI time
     - Carrier only inside one bits, two ones in the pattern, linearised
       output, faults aimed at the range bench. A wake run takes 53 to
       62 minutes a corner, so the four wake runs set the length of CI.
     - CI log prints each configuration's time
   * - S1
     - A detector current fixed by IBIAS gives an offset that falls as 1/T
       while the trim is flat, so the threshold drifts after calibration.
     - breaks threshold error in the receive window
     - Detectors biased by a PTAT/R current from ``wurx_iref``.
     - ``make temperature-hold``: the code found at 27 C held at 7 C and
       47 C, 8 samples at tt (sweeps configuration)
   * - S2
     - Gate-resistor and detector noise during the search are outside the
       threshold budget and outside every bench.
     - breaks threshold error
     - Counted: the noise_chain bench adds the detector pair, the gate
       network and the real loads. At tt it gives 1.45 mV rms at SIG from
       10 Hz to 1 MHz, above the 0.95 mV left after rounding; the gate
       resistors' kT/C on 1 pF (about 1.0 mV) and the pair's flicker noise
       (about 0.7 mV) dominate. Gate resistors of 62.5 kohm and a pair of
       twice the gate area (E5) give 0.78 to 0.83 mV over the three corners
       (extracted core, runs of 2026-12-24), under the 0.95 mV; the votes'
       band is E5.
     - noise_chain at every corner (``chain_noise`` and ``vote_noise``,
       reported)
   * - S3
     - An RC power-on pulse gives no reset on a 1 ms supply ramp with EN high.
     - breaks a mode
     - Supply-level detector ``wurx_por``.
     - por at every corner (``por_trip_shift``)
   * - C1
     - The wake bench was left out of CI, so decode_typical, decode,
       cal_time and idd_rx were unjudged.
     - decode rows unjudged
     - wake in the configuration at every corner and wake50 at tt, reltol
       1e-4. The doubled point count is ngspice's trtol of 1 for any A
       device, kept for accuracy.
     - wake at every corner, wake50 at tt
   * - C2
     - The gate bypass opened at the start of SIGN, so the sign votes saw
       the release kick and the untrimmed offset was read inside it.
     - risk to the sign decision
     - Bypass and DAC precharge high for the first 16 cycles only, released
       8 us before SIGN, 18 us before the first sign vote.
     - ``make test-rtl`` checks the pulse and a lead of at least 10 us
       before the first sign vote
   * - C3
     - threshold_error ran its samples at tt only.
     - every-corner mismatch unjudged
     - The locked row lists all three corners.
     - trim, 8 samples at every corner
   * - C4
     - The half unit was two stacked units, 0.28 to 0.35 LSB.
     - breaks threshold error
     - Each LSB unit is two equal devices, and the half unit is one of them.
     - range prints ``half_ratio_pos`` and ``half_ratio_neg`` at every
       corner; ``make dac-mismatch``
   * - C5
     - DAC units of w 1 um l 8 um spread near 5 %.
     - breaks threshold error
     - Devices of w 2 um l 20 um (40 um2), two an LSB unit. The array's
       capacitance on SIG and on the replica drain is in tau_sig and tau_ref.
     - ``make dac-mismatch`` (30 samples, tt); range; trim at every corner
   * - C6
     - The DAC reference spread -14 % to +1 % over samples.
     - breaks trim range on some parts
     - Larger reference mirrors (w 1.5 um l 12 um and w 2.5 um l 20 um
       units) with start-up kept within 20 us.
     - ``make dac-mismatch`` (spread); startup at every corner
   * - C7
     - No power-on detector; the logic's reset input was tied low.
     - breaks a mode
     - ``wurx_por`` drives the logic's reset.
     - por at every corner
   * - C8
     - The plan's bench times were 6x to 10x short.
     - CI time
     - Budgets from measured runs: wake 63 to 74 minutes a run, trim
       about 6 minutes a sample (the power-on detector left out), model
       about 10 minutes a corner; ``.ci/run`` took 118 minutes on a clean
       clone of 93c8a85, against the 120 that CI allows (design notes,
       Benches).
     - CI log prints each configuration's time
   * - D1
     - The array's gate capacitance on IDAC charged from zero past the MSB
       votes, and the trim bench's short EN-low gaps left it charged.
     - breaks threshold error and decode after sleep
     - IDAC precharged while the bypass is high, discharged while EN is
       low. The array's time constant is 7.8 us, so the precharge is
       released 4.2 tau before the first MSB vote, not 6; the unit current
       is then within 0.06 % (limit 0.2 %).
     - startup prints ``idac_error_msb_pct``, ``idac_release_taus`` and
       ``idac_gap_mv`` at every corner; open for the 6 tau in
       ``signoff/pending``
   * - D2
     - A detector that releases low calibrates in the ramp.
     - breaks threshold error after power-up
     - Release from a Vbe-based level below 1.62 V (1.46 to 1.55 V over
       corners and 8 mismatch samples, DC sweeps), then a hold-off of 1.2 to
       2.2 ms, longer than the 1 ms ramp. The chain calibrates down to about
       1.30 V at tt, 1.40 V at ss_cold and 1.20 V at ff_hot.
     - por at every corner (fast and 1 ms ramps against an EN-edge
       calibration)
   * - D3
     - N applied across zero reuses bits on the other side.
     - breaks threshold error at 3 sigma
     - LSB-unit sigma 0.98 % (limit 1.2 %).
     - ``make dac-mismatch``; logic_tb (around the model) offsets
       +-(k + 0.4) and +-(k + 0.6) LSB for k = -4, -2, 0, 1, 15 at THR 0 to
       7; trim at every corner
   * - D4
     - The model's comparison transient is step-size bound.
     - model agreement
     - Largest step 12 ps over 6 us of carrier; the gate amplitude is
       printed beside the AC figure and agrees within 0.7 %. At the header's
       Newton tolerances the RF gate's mean drifted and halving the step
       moved the SIG drop by 8 %; the transient now runs at reltol 1e-5 and
       vntol 10 nV, where halving the step moved it by 0.9 % over 0.7 us
       and by 1.8 % over the whole 6.2 us (tt, see the design notes,
       Model). The wake decks still run at the header's tolerances (open in ``signoff/pending``).
     - model at every corner
   * - D5
     - The wake bench's time-out had no measured margin.
     - CI time
     - minutes = 110, 1.5 times the slowest wake run (wake50, 73.6 min) of
       the whole parallel sign-off on a clean clone of 93c8a85; the
       power-on bench has 28, 1.5 times its slowest corner (ff_hot,
       18.6 min) in the same run. That run itself had 93 and 25.
     - CI log prints each configuration's time
   * - E1
     - The wake decks ran at the header's reltol 1e-4, where the agreement
       circuit reads the step 9 % above a converged reference.
     - main figure unproven
     - wake and wake50 at reltol 1e-5 with ``set xtrtol`` 20: 0.27 % above
       the reference (reltol 1e-6, 6 ps) with 21 % fewer points than the
       former settings (design notes, Convergence). The wake run at tt
       (``signoff sim``, schematic blocks, extracted core) reads 52.84 mV,
       1.9 % below the agreement bench's 53.88 mV at tt.
     - ``make convergence`` (tt); wake at every corner
   * - E2
     - The wake pattern held two isolated ones, so no run of ones and no
       recovery after one was judged.
     - weak test of the main function
     - Pattern 01100000 (two ones, 20 us of carrier as before), read by
       ``wake_post.py``; its tests use 01100001 as a wrong read.
     - wake and wake50
   * - E3
     - The clean-clone CI took 118 of the 120 minutes.
     - blocks every later landing
     - Lock rows with the whole-circuit rows first; ``agreement`` split from
       ``model``, so the model fault reruns only ``model``; the lean
       power-on detector (E6); the wake settings of E1. The clean-clone
       ``.ci/run`` of 78114d5 took 3465 s (58 min) on 8 cores, the wake
       runs about 39 min each. With the model's noise the model bench took
       about 14 min a corner; its flicker sections are now held between
       updates (about 5 min a corner with block runs), and the power-on
       bench runs its decks side by side. The ``.ci/run`` of 82159e2 took
       3998 s (67 min): the wake runs take 43 to 45 min each with the
       quieter front end, and the cores stay full until the faults. The
       trim and power-on benches now clock the logic only through each
       calibration, and the model bench runs its block decks and its
       pattern side by side; the ``.ci/run`` of f4caac9 took 3127 s
       (52 min), faults 170 s.
     - CI log and README bench times of the closing run
   * - E4
     - The tank peaked at 858.8 MHz at tt, with 6.34 times the source
       voltage on the gate at 868 MHz and S11 of -4.9 dB.
     - costs sensitivity
     - Series 0.185 pF and shunt 76.4 nH (Q 30) from ``make match-tune`` on
       the extracted RFIN load with the 0.25 Mohm gate resistors: 7.06
       times the source voltage, S11 -12.1 dB at tt (schematic blocks,
       extracted core). With the quieter front end of E5, 0.211 pF and
       67.2 nH: 6.13 times, S11 -12.9 dB, peak 0.03 % above 868 MHz at tt
       (match-tune and match, runs of 2026-12-24 17:01 and 16:42).
     - match at every corner (own rows); wake and wake50
   * - E5
     - The chain's noise at SIG (1.04 to 1.12 mV rms from 10 Hz to 1 MHz)
       reaches the calibration's votes, and the trim bench is noiseless.
     - threshold error in silicon not shown
     - Reduced, open. The model carries the chain's noise and judges the
       search with it (F1). A .noise run of the noise_chain deck at tt
       (schematic) split the 0.95 mV rms between 7 kHz and 1 MHz into the
       two gate resistors (0.47 and 0.40 mV), the pair's flicker (0.53 mV),
       the pair's shot noise (0.41 mV, fixed by the 0.7 V load drop on the
       0.7 pF signal pole) and the bias diode (0.19 mV). Gate resistors of
       62.5 kohm and pair halves of w 7 l 1.4 (bias diode w 3.15 l 1.4),
       redrawn, with the network retuned (E4), give 0.68 to 0.70 mV over
       the three corners (``vote_noise``, extracted core, runs of
       2026-12-24) for three quarters of the step; a pair of four times the
       gate area keeps 0.57 to 0.61 of it, and the pair's channel noise
       leaves a floor near 0.47 mV (design notes, Threshold budget).
     - noise_chain at every corner (``vote_noise``); ``cal_error_p999`` in
       the model bench
   * - E6
     - The power-on detector was some 13 times the drawn core and about 30 %
       of every whole-circuit run's cost.
     - area and CI time
     - A three-emitter level cell switched off once released, a latched
       2 pF hold-off and a supply-drop sensor (design notes, Blocks):
       22,100 um2 estimated, 13 % of the macro's estimate, against roughly
       0.3 mm2; 5.9 nA after release at ss_cold. The wake deck costs 119 s
       a carrier microsecond at tt against 176 s before (header's former
       settings, shared cores).
     - por at every corner; area table in the datasheet
   * - E7
     - At -20 dBm SIG fell to 0 V in a one and the RF gate's mean, pushed up
       by 20 mV, leaked back through 2.4 Mohm, so each one was followed by a
       false one.
     - breaks decode near the transmitter
     - Gate resistors of 0.25 Mohm, a gate time constant near 0.7 us with
       IDET's 430 kohm. ``make strong-input`` at tt (schematic blocks,
       extracted core, wake settings) decodes 01100000 without error: SIG
       reaches 0 V in the ones, the RF gate's mean is 2.9 mV above its quiet
       level 0.5 us after the burst and 0.2 mV after 5 us, and DATA falls
       4.53 us after the burst, 0.47 us before the next bit's centre.
       Reopened by the quieter front end of E5 (62.5 kohm): one extra one,
       DATA falling 5.1 us after the burst, with REF still 8 mV high from
       the burst (run of 2026-12-24 17:01); open in the pending list.
     - ``make strong-input`` (tt)
   * - F3
     - A lower gate resistance alone cannot make the header's tolerance
       converge: the gate's DC path ends on IDET's 430 kohm.
     - E1's bound fails at any gate resistance
     - Confirmed: at reltol 1e-4 with 0.25 Mohm IDET itself moves 0.17 mV and
       the step reads 9 % high. The fix is the Newton tolerance (1e-5), with
       the truncation tolerance restored through ``set xtrtol``.
     - ``make convergence``
   * - F4
     - The step also depends on the time step.
     - E1 as written breaks the CI time
     - The bound is one-sided; between 6 and 30 ps the step moves by under
       0.6 % at reltol 1e-6, and the wake settings read 0.27 % high.
     - ``make convergence``
   * - F1
     - The threshold error is a tail: noise that flips the deciding vote
       moves a part near a rounding edge to 3.05 mV plus its distance.
     - breaks threshold_error in silicon
     - The model takes white and flicker noise fitted to .noise at SIG of the
       same corner, (W + A/f)/(1 + (f/fc)^2), within 0.7 dB rms at tt, and
       runs 1,200 calibrations a corner through the search logic with pair
       offsets spread as the trim samples'. The front end of E5 gives a
       99.9th percentile of 4.10 to 4.25 mV over the three corners (model
       bench, ``signoff sim`` runs of 2026-12-24 16:42), with about 0.3 % of
       calibrations above 4 mV, against 4.47 mV at tt before. Rounding to
       whole LSBs takes 3.1 mV of it. Closed by the half-LSB code (G1).
     - ``cal_error_p999`` (model bench, every corner); the model without
       noise equals the noiseless search (test)
   * - F2
     - After CAL_DONE the pair's flicker noise moves the trip point.
     - breaks the threshold error over the receive window
     - The model holds the code and reads the trip point over a 0.1 s
       receive window, with the flicker slower than a calibration (below
       7.2 kHz) moving it. The front end of E5 gives 4.99 to 5.25 mV over
       the three corners (same runs), about 2.3 % above 4 mV, against
       5.66 mV at tt before; a window of 1 ms still gives 4.69 mV. Closed
       by the half-LSB code (G1). The datasheet states the window and that
       EN is cycled to recalibrate after it.
     - ``hold_error_p999`` (model bench, every corner)
   * - G1
     - Both tail rows missed at every corner with whole-LSB codes: 4.10 to
       4.25 mV at CAL_DONE and 4.99 to 5.25 mV held for 0.1 s. Rounding to
       whole LSBs takes 3.1 mV before any noise.
     - sign-off open
     - The code to half an LSB: the half unit is the code's least bit
       (TRIM_H), a quarter unit sinks on the side opposite the sign during
       the five magnitude trials and the half trial, and a seventh decision
       of 12 cycles decides the half bit. SETTLE 13, CAL_DONE 148 us after
       EN. Bits 1 and 0 vote 2 us apart from 6 us, the half trial from
       6 us. In the model bench on the extracted core (ci run of 0786f7b)
       ``cal_error_p999`` is 2.83 to 3.13 mV and
       ``hold_error_p999`` 3.35 to 3.58 mV over the three corners; three
       other seeds at tt gave 2.69 to 2.75 and 3.36 to 3.70 mV (schematic
       core). ``threshold_error`` is at most 1.70 mV (trim, same run).
     - ``cal_error_p999`` and ``hold_error_p999`` (model bench, every
       corner); ``threshold_error`` (trim, 8 samples a corner); logic_tb
       cases on both sides of every quarter-point edge, across zero with
       N = 1, 4 and 7, at both saturations; faults ``half_unit_side`` and
       ``quarter_unit_side``
   * - G2
     - At -20 dBm at tt one extra one followed the run of ones: SIG was
       driven to 0 V and recovered through R_L C_S, and REF rose about
       100 mV in the burst because the replica gate shares IDET with the RF
       gate. The model's sweep showed extra ones at N = 1 and 2 from
       -40 dBm.
     - dynamic range under 25 dB
     - The carrier on IDET was the cause of REF's rise: the bias diode
       rectified what leaks through the RF gate resistor. A 1 pF MIM
       capacitor on IDET holds IDET within 0.01 mV in the burst (study deck,
       tt). A native clamp from VDD to SIG with its gate on REF recharges
       SIG from its floor once the burst ends. The strong bench (analog
       chain at code +3, -20 dBm, wake settings, extracted core, run of
       2026-12-25 08:26) decodes 01100000 without error at tt, ss_cold and
       ff_hot, DATA falling 3.95, 4.75 and 3.15 us after the burst, before
       the next bit's centre at 5 us; REF moves at most 20.6, 15.5 and
       25.8 mV. The model carries SIG's floor law from a DC run of the pair
       with R_L and the clamp.
     - ``make strong`` (three corners, outside CI); ``make strong-input``
       (-10 dBm, whole circuit, tt); ``extra_ones_strong`` counts of the
       margin bench (every corner)
   * - G3
     - At ff_hot the -45 dBm step (35.1 mV) stood within 0.4 to 1.7 dB of
       failing at N = 4.
     - main figure's margin
     - The datasheet's rule for N: the smallest N with no false one over
       20,000 quiet slots and no extra one after a -20 dBm run of two ones
       in the model, at every corner. The corners' own answers are
       2 at tt, 3 at ss_cold and 1 at ff_hot, so the rule is N = 3. The margin bench sweeps the model down
       from -45 dBm in 0.5 dB steps with the trip point moved 4 mV against
       the signal: 2.0, 3.0 and 1.5 dB at N = 3 and 1.0, 2.0 and 0.5 dB at N = 4
       at tt, ss_cold and ff_hot (ci run of ba0ac9a), so the 3 dB aim is
       missed at tt and ff_hot (pending list).
     - ``decode_margin_n4``, ``decode_margin_rule``, ``threshold_rule`` and
       ``false_ones_rule`` (margin bench, every corner); wake at N = 4
   * - G4
     - ``make convergence``, ``make temperature-hold`` and ``make
       dac-mismatch`` had run on an older front end, and the README quoted
       them.
     - stale evidence
     - All four records, with ``make crossings``, were rerun on the landed
       design on 2026-12-25 (design notes, Convergence, Temperature hold and
       Crossings; README).
     - the four make targets
   * - G5
     - No room in the current budget: ``idd_rx`` was 2.443 uA at tt against
       the 2.5 uA stretch, and every addition draws from it.
     - stretch row at risk
     - The quarter unit is the only added current: about 1.1 nA at tt, a
       quarter of an LSB unit's current, which stays on its dump after
       CAL_DONE so that IDAC's load never changes. The TRIM_H pin buffer
       adds its leakage. ``idd_rx`` is 2.444 uA at tt (wake, ci run of
       0786f7b, extracted core with other blocks schematic).
     - ``idd_rx`` and ``idd_rx_stretch`` (wake at tt)
   * - H1
     - The half-LSB plan counted no unit mismatch in the model, and 8 trim
       samples cannot show a 99.9th percentile. With N across zero, bit 1,
       bit 0 and the half unit change sides, so each of their errors counts
       twice.
     - held tail unproven
     - Each modelled calibration is a part of its own: bit k's current is
       drawn with a relative sigma of 0.989 % / sqrt(2^k), the half unit
       with 1.53 % and the quarter unit with 1.17 %, from ``make
       dac-mismatch`` (30 samples, tt, schematic core, 2026-12-25), with
       N = 1, 4 and 7 in turn. SETTLE is 13 cycles (the N step of up to
       7.25 LSB settles to about 0.17 mV).
     - model bench tail rows; the model without noise or mismatch equals the
       noiseless half-LSB search (test); trim with mismatch
   * - H3
     - Separate bias devices for the two gates would put each device's
       noise on one gate alone, about 1 mV rms at SIG per gate in the votes'
       band.
     - tail rows
     - One bias node for both gates, made stiff at the carrier by a 1 pF
       capacitor, which draws no current and closes no loop. IDET settles
       within 0.1 mV 20.7 to 26.3 us after EN from all nodes at zero, before
       the first sign vote at 35 us (clamp bench). ``vote_noise`` is 0.68 to
       0.69 mV (ci run of b031d8c, against 0.68 to 0.70 before). The tail
       rows hold with the model's LSB read from bits 3 to 0: 2.68 to 2.89 mV
       at CAL_DONE and 3.47 to 3.72 mV held (model bench, ci run of
       ba0ac9a).
     - ``bias_startup`` (clamp bench), ``vote_noise`` (noise_chain),
       ``cal_error_p999`` and ``hold_error_p999`` (model), every corner
   * - H4
     - A subthreshold clamp a few times the step below SIG's quiet level
       would leak a good part of R_L's conductance at ff_hot and halve the
       step, and its temperature coefficient would move the trip point after
       CAL_DONE.
     - main figure at ff_hot
     - The clamp's level, where it carries as much of a bench sink as R_L,
       is 352 to 397 mV below the quiet level over the three corners, and it
       draws 1.7 to 16.4 pA with the port quiet, about 18 uV at SIG through
       R_L at ff_hot. Its level follows REF, so supply, R_L and the trim code
       move both.
     - ``clamp_level`` and ``clamp_leak`` (clamp bench, every corner); wake
       step at every corner; ``make temperature-hold``
   * - H5
     - Documents omitted the comparator buffer's current with EN low,
       calibration's wait for the power-on hold-off, and the held tail's need
       for calibration's supply and temperature.
     - misleads users
     - Stated in datasheet and README.
     - por bench; ``make temperature-hold``; EN low: none
