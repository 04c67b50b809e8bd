* ------------------------------------------------------------------------------
* core.sp    stage one with its bias, DAC and power-down
* ------------------------------------------------------------------------------

.subckt core RFIN E1 E1B C1 X S1OUT VF1 VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3
+ IREF VCC VCC1 GND

* ==============================================================================
* Stage one, current reuse
* ==============================================================================

* input
XC1      RFIN  B1    cap_cmim  w=16u   l=16u              ; 385 fF, 15 ohm at 28 GHz, so Q1 still sees an inductive source
XRB1     VB1   B1    GND rppd  w=1u    l=15.2u            ; 4 kohm base feed
XMCLAMP  B1    ENCG  GND GND   sg13_hv_nmos w=200u l=0.45u ng=40 ; holds the transmit swing below Q1 turn-on, off-capacitance part of the match

* lower device, 16 units at 200 uA each for low noise
XQ1A     C1    B1    E1  GND   npn13G2 Nx=8
XQ1B     C1    B1    E1  GND   npn13G2 Nx=8

* emitter footer
* The footer opens Q1's emitter path in power-down, so a transmit burst that
* forward-biases Q1 cannot draw a DC current from X through it.
XMFOOT   E1B   ENA   GND GND   sg13_hv_nmos w=600u l=0.45u ng=60 ; 2.4 ohm, 8 mV at 3.2 mA
XCE1     E1B   GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF

* In power-down E1B is tied to E1H, an eighth of VCC from the hold divider,
* so a burst finds the emitter capacitance already charged. The charge comes
* through the hold divider and sags TAP1, and X with it through XRHX, for
* microseconds after power-down; at a quarter of VCC that sag put Q2 at
* 1.500 V in a burst 2 us later (failure note 6.2).
XMEX     E1B   ENB   E1H GND   sg13_hv_nmos w=4u  l=0.45u

* collector load and reuse coupling
XRLX     C1    X     GND rsil  w=4u    l=75u              ; 150 ohm across Lx, keeps Q1 input resistance positive below band
XC3      C1    B2    cap_cmim  w=14.1u l=14.1u            ; 300 fF into Q2 base
XC4L     X     GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF, half of the Q2 emitter bypass
XC4H     X     VCC   cap_cmim  w=51.6u l=51.6u            ; 4 pF, other half to VCC so X follows a supply ramp

* upper device as a second common-emitter stage
XRB2     VB2   B2    GND rppd  w=1u    l=7.6u             ; 2 kohm base feed
XQ2A     S1OUT B2    X   GND   npn13G2 Nx=8
XQ2B     S1OUT B2    X   GND   npn13G2 Nx=8
XRL1     VF1   S1OUT GND rppd  w=4u    l=3u               ; 200 ohm across L1, sets the stage gain

* L1 feed
* The feed drops about 0.24 V in receive and nothing in power-down, so the
* stack has room for a signal at 2.625 V without a lower hold tap.
XRF1     VCC1  VF1   GND rppd  w=10u   l=2.9u             ; 75 ohm
XCF1     VF1   GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF bypass

* ==============================================================================
* EN buffer and reference detect
* ==============================================================================

* The internal enable ENA needs EN high and IREF present, so a lost reference
* puts the stacks into the clamped power-down state, and its return is an
* ordinary wake. Only the IREF clamp follows EN alone.
XMINV1N  ENX   EN    GND GND   sg13_hv_nmos w=1u  l=0.45u
XMINV1P  ENX   EN    VCC VCC   sg13_hv_pmos w=2u  l=0.45u

