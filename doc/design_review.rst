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
       C1 300 fF), in a scratch impedance run of the first cut.
     - ``s11_band`` at every corner.
   * - R3
     - Tuned nodes move by -9 % to +10 % over the corners, so a passband with
       6 dB of edge droop falls below 10 dB at fast_hot.
     - high
     - Resistive loads across Lx, L1 and L2 flatten the band to within
       0.95 dB at typical (sp bench, tt, whole signoff run).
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
     - Upper bases are the tap plus a replica VBE, rails are clamped and
       released together, and each upper base rises ahead of its lower
       rail. X and M3 are held from their taps through 2.5 kohm, which
       bounds the lift to roughly 0.1 to 0.2 V (worked by hand) and carries
       no current in power-down.
       A lost IREF forces the clamped power-down state (D3).
     - ``headroom`` phases for EN rising, EN falling and IREF removed;
       ``wake`` prints the stack VCE during the wake.
   * - R6
     - The open LNA winding carries 0.66 of the antenna voltage, so the
       transmitter rectifies in Q1's base and pulls X down.
     - high
     - An hv NMOS clamp at Q1's base and, added in the design, an hv NMOS
       footer under Q1's emitter that opens in power-down, with E1B tied to
       X (D1).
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
     - X sits 0.05 to 0.075 V below VCC/2 and M3 0.045 to 0.06 V below it
       over the three corners (scratch operating points), lower than the
       plan's targets, because the lift on wake and on the return of IREF
       starts from there and the vce row has under 10 mV to spare. The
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
     - The footer and the E1B tie remove every path by which the burst
       could pull X down. The burst runs 20 ns, the drift of X over its
       last 7 ns is printed, and EN rises at its end so one wake starts from
       the transmit state. The drift it prints shows the case still
       fails for a long slot (V1), so it stays open.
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

2. Changes made during design
-----------------------------

The changes below alter the plan. Each was forced by a failing simulation,
named in the failure notes. Section 3 gives what a review outside the design
found in them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Change
     - Test or run
   * - D1
     - A +17 dBm burst with only the base clamp drew 5.5 mA through Q1 and
       left Q2 at 3.6 V at fast_hot.
     - high
     - hv NMOS footer under Q1's emitter with a 500 fF decap and its own
       replica footer, open in power-down. E1B is tied to X in power-down
       and C4 is 8 pF.
     - ``headroom`` transmit phase; ``noise`` (scratch noise runs at tt
       read 5.32 dB before the footer was resized and 5.47 dB after).
   * - D2
     - DAC-copy replicas and sinks on the taps could not be timed to track
       each other on wake, at EN falling and on IREF return.
     - high
     - Upper-base replicas fed from VCC through 10 kohm, with a matching
       diode and 10 kohm below each tap, both switched. Separate 16 kohm
       receive dividers for the two taps. The upper bases no longer carry
       a copy of the DAC current, so a trim code step moves X by about
       VT ln(1.3), 7 mV.
     - ``headroom``, ``wake``.
   * - D3
     - With IREF removed and EN high, the rails decayed at different rates
       and their return overstressed Q2.
     - high
     - A detector on the IREF diode gates the internal enable, so a lost
       reference is the clamped power-down state and its return a wake.
     - ``headroom`` IREF phase.
   * - D4
     - Q1's base current was 2 to 6 % of a 200 uA reference leg and drifted
       the trimmed current over temperature.
     - high
     - Stage-one replica at an eighth of Q1 on a 400 uA leg. Bias current
       rises to about 1.2 mA, 6.4 mA in all, against the plan's 0.8 mA.
     - ``trim``, ``trim_mismatch``, ``power``.

3. Review of the changes
------------------------

