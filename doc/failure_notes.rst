.. ----------------------------------------------------------------------------
.. failure_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

Orivane failure notes
=====================

1. First cut
------------

Each failure below was seen in an ngspice run of the first cut. Runs named
scratch were made with the kit's corner libraries outside signoff while
sizing, on the schematic netlists, at the process corner named with the
temperature and supply given. Their figures are quoted as seen and are not
sign-off figures.

1.1 Negative input resistance below the band
   With 200 ohm across Lx, Q1's collector load was inductive below 26 GHz
   and Q1's collector-base capacitance gave RFIN a negative real part
   (-6.6 ohm at 24 GHz, scratch S-parameter run at tt). Lx was raised to
   250 pH with 60 ohm across it, which puts the load resonance below the
   band. RFIN then presents about 24 - j42 ohm at 28 GHz.

1.2 Large base clamp costs 1 dB of noise figure
   A 400 um hv NMOS clamp at Q1's base (5 ohm on) kept Q1 off in transmit
   but added 170 fF and its well noise to the input. The noise figure rose
   from 5.3 dB to 6.3 dB at tt and to 7.3 dB at fast_hot (scratch noise
   runs). The clamp was returned to 40 um and the emitter footer of 1.3
   was added instead.

1.3 Transmit burst collapses the stage-one stack
   With EN low and +17 dBm at the antenna, Q1's base swung to 1.4 V and Q1
   rectified 5.5 mA from X. X fell to 0.29 V and Q2 saw 3.6 V (scratch
   transient at fast_hot, 60 ns burst). An hv NMOS footer under Q1's
   emitter now opens in power-down, so the burst can only charge the
   emitter node.

1.4 Footer drop starves Q1
   The drop across the footer lowered Q1's VBE against its replica and
   stage one lost 2 dB of gain. The replica got its own footer, scaled to
   its share of the current.

1.5 Burst charges the footer decap from X
   With 8 pF under the footer, the first nanoseconds of a burst drew the
   charge of that decap through Q1 from X. X fell to 0.75 V and Q2 reached
   2.89 V (headroom bench at tt, 125 C, 2.625 V). The decap was cut to
   500 fF, C4 was raised to 8 pF, and in power-down E1B was tied to X, so
   Q1 had no collector-emitter voltage and nothing left to charge. The burst
   then left Q2 at 1.46 V (scratch transient at fast_hot, 25 ns burst). The
   input rework of section 2 later moved the tie to E1H, a quarter of VCC
   from the hold divider, and note 6.2 lowered E1H to an eighth of VCC,
   where E1B now rests in power-down.

1.6 Power-down taps lifted by leakage at 125 C
   Leakage of off PMOS devices into the taps lifted them by 50 to 60 mV at
   fast_hot, so X sat at 1.51 V with EN low and Q1 saw more than 1.5 V
   (scratch operating point). The hold divider ratio was set below the
   receive dividers'.

1.7 Wake too slow
   The first wake took 53.8 ns at tt (signoff sim of the wake bench). The
   PMOS mirror gate PDAC carried 2.4 pF of gate charge and was pulled down
   from VCC by the 50 uA DAC current alone. The mirror was made with 1 um
   channels and the DAC current into it doubled to 100 uA.

1.8 Stack overstress on mode changes
   Scratch runs of the headroom sequence without the burst, at tt and
   -40 C or 125 C with 2.625 V, found the following, each fixed in turn.

   - On wake, VB2 lagged VB1 and Q1 pulled X down, so Q2 reached 1.97 V.
   - DAC-copy sinks under the taps rose before the replica sources, which
     were still charging the upper-base capacitors, and dragged the taps
     down by 0.35 V. When slowed, they lagged and lifted the taps instead.
   - VB4 rose before Q3 conducted and lifted M3 through Q4's base
     capacitance, so Q3 reached 1.76 V.
   - At EN falling the receive-divider switches opened in the wrong order,
     and the upper-base capacitors emptied into the held taps, lifting M3
     to 1.65 V.
   - With IREF removed and EN high, the lower rails decayed more slowly
     than the upper ones, and on its return Q1 led and Q2 reached 1.8 V.
   - At EN falling the footer's gate charge kicked E1B to -0.18 V, so Q1
     saw 1.57 V.

   The fixes: the upper-base replicas are fed from VCC through a resistor,
   with a matching diode and resistor taking the same current out of the
   tap; each tap has its own 16 kohm receive divider with 2 pF of split
   decoupling; each divider's top and bottom switches are driven from ENB
   and a lightly loaded inverter of it, so they move within one gate
   delay; X and M3 are held from their taps through 2.5 kohm, which
   carries no current in power-down; a lost IREF forces the power-down
   state through a detector, so its return is an ordinary wake; E1B is tied
   to X in power-down (to E1H since section 2). The worst VCE of the same
   runs fell to 1.49 V.

1.9 Trim drift from base current
   The stage-one reference leg also carried Q1's base current, whose share
   went from 2 % at -40 C to 6 % at 125 C, and one slow_cold mismatch sample
   ended 7.24 % off after trim (signoff sim of the trim bench). The replica
   was doubled to an eighth of Q1 on a 400 uA leg, and its footer scaled to
   match. The worst sample at slow_cold then read 5.93 %.

2. Input rework and drawn core
------------------------------

The failures below were met while reworking the input, the reference
detector and the stack feeds, and while drawing the core. Scratch runs were
made with ``signoff sim`` on scratch decks or copies of the benches, on the
schematic netlists, and are quoted as seen.

