.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the Orivane plan
.. ----------------------------------------------------------------------------

Orivane design review
=====================

1. Findings
-----------

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and a second set of cases was raised on the same
documents later. Every finding that was shown to fail is listed below with
its severity, the fix taken and the run that covers it now. A finding whose
run is not built yet names the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The duplexer loses 3.10 dB from 50 ohm at 28 GHz, not the 2.0 dB
       first budgeted, and its noise figure reaches 3.85 dB at 125 C, so the
       fast_hot noise column summed above 7 dB.
     - high
     - Duplexer entered at -3.4 dB with the match, noise added by Friis,
       at most 2.2 dB after RFIN at typical and 3.3 dB at fast_hot.
     - ``nf_28g`` at every corner; the duplexer alone in the measurement
       tests (3.10 dB at 290 K, 3.17 dB at 27 C, 3.85 dB at 125 C).
   * - R2
     - The conjugate of the duplexer output (33.5 - j45 ohm) gives only
       -7.2 dB of S11, no margin on -7 dB.
     - medium
     - RFIN presents about 24 - j42 ohm at 28 GHz (Rlx 60 ohm, Le 20 pH,
       C1 300 fF).
     - ``s11_band`` at every corner.
   * - R3
     - Tuned nodes move by -9 % to +10 % over the corners, so a passband with
       6 dB of edge droop falls below 10 dB at fast_hot.
     - high
     - Resistive loads across Lx, L1 and L2 flatten the band to within
       1.1 dB at typical.
     - ``s21_band`` at every corner. The crossings of HBT and capacitor
       corners are not run yet.
   * - R4
     - An npn beta helper puts two VBE across the reference, 1.67 V at
       -40 C, and its collector sees VCC in power-down.
     - high
     - Diode-connected replicas with a base resistor N times the RF base
       feed, no npn helpers, and every npn13G2 checked against 1.5 V.
     - ``vce`` at -40 C and 125 C, 2.375 V and 2.625 V. The headroom bench
       measures all eight device positions and names the worst.
   * - R5
     - An upper base raised while its lower device is off turns the upper
       device into a follower that lifts the mid node above 1.5 V across
       the lower device.
     - high
     - Upper bases are the tap plus a replica VBE from the same DAC, rails
       are clamped and released together, and the rise times of each
       stack's two rails are matched. M3 is held from its tap through
       10 kohm, which carries no current in power-down.
     - ``headroom`` phases for EN rising, EN falling and IREF removed;
       ``wake`` prints the stack VCE during the wake.
   * - R6
     - The open LNA winding carries 0.66 of the antenna voltage, so the
       transmitter rectifies in Q1's base and pulls X down.
     - high
     - An hv NMOS clamp at Q1's base and, added in the design, an hv NMOS
       footer under Q1's emitter that opens in power-down, so the burst only
       charges the emitter decap.
     - ``headroom`` transmit phase at +17 dBm.
   * - R7
     - A 1 us supply ramp with EN low leaves C4 charging through the hold
       tap, so Q2 sees about 2.2 V for 1.8 us.
     - high
     - Every held-node capacitor is split between VCC and GND.
     - ``headroom`` supply-ramp phase, ``startup``.
   * - R8
     - A split within 0.15 V leaves Q4 with 40 mV of swing before 1.5 V.
     - medium
     - Stage-one split within 0.05 V at typical and fast_hot. The
       compression sweep that stops at 1.5 V belongs to the model bench.
     - ``wake`` vce_max_v with its tone; the model bench is not built.
   * - R9
     - The trim budget left out base-current drop, self-heating and the
       supply drift of the mirror, and mismatch ran at typical only.
     - high
     - Replica references at Q1's current density, and the mismatch set at
       all three corners.
     - ``trim`` and ``trim_mismatch`` with every grid point printed.
   * - R10
     - Reversing one winding flips two coupling signs, so only a negative
       product of the three signs makes the inductance matrix indefinite.
     - low
     - Text corrected. All three couplings are positive in the model.
     - none needed.
   * - S1
     - A 5 ns transmit burst cannot show the held nodes drifting, because
       X moves only 50 mV in 5 ns with 10 uA. A real slot lasts far longer.
     - high
     - The footer removes the DC path that pulled X down, so no rectified
       current reaches X. The burst runs 20 ns, the drift of X over its
       last 7 ns is printed, and EN rises at its end so one wake starts from
       the transmit state.
     - ``headroom`` x_drift_mv_per_us and the wake after the burst.
   * - S2
     - The trim bench read Q1's internal collector current, which a user
       cannot measure. Trimming the total supply current instead sets stage
       one 2.3 % low when stage two and bias run 5 % high.
     - high
     - L1 is fed from its own supply pin VCC1. The trim bench picks the code
       from the VCC1 pin current, as the production procedure will, and
       judges Q1's collector current.
     - ``trim`` and ``trim_mismatch``.
   * - S3
     - The duplexer's noise figure equals its available loss only at 290 K.
       At 27 C (300.15 K) it is 3.17 dB, not 3.10 dB.
     - low
     - The measurement tests check 3.10 dB at 290 K and 3.17 dB at 27 C.
     - ``tests/measure.test``.