* reference detect
* A copy of IREF is compared with a current set by an rppd from VCC, so the
* stacks are released only once IREF is near its nominal value. A slowly
* returning reference would otherwise release them while the lower devices
* are still starved. The extra leg switched by IOK gives the hysteresis.
XMDR     NDR   NDR   VCC VCC   sg13_hv_pmos w=8u  l=2u          ; threshold leg, about 52 uA
XRDR     NDR   NDRS  GND rppd  w=1u    l=69.5u            ; 18 kohm
XMDRS    NDRS  EN    GND GND   sg13_hv_nmos w=4u  l=0.45u       ; no current with EN low
XMDS     IOKB  NDR   VCC VCC   sg13_hv_pmos w=8u  l=2u
XMDET    IOKB  IREF  GND GND   sg13_hv_nmos w=20u l=2u ng=4     ; 80 uA at 200 uA, trips near 65 %
XMDETH   IOKB  IOK1  DETH GND  sg13_hv_nmos w=4u  l=0.45u
XMDETHC  DETH  IREF  GND GND   sg13_hv_nmos w=3u  l=2u          ; 15 % more pull-down once tripped
XMDETP   IOKB  EN    VCC VCC   sg13_hv_pmos w=1u  l=0.45u       ; defines IOKB with EN low
XCDET    IOK1  GND   cap_cmim  w=8.2u  l=8.2u             ; 100 fF, paces the regeneration

* three inverters, so the hysteresis leg switches with a clean edge
XMIOK1N  IOK1  IOKB  GND GND   sg13_hv_nmos w=1u  l=0.45u
XMIOK1P  IOK1  IOKB  VCC VCC   sg13_hv_pmos w=2u  l=0.45u
XMIOK2N  IOK2  IOK1  GND GND   sg13_hv_nmos w=1u  l=0.45u
XMIOK2P  IOK2  IOK1  VCC VCC   sg13_hv_pmos w=2u  l=0.45u
XMIOK3N  IOK   IOK2  GND GND   sg13_hv_nmos w=2u  l=0.45u
XMIOK3P  IOK   IOK2  VCC VCC   sg13_hv_pmos w=4u  l=0.45u

* NAND of EN and IOK gives ENB, high in power-down
XMNA1    ENB   EN    NAND GND  sg13_hv_nmos w=4u  l=0.45u
XMNA2    NAND  IOK   GND  GND  sg13_hv_nmos w=4u  l=0.45u
XMNA3    ENB   EN    VCC  VCC  sg13_hv_pmos w=4u  l=0.45u
XMNA4    ENB   IOK   VCC  VCC  sg13_hv_pmos w=4u  l=0.45u

XMINV2N  ENA   ENB   GND GND   sg13_hv_nmos w=8u  l=0.45u
XMINV2P  ENA   ENB   VCC VCC   sg13_hv_pmos w=16u l=0.45u       ; drives the 600 um footer gate

* A lightly loaded copy of ENA drives the clamp driver and the VB2 tie. The
* main ENA is slowed by the footer gate.
XMINV3N  ENS   ENB   GND GND   sg13_hv_nmos w=2u  l=0.45u
XMINV3P  ENS   ENB   VCC VCC   sg13_hv_pmos w=4u  l=0.45u

* The base clamp has a driver of its own, because its gate on ENB slowed
* the top divider switches against the bottom ones at power-down. The
* resistor keeps the driver's channel noise off the clamp gate, which
* otherwise reaches Q1's base through the clamp's gate-drain capacitance.
XMINV4N  ENC   ENS   GND GND   sg13_hv_nmos w=8u  l=0.45u
XMINV4P  ENC   ENS   VCC VCC   sg13_hv_pmos w=16u l=0.45u
XRENC    ENC   ENCG  GND rppd  w=1u    l=7.6u             ; 2 kohm, about 0.6 ns with the clamp gate

* sink enable, ENA delayed by about 2 ns both ways
* On wake the sinks then wait for the sources to start charging the
* upper-base caps before they draw on the taps, and at power-down they
* drain the taps while the upper bases empty. A longer delay drains the
* held taps for microseconds and lifts Q2 in a burst that follows.
XRENK    ENA   ENK   GND rppd  w=1u    l=76u              ; 20 kohm
XCENK    ENK   GND   cap_cmim  w=8.2u  l=8.2u             ; 100 fF