2.1 Base clamp costs noise figure
   Growing the base clamp from 40 um to 120 um raised the noise figure at
   28 GHz from 5.47 to 5.69 dB at tt and from 6.43 to 6.62 dB at fast_hot
   (noise bench). The clamp's off-state loss at B1 sets most of it. It was
   won back elsewhere: CE1 from 0.5 to 4 pF (0.07 dB), RB1 from 2 to
   4 kohm with the replica resistor doubled to match (0.06 dB) and RLX from
   60 to 150 ohm (0.35 dB). The noise figure then read 5.26 dB at tt and
   6.13 dB at fast_hot, with S11 no worse than -9.6 dB.

2.2 Detector regeneration stops ngspice
   The first comparator fed its hysteresis leg from the third inverter, so
   the loop had no gain until the output had nearly switched. On a 20 us
   IREF ramp ngspice stopped with "timestep too small" at the trip point at
   several corners, blaming Q1. The hysteresis leg now takes its gate from
   the first inverter, whose output carries 100 fF. Every 1 us ramp then
   ran at all three corners and both ends of temperature and supply, but a
   20 us ramp still stopped ngspice at some corners (fast_hot at -40 C and
   2.375 V among them), so ramps slower than 1 us are not covered by any
   bench.

2.3 Operating point lost with the bistable detector
   The noise bench's operating point failed at tt ("Transient op failed")
   once the detector had hysteresis, although the sp bench at the same
   corner converged. The sp, noise and power decks now give ngspice a
   nodeset with IOK and ENA high and ENB low.

2.4 Wake slowed by the detector and the VB1 decap
   The wake took 29.9 ns at tt and 32.6 ns at slow_cold (wake bench). EN
   reached IOK in about 6 ns, and VB1 took 11 ns to charge its 4 pF from
   the 400 uA mirror leg. VB1's decap was cut to 2 pF, which brought the
   wake to 25.9 ns at tt and 28.0 ns at slow_cold.

2.5 Base clamp on ENB lifts X at power-down
   With the 120 um clamp gate on ENB, ENB rose in about 2 ns, the bottom
   divider switches on ENS opened before the top ones on ENB, and X rose to
   1.486 V at fast_hot, -40 C and 2.625 V, 3 ns after EN fell (scratch
   headroom run). The clamp now has its own inverter on ENS, and X peaked
   at 1.449 V.

2.6 Upper-base shorts dump charge into the taps
   PMOS switches that shorted VB2 and VB4 to their taps at power-down
   stopped the follower lift, but the 0.9 pF on VB4 then shared its charge
   with the 2 pF on TAP2 and lifted M3 to 1.53 V. A 1 pF VB3 decap, tried
   to let Q3 conduct first on wake, made the power-down lift worse because
   Q3 then turned off sooner. Both were taken out.

2.7 Mid-node lift on IREF return and at power-down
   With the receive taps at 0.535 and 0.540 of VCC, Q3 reached 1.558 V when
   IREF returned at fast_hot, -40 C and 2.625 V, and Q1 reached 1.51 V at
   EN falling (headroom sequence without its RF phases). Both receive taps
   were lowered to 0.525 of VCC, which left Q3 at 1.487 V and Q1 at
   1.462 V as the worst of the twelve supply and temperature points.

2.8 Extracted operating point lost at fast_hot
   With the core extracted, the sp and noise operating points failed at
   fast_hot although the schematic converged at the same corner, and a
   nodeset on the stack nodes alone did not help. A guess at every node of
   the bistable detector and enable chain did (benches/enabled.sp, included
   by the sp, noise, power and trim decks).

2.9 Headroom bench timed out on the extracted core
   The headroom bench with 180 ns of 28 GHz signal took 8.5 min on the
   schematic and ran past signoff's 30 min limit on the extracted core.
   Magic writes each finger of a multi-finger hv MOS as a device of its own
   (184 MOS in place of 56), and the extracted wiring adds 823 capacitors.
   scripts/merge_fingers.tcl now joins parallel fingers into one device of
   ng fingers, which halved the wake bench (306 s to 158 s in a scratch run
   at tt), and the RF phases of the headroom bench were cut to a 5 ns tone,
   a 30 ns level sweep and a 30 ns burst. The 2 us bursts run outside CI in
   ``make transmit``, on the schematic.

2.10 Burst swing reaches Q2 at slow_cold
   With the 120 um base clamp, the headroom bench on the extracted core at
   slow_cold, 125 C and 2.625 V put Q2 at 1.526 V during the +17 dBm burst.
   The clamp's on-resistance is highest at ss and 125 C, and the burst
   swing it left at C1 and Q2's base B2 was the one that grew with it. The
   clamp was grown to 200 um (40 fingers) on the same driver, which brought
   Q2 to 1.452 V in a scratch burst at the same corner and cost about
   0.08 dB of noise figure on the schematic (6.09 dB at fast_hot, 5.26 dB
   at tt).

2.11 Second VCE window read the level sweep's peak
   The 200 ns bursts of ``make transmit`` at fast_hot, 125 C and 2.625 V
   reported Q1 at 1.588 V in the headroom bench's second window, which
   opened at the instant the receive sweep reached -10 dBm, so it read the
   sweep's own peak (the sweep maximum was 1.602 V) rather than the later
   phases. The window now opens 20 ns after the tone ends. The corrected
   bench has not been rerun at the time of this note.

2.12 Safe-input measure found nothing below 1.5 V
   In the clean-clone CI run of commit d2efd6a the vce row gave no value at
   7 of its 12 points: at tt, -40 C and 2.375 V no stack device reached
   1.5 V in the level sweep, and the measure of the crossing instant, which
   ran before the test for it, failed and voided the run. The crossing is
   now measured only when the sweep reaches 1.5 V, and safe_input_dbm is
   -10 dBm, the top of the sweep, otherwise.