The changes D1 to D4 were reviewed by a reviewer who had no part in the
design and was given the requirements, the plan, the first review and the
descriptions of the changes above, not the netlists. The reviewer worked the
cases on stand-in circuits built from those descriptions with the kit's
models, so the figures below are the stand-in's and not this design's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Status
     - Test or run
   * - V1
     - A transmit burst longer than about 100 ns pumps X, the taps and M3
       upward through Q1's forward-biased junctions, because the 40 um base
       clamp still lets Q1's base swing from -1.3 V to +2.0 V. M3 passed
       1.5 V after 107 to 137 ns at 125 C in the stand-in. The headroom
       bench of this design shows the same drift, up to 4.9 V/us on X at
       125 C over the 20 ns burst it runs.
     - high
     - Fixed by the input rework E1 of section 4.
     - ``headroom`` burst and drift figures; ``make transmit``.
   * - V2
     - With E1B tied to X at 1.29 V and the base at -1.3 V, Q1's
       emitter-base junction sees 2.4 to 3.1 V in reverse during a burst,
       beyond the kit's 1.6 V. The model has no emitter-base breakdown, so
       no bench shows a current.
     - high
     - Fixed by E1, which holds E1B at a quarter of VCC instead of X.
     - ``headroom`` q1_vbe_min_v; ``make transmit``.
   * - V3
     - The footer adds 2.5 to 4.4 ohm in series with Le in band, which cost
       0.24 to 0.32 dB of noise figure in the stand-in.
     - medium
     - The noise bench of this design reads 5.47 dB at tt and 6.43 dB at
       fast_hot with the footer, within 7 dB. Removing the footer with the
       V1 fix would recover it.
     - ``noise`` at every corner.
   * - V4
     - The VCC1 pin current is Q2's collector current, which differs from
       Q1's by the receive current in the X hold leg and by Q2's base
       current, 0.6 to 1.5 % in the stand-in.
     - medium
     - The trim bench chooses the code from the VCC1 pin current and judges
       Q1's collector current, so this offset is inside its figures.
     - ``trim`` and ``trim_mismatch``.

The reviewer also raised, without showing a failure: upper bases that no
longer fall with their stage's current bring back the follower lift when a
lower rail rises slowly (1.50 V for a 20 ns rail ramp in the stand-in), the
IREF detector has no hysteresis, and a VCC1 that leads VCC on a tester puts
Q2 near 1.55 V. Section 4 takes up the last two.

4. Review of the first cut
--------------------------

A review of the first cut on copies of it (scratch runs on the schematic)
found that the vce row held only for the cases the headroom bench happened
to run, and that several margins were thin. Each finding, the change made
for it and the run that now covers it are listed below. Figures quoted as
sign-off come from the whole ``signoff run signoff/orivane.toml`` on the
extracted core named in section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - A 500 ns burst at +17 dBm at fast_hot swung Q1's base from -1.51 to
       +2.08 V and lifted X and M3 by about 0.2 V, still rising at
       0.1 V/us, and the wake after it put Q3 at 1.519 V.
     - high
     - E1: the base clamp grows from 40 to 200 um on a driver of its own
       (120 um first, failure note 2.10), E1B is held at a quarter of VCC
       from the always-on hold divider instead of X, and CE1 grows to 4 pF
       because Q1 no longer conducts in a burst.
     - ``headroom`` runs a 100 ns burst from the settled power-down state
       and prints the drift of X, M3, TAP1 and E1B; ``make transmit`` runs
       2 us (doc/transmit.rst).
   * - W2
     - Q1's emitter-base junction rested at -1.27 V in power-down and
       reached -2.81 V in a burst, beyond the kit's 1.6 V.
     - high
     - E1, as above.
     - ``headroom`` q1_vbe_min_v, a figure of the project's own.
   * - W3
     - IREF ramps of 30 ns to 1 us with EN high released the stacks at 25
       to 35 % of IREF, and Q1 and Q3 reached 1.51 to 1.56 V.
     - high
     - E2: the detector compares an IREF copy with an rppd current from
       VCC and has hysteresis from a leg switched by its first inverter.
       It releases the stacks at 50 to 82 % of 200 uA and restores
       power-down at 37 to 65 % (detector bench, fast_hot and slow_cold
       at both ends of temperature and supply, doc/crossings.rst).
     - ``headroom`` IREF steps and 30 ns and 1 us ramps.
   * - W4
     - A 28 GHz tone of -27 dBm at the antenna took Q2 to 1.515 V at
       slow_cold, 125 C and 2.625 V, and no bench applied a signal in the
       vce row.
     - high
     - E3: bypassed drops of about 0.26 V in the L1 feed (75 ohm) and the
       L2 feed (120 ohm), and receive taps lowered to 0.525 of VCC.
     - ``headroom`` receive phase with a -25 dBm tone and a sweep to
       -10 dBm that prints safe_input_dbm.
   * - W5
     - VCC1 powered 10 us before VCC puts Q2 at the whole of VCC1.
     - high
     - Not made safe. VCC1 must not lead VCC, which the pin table states as
       a condition of use. The VCC1-first case of ``make sequencing`` shows
       what happens otherwise.
     - doc/sequencing.rst.
   * - W6
     - The printed drift of X moved from 0.3 to 3.3 V/us with the step
       control, so it was not a measurement.
     - medium
     - The drift is now the difference of two 10 ns averages over the last
       20 ns of the burst, and ``make transmit`` repeats a 200 ns burst at
       reltol 1e-4 and 1e-5.
     - doc/transmit.rst.
   * - W7
     - Thin margins: worst VCE 1.494 V, S11 -7.02 dB with the spirals at
       Q 12 and -5 % at fast transistors, and mu 1.0002 at 1 GHz.
     - medium
     - mu follows 1/abs(S22) where S12 is negligible, so a 1 kohm rppd
       shunt at RFOUT keeps abs(S22) below 1 at low frequency. The VCE
       and S11 figures after the rework are in section 6.
     - ``sp`` mu_min; ``headroom``; doc/crossings.rst.
   * - W8
     - The crossings of the specification's ranges had not been run.
     - medium
     - ``make crossings`` runs the sp, noise, wake, powerdown and trim
       benches at the transistor crossings and sp and noise at the spiral
       crossings, on the extracted core.
     - doc/crossings.rst.
   * - W9
     - Measurement tests could not fail for a wrong band or sweep edge,
       the dc-settle tolerances were loose, and repeated points, a
       zero-amplitude window and extra columns were accepted.
     - medium
     - Edge cases at both band and sweep ends, exact dc-settle checks (which
       found an averaging bug in dc_settle, now fixed), and rejections with
       their own tests.
     - ``tests/measure.test``.

