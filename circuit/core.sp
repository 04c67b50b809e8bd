* ------------------------------------------------------------------------------
* core.sp    stage one with its bias, DAC and power-down
* ------------------------------------------------------------------------------

.subckt core RFIN E1 E1B C1 X S1OUT VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ VCC VCC1 GND

* ==============================================================================
* Stage one, current reuse
* ==============================================================================

* input
XC1      RFIN  B1    cap_cmim  w=14.1u l=14.1u            ; 300 fF, 19 ohm at 28 GHz, sets RFIN near 20 - j42 with Le
XRB1     VB1   B1    GND rppd  w=1u    l=7.6u             ; 2 kohm base feed, 0.5 dB of NF at most
XMCLAMP  B1    ENB   GND GND   sg13_hv_nmos w=40u l=0.45u ng=8   ; 17 fF off, part of the match
Cw_b1    B1    GND   8f                                   ; estimated wire load

* lower device, 16 units at 200 uA each for low noise
XQ1A     C1    B1    E1  GND   npn13G2 Nx=8
XQ1B     C1    B1    E1  GND   npn13G2 Nx=8
Cw_e1    E1    GND   4f                                   ; estimated wire load

* emitter footer
* The footer opens Q1's emitter path in power-down, so a transmit burst that
* forward-biases Q1 only charges the decap and draws nothing from X.
XMFOOT   E1B   ENA   GND GND   sg13_hv_nmos w=300u l=0.45u ng=30 ; 5 ohm, 16 mV at 3.2 mA
XCE1A    E1B   GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF, the footer noise is shorted at RF
XCE1B    E1B   GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF

* collector load and reuse coupling
XRLX     C1    X     GND rsil  w=4u    l=30u              ; 60 ohm across Lx, keeps Q1 input resistance positive below band
XC3      C1    B2    cap_cmim  w=14.1u l=14.1u            ; 300 fF into Q2 base
Cw_c1    C1    GND   10f                                  ; estimated wire load
XC4L     X     GND   cap_cmim  w=25.8u l=25.8u            ; 1 pF, half of the Q2 emitter bypass
XC4H     X     VCC   cap_cmim  w=25.8u l=25.8u            ; 1 pF, other half to VCC so X follows a supply ramp

* upper device as a second common-emitter stage
XRB2     VB2   B2    GND rppd  w=1u    l=7.6u             ; 2 kohm base feed
XQ2A     S1OUT B2    X   GND   npn13G2 Nx=8
XQ2B     S1OUT B2    X   GND   npn13G2 Nx=8
XRL1     VCC1  S1OUT GND rppd  w=4u    l=3u               ; 200 ohm across L1, sets the stage gain
Cw_s1    S1OUT GND   10f                                  ; estimated wire load

* ==============================================================================
* EN buffer
* ==============================================================================

XMINV1N  ENB   EN    GND GND   sg13_hv_nmos w=1u  l=0.45u
XMINV1P  ENB   EN    VCC VCC   sg13_hv_pmos w=2u  l=0.45u
XMINV2N  ENA   ENB   GND GND   sg13_hv_nmos w=4u  l=0.45u
XMINV2P  ENA   ENB   VCC VCC   sg13_hv_pmos w=8u  l=0.45u

* ==============================================================================
* Trim DAC, IREF x (0.68 + 0.04 x code) / 2 into the PMOS mirror
* ==============================================================================

XMREF    IREF  IREF  GND GND   sg13_hv_nmos w=50u l=2u ng=10     ; 50 units of 4 uA
XMIREFCL IREF  ENB   GND GND   sg13_hv_nmos w=10u  l=0.45u       ; IREF clamp in power-down

XMFIX    PDAC  IREF  GND GND   sg13_hv_nmos w=17u  l=2u ng=2     ; 0.68 share, 17 units
XMB0     D0    IREF  GND GND   sg13_hv_nmos w=1u   l=2u
XMB1     D1    IREF  GND GND   sg13_hv_nmos w=2u   l=2u
XMB2     D2    IREF  GND GND   sg13_hv_nmos w=4u   l=2u
XMB3     D3    IREF  GND GND   sg13_hv_nmos w=8u   l=2u
XMS0     PDAC  TRIM0 D0  GND   sg13_hv_nmos w=4u   l=0.45u
XMS1     PDAC  TRIM1 D1  GND   sg13_hv_nmos w=4u   l=0.45u
XMS2     PDAC  TRIM2 D2  GND   sg13_hv_nmos w=4u   l=0.45u
XMS3     PDAC  TRIM3 D3  GND   sg13_hv_nmos w=4u   l=0.45u

* ==============================================================================
* PMOS mirror, 100 uA in at code 8
* ==============================================================================

* Short channels keep the PDAC gate charge small, because the DAC current
* alone must pull PDAC down from VCC on wake.

XMP0     PDAC  PDAC  VCC VCC   sg13_hv_pmos w=20u l=1u ng=2
XMPOFF   PDAC  ENA   VCC VCC   sg13_hv_pmos w=4u  l=0.45u    ; turns every copy off in power-down
XMP1A    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-one reference, 4 x 50 uA
XMP1B    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1C    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1D    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3A    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-two reference, 4 x 50 uA
XMP3B    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3C    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3D    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP2A    VB2   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-one upper replica, 2 x 50 uA
XMP2B    VB2   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP4A    VB4   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-two upper replica, 2 x 50 uA
XMP4B    VB4   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP5     NSNK  PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; tap sink reference