2.13 Trim residual at slow_cold over the mismatch set
   The same CI run gave 6.139 % at slow_cold sample 7 and 6.045 % at tt
   sample 20 against the 6 % limit, with the code chosen to bring the VCC1
   pin to 3.2 mA. The pin reads Q2's collector current, 0.85 % below Q1's
   on the mean of the three corners' samples, and the held code drifts
   further towards -40 C than towards 125 C (slow_cold: +2.2 % and -1.4 %
   at 2.5 V about 27 C), so the errors sat on the high side. Mismatch also
   widens a sample's spread over the grid from 2 % to 7.4 %, because an
   offset between Q1 and its replica changes with VT. The pin target is now
   3.15 mA. Re-choosing the code from the same runs' sweeps gave 5.32 % as
   the worst of the 57 runs whose sweeps were complete (nominal and
   mismatch, three corners); the rerun with the new target is in the
   README.

2.14 Stage-two swing at -40 C under a receive tone
   The same CI run, with the safe-input measure repaired, gave Q3 1.712 V
   at fast_hot, -40 C and 2.625 V, 1.560 V at tt at the same point and
   1.546 V at fast_hot, -40 C and 2.375 V, all during the -25 dBm tone. The
   gain is highest at -40 C, and stage two is then driven hard enough that
   its collector current is pulsed and M3 swings 0.67 to 0.83 V peak to
   peak, so Q3's VCE peaks 0.3 to 0.45 V above its rest. A smaller Q4
   (10 to 5 or 4 units) moved Q3 by only 20 to 45 mV in scratch tone runs
   (tt and ff at -40 C and 2.625 V, extracted core). An rsil emitter
   resistor under Q3 linearises the stage. With 0.5 square (about 4 ohm)
   the same runs gave Q3 1.375 V at tt and 1.387 V at ff. It costs about
   3.8 dB of S21 (band minimum 17.4 dB at tt and 15.1 dB at fast_hot, sp
   bench) and 0.02 to 0.03 dB of noise figure, and the crossing of wcs HBT
   with bcs resistors and capacitors at 125 C drops to 9.70 dB at 29.5 GHz
   (signoff sim of the sp bench on the crossing configuration), which is
   listed as open.

2.15 Band edge below 10 dB at the hot wcs-HBT crossing
   After note 2.14 the crossing of wcs HBT with bcs resistors and
   capacitors at 125 C and 2.5 V gave S21 9.70 dB at 29.5 GHz (sp bench of
   benches/crossings.toml, extracted core). Three changes were tried, each
   with the sp bench at the crossing and the main corners and the headroom
   bench at fast_hot, -40 C and 2.625 V, where note 2.14 was met:

   1. Q3's emitter resistor replaced by a 15, 22 or 30 pH emitter inductor,
      which degenerates without a DC drop: 12.18, 11.97 and 11.74 dB at
      the crossing, but Q3 at 1.585 V with 22 pH. Not kept.
   2. LX from 250 to 200 pH with L2 from 150 to 160 pH, which moves the
      gain towards the upper band edge: 10.83 dB at the crossing and
      1.3 dB more at the main corners, but Q3 at 1.504 V; LX 180 pH with
      L2 180 pH gave 12.24 dB and 1.574 V. Not kept.
   3. LX 215 pH with L2 155 pH: 10.50 dB at the crossing, band minimum
      18.20, 19.42 and 16.07 dB at tt, slow_cold and fast_hot, noise figure
      5.55, 4.96 and 6.43 dB, and Q3 at 1.457 V (headroom bench, fast_hot,
      -40 C, 2.625 V). Kept.

2.16 Noise figure above 7 dB at the hot wcs-HBT crossing
   The same crossing gives 7.48 dB at 28 GHz. A .noise run of the noise
   bench's deck at the crossing puts 27 % of the output noise in the LNA
   winding's resistance and 4 % in the antenna winding's, 38 % in Q1 and
   11 % in Q2; the duplexer alone has a 3.85 dB noise figure at 125 C by
   the architecture. The schematic core gives 6.94 dB at the crossing, so
   about 0.5 dB comes from the drawn core's parasitics. Four changes were
   tried with the noise bench at the crossing:

   1. LE from 20 pH to 12, 28 and 36 pH: 7.48 to 7.49 dB.
   2. Stage-one current 16 % and 28 % higher (trim codes 12 and 15 at the
      crossing): 7.28 and 7.17 dB, still above the limit at 28 % more
      current, which the trim range and the power budget do not leave.
   3. Q1 of 24 units instead of 16 at the same current (schematic core):
      7.34 dB against 6.94 dB, worse.
   4. The retune of note 2.15: 7.41 dB in the scratch run, 7.42 dB in
      make crossings.

   With the duplexer's share fixed and Q1's current and size tried both
   ways, no change within this architecture brings the crossing under 7 dB.
   It stays listed as open with its best figure.

2.17 The returning-reference case now runs
   Note 2.2 left IREF ramps slower than 1 us without a bench, because a
   20 us ramp stopped ngspice at some corners. benches/sequence_iref_ramp.sp
   holds the supplies and EN high and returns IREF from zero over 20 us.
   Before the retune of note 2.15 it ran at fast_hot and slow_cold, each at
   -40 and 125 C and 2.375 and 2.625 V, with the highest VCE 1.490 V (Q3,
   fast_hot, 125 C, 2.625 V) and the stage-one current within 4.1 % of
   3.2 mA at the end (scratch signoff sim of benches/crossings.toml). It is
   part of make sequencing, which on the retuned design gives 1.492 V at
   fast_hot and 1.289 V at slow_cold (doc/sequencing.rst).

3. Behavioural model
--------------------