5. Review of the input change
-----------------------------

Before it was built, the change E1 to E3 was given to a reviewer who had no
part in the design, with only the specification, the plan and a description
of the change. The reviewer built stand-in circuits from the description
with the kit's models, so the figures in the failing cases are the
stand-in's. The design's own figures in the fix column name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - At 125 C and 2.375 V the clamp's on-resistance rises to 22 ohm at ss,
       the base peaks at +1.13 V, and with E1B at 0.45 V Q1 rectifies 37 uA
       from X into E1B, which the megohm hold network cannot hold.
     - high
     - E1B's tap was raised from 0.18 to 0.25 of VCC (0.59 to 0.66 V).
       The burst at slow, 125 C and 2.375 V is one of the 2 us runs of
       ``make transmit``.
     - doc/transmit.rst.
   * - F2
     - The 120 um clamp's off-state loss raised the stand-in's noise figure
       at ff, 125 C and 2.625 V to 7.03 dB after a re-tune.
     - high
     - The design wins the noise back with RLX at 150 ohm, RB1 at 4 kohm and
       CE1 at 4 pF (failure note 2.1).
     - ``noise`` at every corner, section 6.
   * - F3
     - A detector trimmed to 160 uA at tt spreads from 131 to 198 uA over
       process, supply and temperature, so at ff and 2.625 V it never trips
       with IREF at 180 uA.
     - high
     - The nominal trip was set near 65 % instead. It spanned 50 to 82 % of
       200 uA on the first drawn core, below the 90 % of a 180 uA
       reference. On the redrawn core (make crossings on 4377cd1) it spans
       51.9 to 93.5 %, above that bound at fast_hot, -40 C and 2.625 V,
       which stands open in signoff/pending.
     - detector bench in doc/crossings.rst; IREF 180 uA case in
       doc/sequencing.rst.
   * - F4
     - The rppd reference leg draws 131 to 198 uA whenever VCC is up.
     - medium
     - The leg is switched by EN, and IREF is clamped with EN low, so the
       detector draws nothing in power-down.
     - ``powerdown``.
   * - F5
     - A feed drop gains each device half the drop, so a -20 dBm tone would
       still take Q2 or Q4 past 1.5 V (onset near -24.7 dBm by hand).
     - high
     - The largest safe input is measured rather than promised, by the
       level sweep of the headroom bench.
     - ``headroom`` safe_input_dbm, section 6.
   * - F6
     - Re-centring M3 to (VCC - drop)/2 throws away most of the drop for
       Q4.
     - medium
     - M3 is not re-centred. Its receive tap moved only from 0.540 to 0.525
       of VCC, to lower the lift on IREF return (failure note 2.7).
     - ``headroom``.