* late enable
* ENL rises once a copy of the mirror current has charged NLATE, so the
* receive dividers come back while Q1 and Q3 start to conduct and not
* before. NLATE is reset by ENB, so ENL falls at once at power-down.
XMLATE   NLATE PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u          ; 50 uA copy, ramps with the mirror
XMLATER  NLATE ENB   GND GND   sg13_hv_nmos w=4u  l=0.45u       ; empties NLATE in about 0.3 ns
XCLATE   NLATE GND   cap_cmim  w=8.2u  l=8.2u             ; 100 fF, about 6 ns after the mirror turns on
XMINV5N  ENLB  NLATE GND GND   sg13_hv_nmos w=4u  l=0.45u       ; with XMINV5P, switches near VCC/2
XMINV5P  ENLB  NLATE VCC VCC   sg13_hv_pmos w=8u  l=0.45u       ; drives the divider tops, as the NAND did
XMINV6N  ENL   ENLB  GND GND   sg13_hv_nmos w=2u  l=0.45u       ; sized as XMINV3N
XMINV6P  ENL   ENLB  VCC VCC   sg13_hv_pmos w=4u  l=0.45u       ; drives the divider bottoms, as ENS did

* ==============================================================================
* Trim DAC, IREF x (0.68 + 0.04 x code) / 2 into the PMOS mirror
* ==============================================================================

XMREF    IREF  IREF  GND GND   sg13_hv_nmos w=50u l=2u ng=10     ; 50 units of 4 uA
XMIREFCL IREF  ENX   GND GND   sg13_hv_nmos w=10u  l=0.45u       ; IREF clamp, EN low only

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
XMP1A    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-one reference, 8 x 50 uA
XMP1B    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1C    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1D    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1E    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1F    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1G    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP1H    VB1   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3A    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u       ; stage-two reference, 4 x 50 uA
XMP3B    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3C    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u
XMP3D    VB3   PDAC  VCC VCC   sg13_hv_pmos w=10u l=1u

* ==============================================================================
* Lower-base references
* ==============================================================================

* Each replica runs at its RF device's current density, and its base
* resistor is N times the RF base feed, so both base drops match.
* Q1's replica is two devices of Nx=1, 1/8 of Q1 together, so Q1's base
* current is a small share of the leg. The kit draws its HBT mismatch per
* device, and two replica devices cut the sample spread of Q1's current by
* about a fifth and its drift over temperature with it (failure note 6.1).
XQ1RA    VB1   B1R   E1R GND   npn13G2 Nx=1               ; half the replica
XQ1RB    VB1   B1R   E1R GND   npn13G2 Nx=1               ; other half, beside it at Q1's centre
XMFOOTR  E1R   ENA   GND GND   sg13_hv_nmos w=75u l=0.45u ng=8  ; footer replica, 1/8 of the footer
XRB1R    VB1   B1R   GND rppd  w=1u    l=122u             ; 32 kohm, 8 x RB1
XCVB1    VB1   GND   cap_cmim  w=36.5u l=36.5u            ; 2 pF, filters mirror noise
XMVB1CL  VB1   ENB   GND GND   sg13_hv_nmos w=10u l=0.45u

XQ3R     VB3   B3R   GND GND   npn13G2 Nx=1               ; 1/10 of Q3
XRB3R    VB3   B3R   GND rppd  w=1u    l=76u              ; 20 kohm, 10 x RB3
XCVB3    VB3   GND   cap_cmim  w=25.8u l=25.8u            ; 1 pF, so VB3 rises with VB1 on half its current
XMVB3CL  VB3   ENB   GND GND   sg13_hv_nmos w=10u l=0.45u

* ==============================================================================
* Upper-base generators
* ==============================================================================

* Each upper base is its tap plus the VBE of a replica diode fed from VCC
* through a resistor. A matching diode and resistor below the tap take the
* same current back out, (VCC/2 - VBE)/R on both sides, so the tap carries
* no net current at any supply or temperature. Both paths are switched off
* in power-down, and the upper bases then rest at their taps, VB2 through
* X.
XMUP2    NUP2  ENB   VCC VCC   sg13_hv_pmos w=20u l=1u ng=2
XRUP2    NUP2  VB2   GND rppd  w=1u    l=38u              ; 10 kohm, about 40 uA