The failures below were met while fitting the Verilog-A model to the
transistors. Runs were made with ``signoff sim`` on the model bench, or with
a copy of the bench that took a corner's transistor runs from an earlier
run, on the extracted core and the schematic of stage2 before the stage-two
emitter resistor of note 2.14 was added, and are quoted as seen.

3.1 Input impedance falls in reactance over the band
   The series R-L-C fit of the input impedance at 24.25, 28 and 29.5 GHz
   gave L = -196 pH at tt and -164 pH at slow_cold, because the reactance
   becomes more capacitive towards 29.5 GHz (-34 ohm at 24.25 GHz, -39 ohm
   at 28 GHz on Z11 at tt). The bench then takes the 28 GHz element alone,
   a series R and C (14.6 ohm and 147 fF at tt), and the band-shape
   resonator takes up the band edges, which leaves the model within
   0.014 dB of the transistors' S21 from 24.25 to 29.5 GHz at tt.

3.2 Output is series-resonant, not a parallel tank
   The parallel G-C-L fit of Y22 gave C = -1.36 pF at tt. Through the
   200 fF DC block the output looks like a series resonance near 28 GHz,
   8.2 ohm at 28 GHz against 6.1 - j9.8 ohm at 24.25 GHz and 9.3 + j3.0 ohm
   at 29.5 GHz. The 28 GHz element alone is used, a capacitor at tt
   (45.5 fF across 120 mS) and an inductor at slow_cold (158 pH), where
   Im(Y22) is negative.

3.3 A loaded input admittance made the comparison an identity
   With Y11 as the model's input admittance the model chain read 21.727 dB
   at 28 GHz at tt against 21.562 dB on the transistors, because the model
   has no Y12 and Y12 through the 8 ohm output moves the input admittance
   by a few percent. Taking Y11 - Y12 Y21 / (Y22 + YL) instead, with YL the
   chain's 50 ohm and 20 fF, brought the error below 0.001 dB at every
   corner, but it makes the unilateral model exact at 28 GHz for any
   linear circuit, so the model row could not fail on a planted slip. The
   input takes Y11 again, and the error the row reads is the feedback the
   model leaves out.

3.4 Compression point 5 dB low from a deep fit
   At slow_cold no npn13G2 reaches 1.5 V up to -10 dBm, where the
   transistors compress by 13.4 dB. A tanh fitted there gave the model's
   1 dB point at -28.15 dBm, while the transistors compress by 1 dB at
   -22.84 dBm, because the stages clip much harder than a tanh. A ladder
   that passes 1 dB before its stop is now fitted at that point.

3.5 Compression point moved by the transient's gain
   Fitting the tanh analytically from the .sp swing at RFIN left the
   model's 1 dB point 0.35 dB low when referred to the -30 dBm step (where
   a tanh has already lost 0.1 dB) and 0.8 dB high when referred to zero
   amplitude. The transient at 20 points a period reads the chain's gain
   about 0.3 dB below the .sp value, so the swing at the limiter is not
   the one the .sp predicts. v_sat is now moved on the model's own ladder until it
   reads the fitted compression within 0.02 dB, which puts the model's
   1 dB point within 0.06 dB of the transistors' at tt and slow_cold.

3.6 Bounded compression point above the transistors' at fast_hot
   At fast_hot Q3 reaches 1.519 V at -21 dBm, where the transistors are
   0.63 dB above their small-signal gain, so v_sat is set to give 0.3 dB
   there and the model's 1 dB point reads -16.15 dBm. The steps past the
   stop, with Q3 above 1.5 V, show the gain rising up to -23 dBm and then
   falling by 0.6 to 0.8 dB a dB, which is 1 dB of compression at
   -18.65 dBm. The stages clip harder than a tanh, so a tanh held to 0.3 dB
   at the stop is not a lower bound here. The bench now says so in a note,
   and the fast_hot figure of the stretch row was not taken as met.

   With the stage-two emitter resistor of note 2.14, the model bench of the
   clean-clone CI run of commit 2533c87 stopped the fast_hot ladder at
   -16 dBm (Q3 at 1.517 V) with 0.118 dB of compression, so v_sat again
   gives 0.3 dB at the stop and the model reads -11.08 dBm. The steps past
   the stop compress by 1 dB at -14.52 dBm. Both figures lie above the
   stretch row's -20 dBm, so the row holds on the transistors' own figure
   too, and it is no longer listed as open. The model's compression point
   at fast_hot is an extrapolation past the largest safe input; the
   datasheet gives the transistors' figure beside it and says so.