The reviewer also noted, without a failure: the IREF clamp must follow raw
EN (it does), the detector's node is slow at small overdrive (the wake
bench shows the cost, about 6 ns from EN to IOK), and VCC1 leading VCC stays
unsafe (W5).

6. Results after the rework
---------------------------

The figures below come from the whole ``signoff run`` of both
configurations in a clean clone of commit 87483f9 (orivane run started
2026-12-22 23:33 UTC, verdict PASS, planted faults 2 of 2 caught; core run
PASS), with the core extracted from its layout and stage two from its
schematic, and from ``make crossings`` on commit 0ea4524, whose circuit is
the same (run started
2026-12-22 21:15 UTC). doc/results.rst holds the full table of the sign-off
run. A design target that was missed is marked so.

.. list-table::
   :header-rows: 1
   :widths: 12 40 24 24

   * - Finding
     - Figure after the rework
     - Target or limit
     - Status
   * - W1, W2
     - 30 ns burst at +17 dBm from the settled power-down state at every
       corner and at -40 and 125 C, 2.375 and 2.625 V: Q1's lowest
       base-emitter voltage -1.195 V (fast_hot, 125 C, 2.625 V)
     - within the kit's 1.6 V
     - met; the 2 us slots are in doc/transmit.rst
   * - W3
     - IREF steps and 30 ns and 1 us ramps with EN high are inside the vce
       row's runs; a 20 us IREF return is in doc/sequencing.rst, 1.492 V
       at most
     - 1.5 V
     - met, see the vce figure below
   * - W4, F5
     - -25 dBm tone at every point of the vce row; the largest safe input is
       -24.5 dBm (fast_hot, -40 C, 2.625 V), and -10 dBm, the top of the
       sweep, at every 2.375 V point
     - aim -20 dBm
     - -25 dBm met; the -20 dBm aim is missed at two of the twelve points
       (fast_hot and tt at -40 C and 2.625 V, -22.2 dBm at tt)
   * - W7
     - highest VCE 1.492 V (Q3, fast_hot, 125 C, 2.625 V)
     - aim 1.45 V, limit 1.5 V
     - limit met, aim missed
   * - W7
     - worst S11 in band -10.97 dB (slow_cold)
     - aim -8 dB, limit -7 dB
     - met
   * - W7
     - lowest mu over 1 to 60 GHz 1.090 (slow_cold)
     - above 1
     - met
   * - W7
     - trim error 2.95 % (slow_cold), 5.48 % over the mismatch set
       (slow_cold, sample 20)
     - aim 5 %, limit 6 %
     - limit met, aim missed over the mismatch set (failure note 2.13)
   * - F2
     - noise figure at 28 GHz 4.96 to 6.43 dB over the corners
     - 7 dB
     - met; the 5.5 dB stretch is missed at tt (5.55 dB)
   * - 2.14, 2.15
     - worst S21 in band 16.07 dB (fast_hot) with the stage-two emitter
       resistor and LX and L2 retuned; 10.50 dB at the hot crossing of wcs
       HBT and bcs passives
     - 10 dB
     - met
   * - 2.16
     - noise figure 7.42 dB at 28 GHz at the hot crossing of wcs HBT and
       bcs passives
     - 7 dB
     - missed; 7.47 dB with the input spiral of failure note 7.1, open
       in signoff/pending

The orivane run notes that headroom operating points needed ngspice's
transient fallback (both slow_cold points at -40 C, by their logs). Those
points are the bench's start at t = 0 with the supplies at 0 V and IREF
already flowing, ahead of a 1 us supply ramp and several microseconds of
settling, so no measured window starts from them.

7. Review of the behavioural model
----------------------------------

