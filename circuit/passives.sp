* ------------------------------------------------------------------------------
* passives.sp    lumped spiral inductor and interstage line
* ------------------------------------------------------------------------------

* ==============================================================================
* Spiral inductor, series R from Q at 28 GHz
* ==============================================================================

* Crossing corners set spiral_q and spiral_scale (inductance factor) in
* their params, which signoff writes after the deck, so they override the
* defaults below.
.param spiral_q=15 spiral_scale=1

.subckt ind A B l=100p q={spiral_q}
Rloss  A  mid  {6.2832*28e9*l*spiral_scale/q}
Lself  mid B   {l*spiral_scale}
.ends ind

* ==============================================================================
* Interstage line, 50 ohm, 200 um, 0.6 dB/mm at 28 GHz
* ==============================================================================

* Three LC sections on an effective permittivity of 4, so the line has
* 1.33 ps of delay (66.7 pH, 26.7 fF in all) and 1.38 ohm of series loss.
.subckt line A B
R1  A   n1  0.46
L1  n1  m1  22.2p
C1  m1  0   8.9f
R2  m1  n2  0.46
L2  n2  m2  22.2p
C2  m2  0   8.9f
R3  m2  n3  0.46
L3  n3  B   22.2p
C3  B   0   8.9f
.ends line