3.7 No planted slip moved the model row
   The model is fitted to the planted circuit's own runs, so a slip moves
   the row only through what the model leaves out, which at 28 GHz is the
   LNA's reverse transmission: the row reads the product of Y12 and Y21
   against the source and load admittances. Five slips tried on tt model runs (upper-base
   bypass of Q4 a tenth of its size, Q4's collector and emitter swapped, a
   DC block on M3, a line into Q4's base, C3 onto S1OUT) left the error at
   0.025 to 0.13 dB. Scratch runs that took the LNA's two-port at 28 GHz
   from the extracted core at all three corners and worked out the chain
   with and without Y12 (they give the bench's figures to the last digit on
   the same runs) then screened further slips. L2 fed from VF1, or L1 from
   VF2, lifts S12 from -69.6 to -55 dB, but the added feedback sits near
   quadrature at tt and gives 0.13 and 0.10 dB there (0.54 and 0.49 dB at
   fast_hot). Stage two's ground pin on E1B does nothing in ngspice, where
   a node named GND is ground inside every subcircuit. The 150 ohm resistor
   across L2 landing on IN instead of VF2 gives 0.61 dB at tt, 0.83 dB at
   slow_cold and 0.25 dB at fast_hot (model bench runs at tt and slow_cold
   on the planted copy), and is the planted fault of the model row
   (tests/faults/rl2_on_input.patch). With LX and L2 retuned (note 2.15),
   the sign-off runs of commits 0ea4524 and 87483f9 caught it on the model
   row with 0.174 to 1.005 dB, two of the three corners above 0.5 dB.

4. Lower-device-first wake
--------------------------

The failures below were met while reworking the enable sequence. Runs were
made with ``signoff sim`` on the schematic netlists of core and stage2,
with a scratch deck that wakes the stacks, holds receive for 400 ns and
drops EN for 10 ns, at fast_hot (125 C, 2.625 V) unless stated.

4.1 EN-low glitch lifts X and M3 past 1.5 V
   With the upper-base sources and the receive dividers on ENB, a 10 ns
   EN-low pulse put Q1 at 1.509 V and Q3 at 1.508 V. At EN falling, VB1's
   clamp turns Q1 off within a nanosecond while VB2 stays at its receive
   level, so Q2 acts as a follower and lifts X from 1.24 to 1.44 V. X then
   feeds TAP1 through its 2.5 kohm leg, TAP1 rises by 0.12 V in 10 ns, and
   on the return of EN the sources drive VB2 to 2.08 V before Q1 conducts.
   The quiet wake alone gave Q1 1.419 V and Q3 1.457 V.

4.2 Upper bases after the lower devices collapse X and M3
   With the sources and the receive dividers switched from a late enable
   (a 50 uA copy of the mirror charging 100 fF), Q1 conducted while VB2 was
   still near its tap. X fell to 0.88 V and M3 to 0.70 V, and the quiet
   wake gave Q2 1.724 V and Q4 1.915 V. With 25 fF the enable came about
   3 ns earlier and still gave Q2 1.504 V and Q4 1.632 V. X carries 8 pF
   and M3 only a few fF, so a few nanoseconds of Q1 or Q3 current without
   their upper device pull them down by volts. The sources stay on ENB, and
   only the receive dividers wait for the late enable, which took the quiet
   wake to Q1 1.376 V and Q3 1.362 V.

4.3 Ties of the upper bases at power-down
   An NMOS tie from VB2 to X on ENB did not conduct in time, because its
   source sits at X, and a PMOS tie on ENA closed 1.5 ns after the lift
   (Q1 1.470 V and 1.464 V in the glitch). A 12 um PMOS tie on ENS, which
   falls with the lower-base clamps, empties VB2 into the 8 pF of X and
   left Q1 at 1.428 V, with Q3 at 1.482 V now the worst. The same tie from
   VB4 to M3 in stage two put Q3 at 1.675 V, because VB4's 0.9 pF then
   dumps into M3, which has only a few fF, so it was not kept. A tie from
   VB4 to X gave Q3 1.399 V and Q1 1.453 V in the glitch, but the headroom
   bench at fast_hot, -40 C and 2.625 V then stopped with "timestep too
   small" in Q4 at 6.2 us, as IREF returned, and Q1 reached 1.486 V when
   IREF was removed with EN high, because the tie then dumps VB4's 0.9 pF
   into an X that has already risen. It was taken out, and the headroom
   run without it reached 6.5 us with Q1 at 1.408 V.

4.4 Sinks drag the taps on wake
   With the receive dividers waiting for the late enable, the tap sinks on
   ENA drew on the taps while the sources were still charging VB2 and VB4,
   and TAP2 fell by 70 mV, so Q4 reached 1.412 V in the quiet wake. Sinks
   on the late enable instead let the sources lift the taps, and the
   glitch gave Q1 1.537 V and Q3 1.616 V. With the sinks on ENA through
   20 kohm and 100 fF, about 2 ns later on both edges, Q4 fell to 1.377 V
   in the quiet wake, but the headroom bench's first wake at fast_hot,
   -40 C and 2.625 V still gave 1.457 V, because TAP2 is held at 1.205 V
   there. 40 kohm and 200 fF (about 8 ns) gave 1.422 V there, but the
   longer drain at power-down left X 74 mV low 2 us later, and the
   headroom bench at slow_cold, 125 C and 2.625 V put Q2 at 1.509 V at the
   start of the burst. Stopping the sinks at once at power-down (an NMOS
   on ENB across the 200 fF) brought that to 1.471 V but let the 10 ns
   glitch take Q3 to 1.559 V, since the sinks no longer drain the tap that
   M3 lifts. The 2 ns delay was kept: 1.483 V in that burst and 1.488 V in
   the glitch.

4.5 VB3 decap delays Q3
   With 2 pF on VB3 and half of VB1's current, Q3 conducted about 2 ns
   after Q1 and the glitch gave Q3 1.536 V. The decap was cut to 1 pF,
   which gave 1.484 V.

4.6 Decoupling the clamp gate costs noise figure
   The clamp driver's NMOS gave 3.1 % of the output noise at tt (.noise
   per device at 28 GHz, source resistance excluded). A 0.5 or 1 pF cmim
   from ENC to GND cut it to 0.1 % but raised the noise figure from 5.26
   to 5.50 and 5.56 dB at tt, because the clamp's gate then sits at RF
   ground and its own share grew from 3.9 to 10 %. A 2 kohm rppd in series
   with the clamp gate instead left the driver at 0.04 % and brought the
   noise figure to 5.06 dB.

4.7 Footer gate pulls E1B below ground at power-down
   The footer's gate charge takes E1B to -0.05 V as ENA falls, which adds
   to Q1's VCE until the XMEX path slowly pulls E1B towards E1H. A 100 fF
   cap from ENB to E1B did not help, because ENB rises while the footer is
   still on and the footer absorbs the charge. It is left as it is.

