* ------------------------------------------------------------------------------
* orivane_lna.sp    Orivane receive LNA top level
* ------------------------------------------------------------------------------

.subckt orivane_lna RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 GND

Xcore   RFIN E1 E1B C1 X S1OUT VF1 VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3
+       IREF VCC VCC1 GND  core

* spirals outside the drawn core, Q 15 at 28 GHz
XLIN    RFIN   GND    ind  l=1n                   ; with the LNA winding, a source near 21 + j39 ohm at RFIN, nearer Q1's noise optimum
XLE     E1     E1B    ind  l=20p
XLX     X      C1     ind  l=190p                 ; with L1 and L2, lifts the gain at 29.5 GHz, where the band is lowest
XL1     VF1    S1OUT  ind  l=170p                 ; resonates S1OUT with the drawn core's strap capacitance
XL2     VF2    S2     ind  l=155p                 ; 10 dB at 29.5 GHz for wcs HBT at 125 C, Q3 within 1.5 V at -40 C

Xline   S1OUT  S2IN   line

Xstage2 S2IN S2 VF2 RFOUT VB3 VB4 TAP2 VCC GND  stage2
.ends orivane_lna