Before it was built, the model's equations and its parameter extraction
were given to a reviewer who had no part in the design, with only the
specification, the plan and a description of the model. The reviewer
worked the cases on stand-in two-ports and a stand-in Verilog-A model with
the kit's HBTs, so the figures in the failing cases are the stand-in's.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - A unity-peak band-shape resonator whose centre is not at 28 GHz
       leaves the model low by its own response there, -0.52 to -1.41 dB.
     - high
     - The resonator is scaled to exactly 1 at 28 GHz (gain_at_ref in the
       model).
     - ``model`` s21_error_db at every corner.
   * - M2
     - Input and output admittances fitted at 28 GHz alone miss the band
       edges by up to -5.9 and +2.4 dB.
     - medium
     - The bench fits a series R-L-C input and a parallel G-C-L output from
       three frequencies and falls back to the 28 GHz element when a fit
       is not physical, which it is at every corner (failure notes 3.1 and
       3.2). The band-shape resonator is fitted to the chain's band, and
       the bench prints the worst error over 24.25 to 29.5 GHz.
     - ``model`` s21_band_error_db.
   * - M3
     - A negative output capacitance at fast_hot makes a transient abort or
       return a wrong level.
     - medium
     - An inductor replaces the capacitor when Im(Y22) is negative.
     - ``model`` c_out_ff and l_out_ph.
   * - M4
     - A Y22 taken with the 20 fF load inside counts the load twice, up to
       -0.34 dB.
     - medium
     - The LNA alone is taken between bare 50 ohm ports.
     - ``model``.
   * - M5
     - A first-order wake fitted as if the 80 ns run settled fully reads
       7 ns short at a 50 ns wake.
     - medium
     - tau_wake is moved on the model's own 80 ns run until its wake time
       agrees with the transistors' within 0.1 ns.
     - ``model`` wake_model_ns against wake_transistor_ns.
   * - M6
     - An enable state written on a variable compiles and wakes at once.
     - medium
     - The state is an internal node of the model.
     - ``model`` wake_model_ns.
   * - M7
     - A tanh fitted at a small compression misplaces the 1 dB point, and
       the transistors may not compress before a VCE reaches 1.5 V.
     - medium
     - v_sat is fitted at the transistors' 1 dB point when the sweep
       passes it, and otherwise held to 0.3 dB at the stop with the figure
       called a lower bound. At fast_hot the transistors clip harder than a
       tanh past the stop, so the bound does not hold beyond the largest
       safe input; both figures stay above the -20 dBm stretch row, and
       the datasheet gives the transistors' figure beside the model's
       (failure note 3.6).
     - ``model`` ip1db_dbm and its notes.
   * - M8
     - Where the limiter sits changes compression against frequency by up
       to 4.6 dB.
     - low
     - Not changed. The model's compression is fitted and quoted at 28 GHz
       only.
     - none.
   * - M9
     - A ladder's first step from zero amplitude reads low.
     - low
     - The first step is held longer, and compression is taken against the
       first step's gain.
     - ``model``.
   * - M10
     - The model has no S12, so K and db(S12) fail on its chain.
     - low
     - The bench runs neither on the model.
     - none.
   * - M11
     - The model is fitted to whatever circuit it is given, so a slip in
       the circuit moves the row only through the reverse transmission
       the model leaves out, and most slips leave it alone.
     - medium
     - The planted fault is a slip that feeds stage two's output back to
       its input: the resistor across L2 lands on IN (failure note 3.7).
     - the [[fault]] with fails = "spec:model" in the sign-off
       configuration.
   * - M12
     - The 1 dB points are taken against the -30 dBm step's gain, not the
       small-signal gain, so sit above the usual input 1 dB point.
     - low
     - Datasheet, README and results generator name the reference;
       figures unchanged.
     - none.

The reviewer found the noise fit well posed, one input noise current
enough to match the noise figure at 28 GHz, and the unilateral form within
0.07 dB at 28 GHz on the stand-ins once M1 was fixed. On this design the
unilateral model reads 0.17 dB above the transistors at tt (failure note
3.3), which is the feedback it leaves out.

8. Review of the first drawn core
---------------------------------