4.8 Headroom operating point
   The headroom bench starts with every supply at zero, where the kit's MOS
   and HBT models give ngspice a singular matrix (internal nodes of off
   devices and HBT thermal nodes). Every corner then went through dynamic
   gmin stepping, with a NaN from the self-heating limiter on the way. A
   nodeset on IREF, a 1e12 ohm shunt at every node (rshunt), IREF ramped
   with the supply, and supplies held at 2.625 V from the start all still
   needed gmin stepping. The bench now starts its transient from the
   unpowered state (uic), which is its stated initial condition, and the
   log holds no stepping or fallback note.

5. RF layout of the core
------------------------

The failures below were met while redrawing the core with strapped RF
connections. Runs were made with ``signoff sim`` of signoff/orivane.toml on
the extracted core at the corner named, unless stated.

5.1 One cut a level in the RF path
   The first drawn core reached every RF terminal through one cut a level,
   and its MIM plates through one Via4 or TopVia1. At the typical cut
   resistances of the Process Specification that put about 80 ohm in front
   of Q1's base and about 40 ohm between Q2's emitters and the X bypass,
   which a capacitance-only extraction does not see. Every RF connection is
   now a strap with a via array at each level, the plates are reached
   through arrays, and the script prints each connection's estimate: 0.67
   ohm on Q1's base path and 0.36 ohm on the X bypass (README section 3.2).

5.2 Stubs above the kit's current density
   The same core carried XRF1's 3.2 mA through one Via1 at each end and the
   stage-one current through 1 um Metal3 tracks, up to 8 times the kit's
   Maximum Current Densities. Every terminal is now sized from a table of
   its current against those limits, halved for 125 C, and the script stops
   and names the terminal that falls short. The worst ratio is 1.00, a
   single Via2 at the IREF clamp, which carries the reference's 0.2 mA only
   in power-down.

5.3 A merged clamp simulates differently
   The simulated netlist merged the 40 drawn fingers of XMCLAMP into one
   ng=40 device, which the kit's PSP model simulates differently: at tt
   the raw extraction of the first drawn core gave NF 5.72 dB, S21 band
   minimum 17.92 dB and S11 -12.11 dB against 5.55, 18.20 and -11.60 dB
   from the merged copy. Fingers on B1 and E1B are now left as drawn, which
   brought the merged copy within 0.001 dB of the raw netlist at tt,
   slow_cold and fast_hot on that core. Merging the footer as well moved
   S11 by 0.02 dB, so E1B stays unmerged too. The wake transient then took
   263 s at tt instead of 171 s.

5.4 Floating resistor bodies slow the transient
   Magic leaves the body of each folded resistor segment as a node of its
   own, coupled to its neighbours by wiring capacitance and tied to nothing
   else at DC. The 109 such nodes of the redrawn core made the wake
   transient about 6 times slower (4 ns scratch run: 62 s against 11.5 s).
   scripts/floating_nets.tcl now folds each of them into the capacitors
   around it (Kron reduction), which keeps the series capacitance between
   the nets it joined (227.8 fF in series form) and drops 0.07 fF of folds
   below 1 aF.

5.5 Operating point lost at fast_hot on the redrawn core
   The sp and noise operating point of the redrawn core failed at fast_hot
   with a NaN from the HBT self-heating limiter. The nodes of the new late
   enable and the clamp gate resistor had no nodeset. benches/enabled.sp
   now sets NLATE, ENLB, ENL, ENK and ENCG to their receive states, and
   the operating point converges at every corner.

