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
     - range at every corner; crossings not yet run (open)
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
     - Filter 0.5 Mohm by 1 pF after the 1 us drain pole; first sample 10 us
       after each DAC change.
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
     - Reset input ``por`` in the logic; the supply detector is not built.
     - ``make test-rtl`` reset case; detector open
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
     - Steering switches at the array; units W 1 um, L 8 um.
     - range prints ``tau_sig_us`` and ``tau_ref_us``
   * - R17
     - The wake deck is millions of carrier points.
     - CI time
     - Carrier only inside one bits, two ones in the pattern, linearised
       output, faults aimed at the range bench. A wake run takes about
       34 minutes a corner, so the four wake runs set the length of CI.
     - CI log prints each configuration's time
   * - S1
     - A detector current fixed by IBIAS gives an offset that falls as 1/T
       while the trim is flat, so the threshold drifts after calibration.
     - breaks threshold error in the receive window
     - Detectors biased by a PTAT/R current from ``wurx_iref``.
     - hold-over-temperature run not built (open)
   * - S2
     - Gate-resistor and detector noise during the search are outside the
       threshold budget and outside every bench.
     - breaks threshold error
     - Replica gate bypassed by 1 pF; majority of five comparator samples a
       decision.
     - noise bench without the core (open)
   * - S3
     - An RC power-on pulse gives no reset on a 1 ms supply ramp with EN high.
     - breaks a mode
     - Supply-level detector, not built.
     - open
   * - C1
     - The wake bench was left out of CI, so decode_typical, decode,
       cal_time and idd_rx were unjudged.
     - decode rows unjudged
     - wake in the configuration at every corner and wake50 at tt, reltol
       1e-4 and 90 minutes a run. The doubled point count is ngspice's trtol
       of 1 for any A device, kept for accuracy.
     - wake at every corner, wake50 at tt