* The tie empties VB2 into X as the lower-base clamps pull VB1 down, so Q2
* turns off with Q1. VB2 left at its receive level would make Q2 a
* follower that lifts X by about 0.2 V at 125 C.
XMTIE2   VB2   ENS   X   VCC   sg13_hv_pmos w=12u l=0.45u       ; VB2 to X in about 0.5 ns
XQD2     VB2   VB2   TAP1 GND  npn13G2 Nx=1               ; a fifth of Q2 density
XCVB2L   VB2   GND   cap_cmim  w=12.9u l=12.9u            ; 250 fF
XCVB2H   VB2   VCC   cap_cmim  w=12.9u l=12.9u            ; 250 fF
XQS1     TAP1  TAP1  NE1 GND   npn13G2 Nx=1
XRS1     NE1   NS1   GND rppd  w=1u    l=38u              ; 10 kohm
XMSK1    NS1   ENK   GND GND   sg13_hv_nmos w=4u  l=1u

XMUP4    NUP4  ENB   VCC VCC   sg13_hv_pmos w=20u l=1u ng=2
XRUP4    NUP4  VB4   GND rppd  w=1u    l=38u              ; 10 kohm
XQD4     VB4   VB4   TAP2 GND  npn13G2 Nx=1               ; a fifth of Q4 density
XQS2     TAP2  TAP2  NE2 GND   npn13G2 Nx=1
XRS2     NE2   NS2   GND rppd  w=1u    l=38u              ; 10 kohm
XMSK2    NS2   ENK   GND GND   sg13_hv_nmos w=4u  l=1u

* ==============================================================================
* Tap dividers
* ==============================================================================

* receive dividers, 16 kohm each, switched off in power-down
* The two taps have dividers of their own, so that nothing but the hold
* string joins them in power-down. They come back on the late enable,
* because taps raised before Q1 and Q3 conduct lift X and M3 with them.
XMTOP1   TTOP1 ENLB  VCC VCC   sg13_hv_pmos w=40u l=1u ng=4
XRTT1    TTOP1 TAP1  GND rppd  w=1u    l=28.8u            ; 7.6 kohm
XRTB1    TAP1  TBOT1 GND rppd  w=1u    l=31.8u            ; 8.4 kohm, TAP1 at 0.525 VCC unloaded
XMBOT1   TBOT1 ENL   GND GND   sg13_hv_nmos w=20u l=1u ng=2

XMTOP2   TTOP2 ENLB  VCC VCC   sg13_hv_pmos w=40u l=1u ng=4
XRTT2    TTOP2 TAP2  GND rppd  w=1u    l=28.8u            ; 7.6 kohm
XRTB2    TAP2  TBOT2 GND rppd  w=1u    l=31.8u            ; 8.4 kohm, TAP2 at 0.525 VCC unloaded
XMBOT2   TBOT2 ENL   GND GND   sg13_hv_nmos w=20u l=1u ng=2

* hold divider, 1.6 Mohm, always on
* Its ratios sit below the receive dividers', because at 125 C the leakage
* of the off PMOS switches lifts both held taps by about 50 mV.
* TAP2 is held below TAP1, so M3 keeps its margin while the transmitter
* couples into stage two.
XRHT     VCC   TAP1  GND rhigh w=0.5u  l=272.9u           ; 816 kohm
XRHM     TAP1  TAP2  GND rhigh w=0.5u  l=5.35u            ; 16 kohm, TAP1 at 0.49 VCC
XRHB     TAP2  E1H   GND rhigh w=0.5u  l=190u             ; 568 kohm, with XRHE 768 kohm as before
XRHE     E1H   GND   GND rhigh w=0.5u  l=66.9u            ; 200 kohm, E1H at 0.125 VCC

* tap decoupling, split so the taps follow a supply ramp
XCT1L    TAP1  GND   cap_cmim  w=25.8u l=25.8u            ; 1 pF
XCT1H    TAP1  VCC   cap_cmim  w=25.8u l=25.8u            ; 1 pF
XCT2L    TAP2  GND   cap_cmim  w=25.8u l=25.8u            ; 1 pF
XCT2H    TAP2  VCC   cap_cmim  w=25.8u l=25.8u            ; 1 pF

* isolating legs to the held nodes
XRHX     TAP1  X     GND rppd  w=2u    l=19u              ; 2.5 kohm, no current in power-down
XRHV2    TAP1  VB2   GND rhigh w=0.5u  l=67u              ; 200 kohm
XRHV4    TAP2  VB4   GND rhigh w=0.5u  l=67u              ; 200 kohm

.ends core