5.6 Strap capacitance costs gain and noise figure
   The straps add capacitance where the first drawn core had single cuts:
   E1 rose from 12 to 46 fF, C1 from 20 to 35 fF and S1OUT from 15 to
   39 fF, with 12.5 fF between E1 and B1 (3.7 fF before) and 11.7 fF
   between C1 and E1. The band minimum S21 fell by 1.5 to 1.8 dB and the
   noise figure at fast_hot rose to 6.84 dB. Removing single couplings from
   a copy of the netlist (sp and noise at fast_hot) showed where it goes:
   the 27 fF from B1 to GND is worth 0.37 dB of noise figure, E1 to B1
   0.17 dB, and C1 and S1OUT 1.1 dB of S21 each. Of B1's capacitance,
   16 fF to GND and 7.7 fF to the clamp's gate are the clamp's own drain
   stripes (seen with the clamp's drain cut from B1 in a scratch
   extraction), which the straps do not change. L1 was retuned from 200 to
   170 pH and LX from 215 to 190 pH, which gave back 1.2 dB of S21 at every
   corner and left the noise figure as it was (6.83 dB at fast_hot).
   Bringing B2 and S1OUT under 1 ohm afterwards (B2's band on Metal3 to
   Metal5 under both Q2 halves, S1OUT's band widened up to the GND bus)
   added 12 fF to B2 and 10 fF to S1OUT, which cost another 0.5 dB of S21
   and 0.03 dB of noise figure at fast_hot. L1 at 150 or 160 pH, with LX at
   180 or 190 pH, gave none of it back.

5.7 Noise figure with the wiring resistance at fast_hot
   With the estimated series resistance added (``make wiring``) the noise
   figure at fast_hot is 7.08 dB, 0.08 dB above the limit that the
   capacitance-only netlist meets with 6.86 dB. On the layout before the
   last change of note 5.6, which gave 7.06 dB, removing one group of the
   resistances at a time put 0.08 dB on Q1's emitters, 0.03 dB on its base
   and 0.01 dB on Q2's base. Three changes were tried at fast_hot on that
   layout:

   1. L1 and LX retuned over 170 to 200 pH and 190 to 215 pH: 6.83 to
      6.84 dB without the resistances in every case.
   2. XC1 from 250 to 400 fF: 6.83 to 6.88 dB, none better than 300 fF.
   3. The emitter straps above Metal2 widened from 0.9 to 1.4 um, which
      lowers Q1's emitter resistance from 0.78 to 0.62 ohm a half: 7.05 dB
      with the resistances, and narrowed to 0.5 um: 7.10 dB.

   None gains more than 0.01 dB. The sign-off row is judged on the
   capacitance-only netlist, which is the extraction that the
   specification's flow simulates. The input spiral of note 7.1 brought
   the figure with the resistances to 6.69 dB.

5.8 Band edge at the hot wcs-HBT crossing
   The strap capacitance took the band minimum S21 at the crossing of wcs
   HBT with bcs resistors and capacitors at 125 C from 10.50 to 8.60 dB
   (sp bench of benches/crossings.toml on the layout before note 5.6's
   retune). The retunes tried there, L1 and LX at 180 and 200, 170 and
   200, and 170 and 190 pH, gave 9.33, 9.55 and 9.77 dB, each with the
   noise figure at 7.96 to 7.98 dB. The last was kept, and ``make
   crossings`` on that layout gave 9.25 dB. With the input spiral of
   note 7.1 it is 10.06 dB.

5.9 Trim operating points with the unit-finger DAC
   With the DAC drawn in unit fingers the trim bench's operating point
   fails at some grid points with a NaN from the HBT self-heating limiter,
   and the bench takes those points from its supply-ramp transient. Before
   the floating nets were folded (note 5.4) that took about 24 minutes on
   three cores for 11 fallbacks of 75 points, and one run reached
   signoff's time limit. After the fold the core's trim row took 510 s
   with 15 fallbacks of 75 points (``signoff run`` of the core).

5.10 Area
   The first drawn core was 717 x 233 um with 57 channel tracks where at
   most 28 nets cross any point, upright resistors up to 76 um tall, and
   X's track 314 um long. The tall resistors are folded into 12 um
   segments, tracks are packed by span at a 0.7 um pitch, and the stage-one
   nets stay inside the cluster, which gives 660.9 x 149.2 um (98,604
   um2).

5.11 Long NMOS rows beyond the reach of their substrate ties
   XMFOOT (60 fingers, 50 um) and XMCLAMP (40 fingers, 33.5 um) were tied
   to the substrate only beside their ends, which left 28.4 um of XMFOOT's
   row and 25.8 um of XMCLAMP's more than 20 um from a tie, against the
   kit's latch-up rule LU.b. The kit's KLayout deck flags an N+Activ shape
   only when no grown tie touches it at all, so the sign-off's DRC passed
   both. Each now has a ptap strip along its source strap, arrayed up into
   the strap's Metal2, and layout/core.py stops where any part of N+Activ
   outside NWell is more than 20 um from a tie. The strips moved S21, S11
   and the noise figure at tt by under 0.003 dB (sp and noise, ``signoff
   sim`` at tt: 17.820 dB, -10.643 dB and 5.555 dB).

6. Redrawn core, second pass
----------------------------

Two locked rows that the first drawn core met failed on the redrawn one
(vce by 0.4 mV, trim_mismatch at 6.036 %), and the rl2_on_input fault
stopped being caught in CI. Runs were made with ``signoff sim`` of
signoff/orivane.toml on the extracted core unless stated; the mismatch
splits are scratch decks of the trim fixture at code 8, tt, 2.5 V, 20
seeds each.

6.1 Trim residual over the mismatch set
   The worst sample, slow_cold sample 7, was 9.2 % high untrimmed and
   drifted by 5.9 % between -40 and 125 C at its held code, against 2.5 %
   at the nominal slow_cold. Over the sign-off's samples the drift grew
   with the untrimmed error (0.32 % a % at slow_cold), so the samples far
   from nominal were the ones that a 4 % trim step could not centre. The
   splits on the extracted core gave an untrimmed spread (sigma) of 7.7 %
   with HBT mismatch alone, 1.2 % with MOS mismatch alone and 0.13 % with
   resistor mismatch alone. The kit draws the npn13G2 mismatch as one area
   factor a device, agauss(1, 0.1, 1) whatever Nx, so Q1 (two devices)
   against its replica (one device of Nx=2) sets it. On the schematic with
   HBT mismatch alone, doubling RB1 and RB1R cut the spread from 5.9 to
   4.7 % but raised the drift's spread from 1.28 to 1.45 %, because the
   base drop follows beta over temperature, so it was not kept. Splitting
   the replica into two devices of Nx=1 gave 4.7 % and 1.00 %. The replica
   is now XQ1RA and XQ1RB side by side at Q1's centre; the core grew from
   660.9 to 667.4 um wide. ``signoff sim`` trim on that layout gave 5.44 %
   at slow_cold (sample 15) and 4.54 % at tt and fast_hot. Note 6.2 then
   refolded two resistors, which reorders the mismatch draws, and the
   sign-off run of commit 8a9776e gave 5.09 % (fast_hot, sample 20).

6.2 E1B's charge sags the held taps before a burst
   At slow_cold, 125 C and 2.625 V, X fell from 1.273 V just after
   power-down to 1.234 V when the burst began 2 us later, while the
   power-down operating point holds X at TAP1, 1.286 V, through XRHX. E1B's
   4 pF charges from near ground to E1H through the hold divider (about
   300 kohm, 1.2 us), and the charge is drawn from TAP1 and X. Q2 then saw
   1.5004 V in the burst. E1H was moved from a quarter to an eighth of VCC
   (XRHB 568 kohm, XRHE 200 kohm, the divider's total and so its current
   and both tap ratios unchanged), which halves the charge and settles it
   in about 0.7 us. The headroom bench then gave Q2 1.447 V there (X
   1.288 V at the burst), and the worst of the row became Q1 at 1.466 V
   in the wakes at fast_hot, 125 C and 2.625 V (1.439 V before), because
   E1B starts lower when the footer closes. Q1's base-emitter junction
   now rests at about -0.3 V in power-down and reaches -0.85 V in the
   burst (-1.13 V before). X still drifts by -9 mV/us at the end of the
   burst at fast_hot, 125 C (+2 mV/us before); ``make transmit`` on
   commit 4377cd1, with the input spiral of note 7.1, gives -4.6 mV/us
   there over a 2 us burst.

6.3 A false operating point in power-down
   In the copy with the rl2_on_input fault, the model bench's wake deck
   stopped at its first time step, and CI counted the fault as not caught.
   Its power-down operating point went through dynamic gmin stepping,
   which the floating divider nodes make singular, and came back with the
   clamp gate ENCG at -5.5e16 V. Both configurations now set ngspice's
   rshunt to 1e12 ohm, a conductance at every node that is negligible
   against the circuit (2.6 pA at 2.625 V), and the same operating point
   then converges to ENCG at 2.5 V. The fault's copy then gives the model
   row 0.552 dB and fails it.

7. Typical and slow transistors at 125 C
----------------------------------------

The sign-off's one hot corner pairs 125 C with bcs resistors, capacitors
and HBTs. Typical and slow transistors at 125 C, with both ends of the
supply range, are rows of benches/crossings.toml (tt_hot_low,
tt_hot_high, ss_hot_low and ss_hot_high, where ss takes wcs resistors,
capacitors and HBTs). Runs are the sp and noise benches of that
configuration on the extracted core unless stated. Scratch runs are the
same decks with the simulated netlist edited in a copy of the run folder.

7.1 Noise figure and band S21 at 125 C
   On commit 0280e22 (the circuit of b31f220) the four points gave a noise
   figure at 28 GHz of 7.34, 7.30, 7.88 and 7.83 dB and a band minimum S21
   of 12.32, 12.75, 9.99 and 10.39 dB. The gain falls by 4 to 5 dB from
   27 to 125 C because the trim holds stage one's current within 6 % of
   3.2 mA at every temperature, so each transconductance falls as 1/T, and
   Q1's collector shot noise referred to the input grows as T squared. A
   .noise breakdown at ss, 125 C and 2.375 V put 36 % of the output noise
   in Q1 (20 % its collector shot noise), 20 % in the LNA winding, 9 % in
   Q2, 6.5 % in the base clamp and 16 % in the source. A scratch source
   pull at Q1's base (30 points) put the amplifier's own optimum near
   11 + j25 ohm, with the clamp, while the duplexer behind XC1 presented
   about 34 + j26 ohm (by hand, from its 33.5 + j45 ohm at RFIN). The
   changes tried were:

   1. A series spiral of 100 to 300 pH at RFIN (scratch): 8.86 dB and
      worse at ss, 125 C, 2.375 V, and S11 above -7 dB. Not kept.
   2. XRL1 and XRL2 in rsil, whose 3100 ppm/K lets the loads rise as the
      transconductance falls (scratch): band S21 there 9.99 to 10.55 dB,
      noise figure 7.86 dB. With XRLX raised as well, K fell below 1 near
      21 GHz. Not kept.
   3. A shunt spiral at RFIN with a larger XC1 (scratch sweep of 600 pH to
      2 nH and 300 to 490 fF). Smaller spirals gave less noise (7.17 dB at
      600 pH with 490 fF) but took K below 1 near 21 GHz, where |S11|
      exceeds 1, at the crossing of bcs HBTs with wcs resistors and
      capacitors at 125 C. XLIN of 1 nH with a 385 fF XC1 keeps K at 50
      there and was kept (commit 4377cd1). ``make crossings`` then gives
      6.85, 6.82, 7.32 and 7.28 dB and 13.12, 13.55, 10.81 and 11.21 dB,
      and the sign-off corners 5.55 dB (tt) to 6.47 dB (fast_hot).
   4. The base clamp at 150 um instead of 200 um on top of 3 (scratch):
      7.07 dB at ss, 125 C, 2.375 V, and 6.99 dB with LX at 170 pH and XC3
      at 16 um as well, with S11 -8.36 dB and K 21 at the crossings. The
      headroom bench at slow_cold, 125 C and 2.625 V (600 pH and 490 fF)
      put Q2 at 1.486 V in the burst with a 150 um clamp, 1.656 V with
      100 um and 1.453 V with 200 um. The layout's wiring estimate adds
      about 0.23 dB at that point (7.55 against 7.32 dB on 3), so the
      6.99 dB misses the limit on the layout as built, with 14 mV left in
      the burst. Not kept.
   5. The clamp moved to RFIN ahead of XC1 (scratch): 9.24 dB. Not kept.

   With stage one's current held by the trim, the clamp held by the burst
   and the duplexer fixed, the noise figure at ss and 125 C stays open in
   signoff/pending with 7.32 dB (2.375 V) and 7.28 dB (2.625 V). The input
   change also brought the hot wcs-HBT crossing from 8.02 to 7.47 dB and
   its band S21 from 9.22 to 10.06 dB, and ff at 125 C and 2.375 V from
   7.29 to 6.81 dB (sp and noise of benches/crossings.toml on b31f220
   against ``make crossings`` on 4377cd1), and the noise figure at
   fast_hot with the wiring estimate from 7.08 dB (``make wiring`` on
   de9ae28) to 6.69 dB (4377cd1). With the wiring at the maximum cut
   resistances, ``make wiring`` (2026-12-24 16:09 UTC, the core of
   4377cd1) gives 7.18 dB at tt and 7.65 dB at ss, both at 125 C and
   2.375 V, and 6.80 dB at fast_hot.