* ==============================================================================
* Lower-base references
* ==============================================================================

* Each replica runs at its RF device's current density, and its base
* resistor is N times the RF base feed, so both base drops match.
XQ1R     VB1   B1R   E1R GND   npn13G2 Nx=1               ; 1/16 of Q1
XMFOOTR  E1R   ENA   GND GND   sg13_hv_nmos w=20u l=0.45u ng=2  ; footer replica, 1/15 of the footer
XRB1R    VB1   B1R   GND rppd  w=1u    l=122u             ; 32 kohm, 16 x RB1
XCVB1    VB1   GND   cap_cmim  w=36.5u l=36.5u            ; 2 pF, filters mirror noise
XMVB1CL  VB1   ENB   GND GND   sg13_hv_nmos w=4u l=0.45u

XQ3R     VB3   B3R   GND GND   npn13G2 Nx=1               ; 1/10 of Q3
XRB3R    VB3   B3R   GND rppd  w=1u    l=76u              ; 20 kohm, 10 x RB3
XCVB3    VB3   GND   cap_cmim  w=28.3u l=28.3u            ; 1.2 pF, VB3 must lead VB4 on wake
XMVB3CL  VB3   ENB   GND GND   sg13_hv_nmos w=4u l=0.45u

* ==============================================================================
* Upper-base generators
* ==============================================================================

* Each upper base is its tap plus the VBE of a replica that carries a copy of
* the same DAC current, and an equal copy is sunk back out of the tap. With no
* current the upper base sits at the tap, so no stack can be lifted.
XQD2     VB2   VB2   TAP1 GND  npn13G2 Nx=1               ; 100 uA, half of Q2 density
* VB2 and VB1 must rise together on wake, so VB2 with its base load carries
* half the VB1 capacitance for half its current.
XCVB2L   VB2   GND   cap_cmim  w=18.3u l=18.3u            ; 250 fF
XCVB2H   VB2   VCC   cap_cmim  w=18.3u l=18.3u            ; 250 fF
XQD4     VB4   VB4   TAP2 GND  npn13G2 Nx=1               ; 100 uA, half of Q4 density, charges C6 fast

* The sinks must rise no sooner than the replica sources, or they drag the
* taps and the upper bases down on wake. CNSNK matches their rise times.
XMNS0    NSNK  NSNK  GND GND   sg13_hv_nmos w=10u l=2u
XCNSNK   NSNK  GND   cap_cmim  w=16.3u l=16.3u            ; 400 fF
XMNS1A   TAP1  NSNK  GND GND   sg13_hv_nmos w=10u l=2u         ; two copies, as QD2 carries 100 uA
XMNS1B   TAP1  NSNK  GND GND   sg13_hv_nmos w=10u l=2u
XMNS2A   TAP2  NSNK  GND GND   sg13_hv_nmos w=10u l=2u         ; two copies, as QD4 carries 100 uA
XMNS2B   TAP2  NSNK  GND GND   sg13_hv_nmos w=10u l=2u

* ==============================================================================
* Tap dividers
* ==============================================================================

* receive divider, 40 kohm, switched off in power-down
XMTOP    TTOP  ENB   VCC VCC   sg13_hv_pmos w=20u l=0.45u
XRTT     TTOP  TAP2  GND rppd  w=1u    l=54.7u            ; 14.4 kohm, taps sit high by the base-current load
XRTM     TAP2  TAP1  GND rppd  w=1u    l=3.7u             ; 1.0 kohm, stage-two tap above stage one
XRTB     TAP1  TBOT  GND rppd  w=1u    l=79u              ; 20.7 kohm
XMBOT    TBOT  ENA   GND GND   sg13_hv_nmos w=10u l=0.45u

* hold divider, 1.6 Mohm, always on
* Its ratio sits 4 % of VCC below the receive divider's, because at 125 C the
* leakage of the off PMOS copies lifts both taps by about 60 mV.
XRHT     VCC   TAP2  GND rhigh w=0.5u  l=257.6u           ; 771 kohm
XRHM     TAP2  TAP1  GND rhigh w=0.5u  l=13.7u            ; 41 kohm
XRHB     TAP1  GND   GND rhigh w=0.5u  l=256.6u           ; 768 kohm

* tap decoupling, split so the taps follow a supply ramp
XCT1L    TAP1  GND   cap_cmim  w=12.9u l=12.9u            ; 250 fF
XCT1H    TAP1  VCC   cap_cmim  w=12.9u l=12.9u            ; 250 fF
XCT2L    TAP2  GND   cap_cmim  w=12.9u l=12.9u            ; 250 fF
XCT2H    TAP2  VCC   cap_cmim  w=12.9u l=12.9u            ; 250 fF

* isolating legs to the held nodes
XRHX     TAP1  X     GND rppd  w=1u    l=38u              ; 10 kohm, no current in power-down
XRHV2    TAP1  VB2   GND rhigh w=0.5u  l=67u              ; 200 kohm
XRHV4    TAP2  VB4   GND rhigh w=0.5u  l=67u              ; 200 kohm
.ends core
