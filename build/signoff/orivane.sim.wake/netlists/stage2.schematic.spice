* stage2
.subckt stage2 IN S2 OUT VB3 VB4 TAP2 VCC GND
XC5 IN B3 cap_cmim w=14.1u l=14.1u
XRB3 VB3 B3 GND rppd w=1u l=7.6u
Cw_b3    B3    GND   6f
XQ3 M3 B3 GND GND npn13G2 nx=10
XQ4 S2 B4 M3 GND npn13G2 nx=10
Cw_m3    M3    GND   4f
XC6L VB4 GND cap_cmim w=17.3u l=17.3u
XC6H VB4 VCC cap_cmim w=17.3u l=17.3u
XRB4 VB4 B4 GND rsil w=2u l=10u
XRHM3 TAP2 M3 GND rppd w=1u l=38u
XRL2 VCC S2 GND rppd w=4u l=2.2u
XCOUT S2 OUT cap_cmim w=11.5u l=11.5u
Cw_s2    S2    GND   8f
.ends stage2
