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
   500 fF, C4 was raised to 8 pF, and in power-down E1B is tied to X, so Q1
   has no collector-emitter voltage and nothing left to charge. The burst
   then left Q2 at 1.46 V (scratch transient at fast_hot, 25 ns burst).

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
   to X in power-down. The worst VCE of the same runs fell to 1.49 V.

1.9 Trim drift from base current
   The stage-one reference leg also carried Q1's base current, whose share
   went from 2 % at -40 C to 6 % at 125 C, and one slow_cold mismatch sample
   ended 7.24 % off after trim (signoff sim of the trim bench). The replica
   was doubled to an eighth of Q1 on a 400 uA leg, and its footer scaled to
   match. The worst sample at slow_cold then read 5.93 %.
