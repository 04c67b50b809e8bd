* ------------------------------------------------------------------------------
* stage2.sp    plain cascode output stage
* ------------------------------------------------------------------------------

.subckt stage2 IN S2 VF2 OUT VB3 VB4 TAP2 VCC GND

* input
XC5      IN    B3    cap_cmim  w=14.1u l=14.1u            ; 300 fF coupling from the line
XRB3     VB3   B3    GND rppd  w=1u    l=7.6u             ; 2 kohm base feed
Cw_b3    B3    GND   6f                                   ; estimated wire load

* cascode, 10 units at 200 uA each
XQ3      M3    B3    E3  GND   npn13G2 Nx=10
XRE3     E3    GND   GND rsil  w=4u    l=2u               ; about 4 ohm, keeps M3 within 1.5 V under a -25 dBm tone at -40 C
XQ4      S2    B4    M3  GND   npn13G2 Nx=10
Cw_m3    M3    GND   4f                                   ; estimated wire load

* upper base
XC6L     VB4   GND   cap_cmim  w=17.3u l=17.3u            ; 450 fF
XC6H     VB4   VCC   cap_cmim  w=17.3u l=17.3u            ; 450 fF, split so VB4 follows a supply ramp
XRB4     VB4   B4    GND rsil  w=2u    l=10u              ; 40 ohm of series damping on the upper base

* mid-node hold
* A stiff leg is used because it carries no current in power-down, and it
* keeps Q4 from lifting M3 through its base capacitance on wake.
XRHM3    TAP2  M3    GND rppd  w=2u    l=19u              ; 2.5 kohm

* load and output
XRL2     VF2   S2    GND rppd  w=4u    l=2.2u             ; 150 ohm across L2

* L2 feed, 0.24 V drop in receive only
XRF2     VCC   VF2   GND rppd  w=8u    l=3.7u             ; 120 ohm
XCF2     VF2   GND   cap_cmim  w=51.6u l=51.6u            ; 4 pF bypass
XCOUT    S2    OUT   cap_cmim  w=11.5u l=11.5u            ; 200 fF DC block
XROUT    OUT   GND   GND rppd  w=1u    l=3.8u             ; 1 kohm, keeps |S22| below 1 at low frequency so mu clears 1
Cw_s2    S2    GND   8f                                   ; estimated wire load
.ends stage2
