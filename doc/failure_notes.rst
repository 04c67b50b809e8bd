.. ----------------------------------------------------------------------------
.. failure_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

Orivane failure notes
=====================

1. First-cut failures
---------------------

Each failure below was seen in an ngspice run of the first cut. The runs
named as scratch were made with the kit's corner libraries outside signoff
while sizing. Their figures are quoted as seen and are not sign-off figures.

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
   emitter now opens in power-down, so the burst only charges the 8 pF
   emitter decap. The VCC1 current in the burst fell to 9 uA.

1.4 Footer drop starves Q1
   The 16 mV across the footer lowered Q1's VBE against its replica and
   stage one lost 2 dB of gain. The replica got its own footer scaled to
   its emitter area.

1.5 Power-down taps lifted by leakage at 125 C
   Leakage of the off PMOS copies into the replica diodes lifted both taps
   by about 60 mV at fast_hot, so X sat at 1.51 V with EN low and Q1 saw
   more than 1.5 V (scratch operating point). The hold divider ratio was
   set 4 % of VCC below the receive divider's.

1.6 Wake too slow
   The first wake took 53.8 ns at tt (signoff sim of the wake bench). The
   PMOS mirror gate PDAC carried 2.4 pF of gate charge and was pulled down
   from VCC by the 50 uA DAC current alone. The mirror was made with 1 um
   channels and the DAC current into it doubled to 100 uA.

1.7 Stack overstress on wake
   On wake, VB2 lagged VB1, so Q1 pulled X down and Q2 reached 1.97 V.
   The tap sinks rose before the replica sources and dragged the taps down
   by 0.35 V. In stage two, VB4 rose before Q3 conducted and lifted M3
   through Q4's base capacitance, so Q3 reached 1.76 V (scratch wake runs
   at tt). Each stack's two rails now rise together (charge over current
   matched), the sink reference has 400 fF to make it lag, the taps carry
   split decoupling, and M3 and X are held from their taps through 10 kohm.
   The worst stack VCE in the wake at tt fell to 1.48 V.