A review of the first drawn core, on copies of it, found that it passed
only because its extraction is capacitance only and the simulated netlist
was a merged copy, and that the vce row broke in two ordinary EN
sequences. The core was redrawn as an RF layout and the wake was changed
so that the lower devices lead (failure notes, sections 4 and 5). The
figures in the fix column come from the runs they name, on commit
de9ae28, and from ``make sequencing`` on commit 87a3d07, whose circuit is
the same and whose layout differs only in the B2 and S1OUT straps and the
RF resistor heads.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - Every RF terminal was reached through one cut a level, and XC1, XC3
       and XC4 through one Via4, TopVia1 and Via3 a plate: about 80 ohm
       from RFIN to Q1's base and 40 ohm from Q2's emitters to the X
       bypass. Added to a copy of the netlist, the input path alone gave
       NF 13.5 dB, S11 -4.1 dB and S21 7.5 dB at tt.
     - high
     - RF connections are straps on Metal5 and TopMetal1 with via arrays
       at every level, and the plates are reached through arrays. Q1's
       base path is 0.66 ohm and the X bypass 0.36 ohm at typical cuts,
       0.94 and 0.67 ohm at maximum cuts. With every connection's
       estimate added, the noise figure at fast_hot was 7.08 dB against
       6.86 dB without them (failure note 5.7), and is 6.69 dB with the
       input spiral of failure note 7.1, 6.80 dB at maximum cuts.
     - ``make layout`` (its printout), ``make wiring``.
   * - L2
     - XRF1 carried 3.2 mA through one Via1 at each end, 8 times the kit's
       Maximum Current Densities, and the collector bars, stubs and 1 um
       tracks of the stage-one path 1.5 to 2.3 times.
     - high
     - Every terminal is sized from a table of its current against those
       limits, halved for 125 C, and the script refuses a layout that
       falls short. The worst ratio is 1.00 (a single Via2 at the IREF
       clamp, 0.2 mA), and 0.94 on the stage-one path (XRF1's contacts).
     - ``make layout``.
   * - L3
     - The simulated netlist merged the 40 clamp fingers into one ng=40
       device, which simulated 0.17 dB better in noise figure and 0.28 dB
       better in S21 than the 40 devices drawn.
     - high
     - Fingers on B1 and E1B stay as drawn. On the redrawn core the
       simulated netlist and the unmerged extraction agree within
       0.002 dB in S21 and S11 and 0.001 dB in noise figure at every
       corner (README section 3.3).
     - ``signoff sim`` of sp and noise on both netlists.
   * - L4
     - XQD2 stood 262 um from Q2, XQ1R at one side of Q1A, Q1A and Q1B
       were translated, and the DAC legs were single devices of 1 to
       8.5 um fingers.
     - medium
     - Q1A, the replica and Q1B stand in one row with the replica's two
       devices (XQ1RA and XQ1RB, failure note 6.1) between mirrored halves, XQD2 between Q2A and Q2B, and the DAC is a row of
       unit fingers split about its centre with dummy pairs at both ends,
       as README section 3.1 describes.
     - ``signoff run`` of the core (LVS), trim row.
   * - L5
     - The core was 717 x 233 um with 57 channel tracks where at most 28
       nets cross, tall upright resistors, X's track 314 um long, and a
       picture without names, pins or scale.
     - medium
     - 667.4 x 149.2 um (99,567 um2, the 100,000 um2 target met): the RF
       nets stay inside the stage-one cluster, resistors are folded,
       tracks are packed at a 0.7 um pitch, and the picture names the
       devices and pins with a scale bar.
     - ``make layout``, ``make picture``.
   * - L6
     - A 10 ns EN-low pulse in receive at fast_hot put Q1 at 1.512 V,
       because the upper-base sources and receive dividers came back
       before Q1 and Q3 conducted; the quiet wake left 8 mV.
     - high
     - Receive dividers on a late enable timed by the mirror, VB2 tied to
       X at power-down, tap sinks 2 ns behind ENA (failure notes 4.1 to
       4.5). EN pulses of 1 to 100 ns both ways and EN edges with a
       receive tone stay within 1.5 V at fast_hot and slow_cold, the
       worst Q3 at 1.490 V (1 ns EN-low pulse, fast_hot). The quiet wake gives 1.409 V (Q1, fast_hot) against the
       1.45 V target (87a3d07). After the lower E1B hold of failure note
       6.2 (6deb444) they are 1.495 V and 1.414 V.
     - ``make sequencing`` (doc/sequencing.rst).
   * - L7
     - The clamp driver's channel noise reached Q1 through the clamp's
       gate (1.27 % of the output noise at tt).
     - low
     - A 2 kohm rppd in series with the clamp gate (failure note 4.6).
     - ``noise``.
   * - L8
     - core.sp and failure note 1.5 said E1B is tied to X in power-down,
       where it is tied to E1H. The headroom bench's operating point
       converged only through ngspice's transient fallback.
     - low
     - Both texts corrected. The headroom bench starts its transient from
       the unpowered state (failure note 4.8).
     - ``headroom``.

9. Review of the wake change
----------------------------

Before it was drawn, the wake change was given to a reviewer who had no
part in the design, with only the specification, the plan and a
description of the change with the power-down network's netlist. The
reviewer built a stand-in deck (Q1, Q2, Q3 and Q4 with lumped loads and
the power-down network as described) and worked EN sequences on it at
fast_hot and slow_cold, so the figures in the failing cases are the
stand-in's. The description left out XCE1 (4 pF on E1B) and the hold
resistor on X, which the stand-in replaced by a guess. The design's own
figures in the fix column come from ``make sequencing`` on commit
87a3d07.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Every footer turn-off kicks E1B through the footer's gate-drain
       capacitance to -0.20 V (fast_hot) and -0.39 V (slow_cold), so Q1
       reaches 1.62 and 1.59 V, on a stand-in with no capacitor on E1B.
     - high
     - No change. E1B carries XCE1 (4 pF), which the description left
       out, and the reviewer found that 2 pF already takes the kick to
       -0.07 V. The quiet power-downs in the sequencing cases leave Q1 at
       1.409 V at most (EN edges, fast_hot, 87a3d07; 1.414 V on 6deb444).
     - ``make sequencing``.
   * - R2
     - At power-down the base clamp acts about 1 ns before the VB2 tie
       reaches Q2's base, so Q2 follows and leaves X 150 mV (fast_hot)
       above its receive level.
     - medium
     - No change. In the design the clamp's gate is slowed by its 2 kohm
       resistor, and the EN-low pulses leave Q1 at 1.448 V at most (1 ns EN-low pulse, fast_hot), the next
       wake's peak with X lifted (87a3d07).
     - ``make sequencing``.
   * - R3
     - After an EN-low pulse the upper-base sources lead Q1 and Q3 by
       about 15 ns and the late enable leads Q1 by about 7 ns, so X and M3
       climb 190 to 220 mV; the reviewer expected the core to pass 1.5 V.
     - high
     - Confirmed in part: the worst case is Q3 at 1.490 V (1 ns EN-low pulse, fast_hot; 1.495 V on 6deb444), within the limit
       and above the 1.45 V aim. Moving the sources later was tried
       before and fails the other way (failure note 4.2), and half the
       VB3 decap (0.5 pF) lowered the peak by only 8 mV (1.482 V,
       scratch run of the 1 ns case at fast_hot), so it was not kept.
     - ``make sequencing``.
   * - R4
     - Any EN-low pulse, even 1 ns, clears IOK, so each glitch becomes a
       full power-down and wake with about 8 ns of detector latency.
     - low
     - No change. The wake row is measured from EN with the detector in
       the path, and the sequencing cases run every pulse through the
       full cycle.
     - ``wake``, ``make sequencing``.

The reviewer found no fault in EN-high pulses of 1 and 3 ns in
power-down, in the quiet wake at slow_cold, or in Q2, Q4 and the replicas,
which stayed at or below 1.37 V in every case. A -25 dBm receive tone
moved the stand-in's peaks by 15 mV or less, which the reviewer called
weak coverage.

On the redrawn core the orivane sign-off run of commit de9ae28 missed two
rows that the first drawn core met: vce by 0.4 mV (Q2 at 1.5004 V after
the burst at slow_cold, 125 C and 2.625 V) and trim_mismatch (6.036 % at
slow_cold, sample 7). Failure notes 6.1 and 6.2 give their causes and
fixes, the replica split in two and E1B held at an eighth of VCC, and
README section 2 gives both rows as the sign-off run of the fixed core
printed them.

10. Typical and slow transistors at 125 C
-----------------------------------------

The case below was found on the landed design and is covered by rows of
the crossing configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - tt and ss at 125 C: NF 7.30 to 7.88 dB, band S21 9.99 dB at ss,
       2.375 V.
     - high
     - 1 nH input spiral and 385 fF XC1: S21 met, NF met at tt, 7.32 dB
       at ss open (failure note 7.1).
     - ``make crossings``.

11. Latch-up ties of the drawn core
-----------------------------------

The case below was found on commit 5cf4e2f, with each part of N+Activ
measured against LU.b rather than each shape as the kit's deck does.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - U1
     - The middles of XMFOOT's and XMCLAMP's finger rows, at (334.7,
       74.3) and (411.2, 39.5) um, lay more than 20 um from a substrate
       tie (LU.b).
     - high
     - A ptap strip along each source strap (failure note 5.11); the
       script refuses N+Activ beyond 20 um of a tie.
     - ``make gds``, ``signoff run`` of the core.
