Design notes
============

Each failure met while building the first cut, with its cause and fix. All
were seen in schematic simulations at the corner named.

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
       by an ideal source (58 mV).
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
     - Open. To be checked against the half-unit current of that sample.
   * - Carrier accuracy costs time: at 22 points a cycle the amplitude was
       10 % low.
     - Trapezoidal integration of the 868 MHz tank with automatic steps.
     - Accepted as a conservative error (the step is under-estimated). The
       wake deck leaves the step to the truncation-error control.
   * - The -50 dBm pattern (wake50, tt, sign-off run) decoded with 2 bit
       errors.
     - The SIG step of 26.7 mV is close to the bench's threshold of N = 4,
       about 24 mV.
     - Open. The stretch row is printed as missed and listed in the pending
       list; sensitivity against N goes in the datasheet.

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
     - The gain stage's output pole, about 500 kHz, set by the poly
       capacitance of its 3.8 Mohm loads.
     - Open. Decode is not affected at 10 us a bit.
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
     - Open. Four times the mirror area gives 46.4 to 49.6 mV but start-up
       rises to 37 us at ss_cold, over the 20 us limit.
   * - A supply-level power-on detector released at 1.45 V (tt), 1.02 V
       (ff_hot) and not at all on a 1.62 V ramp (ss_cold).
     - The spread of Vth_p + Vth_n is wider than the supply window.
     - Open. The logic's reset input is tied low.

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
