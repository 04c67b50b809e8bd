* The cells of bench trim
* core
.subckt core RFIN E1 E1B C1 X S1OUT VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 GND
XC1 RFIN B1 cap_cmim w=14.1u l=14.1u
XRB1 VB1 B1 GND rppd w=1u l=7.6u
XMCLAMP B1 ENB GND GND sg13_hv_nmos w=40u l=0.45u ng=8
Cw_b1    B1    GND   8f
XQ1A C1 B1 E1 GND npn13G2 nx=8
XQ1B C1 B1 E1 GND npn13G2 nx=8
Cw_e1    E1    GND   4f
XMFOOT E1B ENA GND GND sg13_hv_nmos w=300u l=0.45u ng=30
XCE1A E1B GND cap_cmim w=51.6u l=51.6u
XCE1B E1B GND cap_cmim w=51.6u l=51.6u
XRLX C1 X GND rsil w=4u l=30u
XC3 C1 B2 cap_cmim w=14.1u l=14.1u
Cw_c1    C1    GND   10f
XC4L X GND cap_cmim w=25.8u l=25.8u
XC4H X VCC cap_cmim w=25.8u l=25.8u
XRB2 VB2 B2 GND rppd w=1u l=7.6u
XQ2A S1OUT B2 X GND npn13G2 nx=8
XQ2B S1OUT B2 X GND npn13G2 nx=8
XRL1 VCC1 S1OUT GND rppd w=4u l=3u
Cw_s1    S1OUT GND   10f
XMINV1N ENB EN GND GND sg13_hv_nmos w=1u l=0.45u
XMINV1P ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u
XMINV2N ENA ENB GND GND sg13_hv_nmos w=4u l=0.45u
XMINV2P ENA ENB VCC VCC sg13_hv_pmos w=8u l=0.45u
XMREF IREF IREF GND GND sg13_hv_nmos w=100u l=4u ng=10
XMIREFCL IREF ENB GND GND sg13_hv_nmos w=10u l=0.45u
XMFIX PDAC IREF GND GND sg13_hv_nmos w=17u l=4u ng=2
XMB0 D0 IREF GND GND sg13_hv_nmos w=1u l=4u
XMB1 D1 IREF GND GND sg13_hv_nmos w=2u l=4u
XMB2 D2 IREF GND GND sg13_hv_nmos w=4u l=4u
XMB3 D3 IREF GND GND sg13_hv_nmos w=8u l=4u
XMS0 PDAC TRIM0 D0 GND sg13_hv_nmos w=4u l=0.45u
XMS1 PDAC TRIM1 D1 GND sg13_hv_nmos w=4u l=0.45u
XMS2 PDAC TRIM2 D2 GND sg13_hv_nmos w=4u l=0.45u
XMS3 PDAC TRIM3 D3 GND sg13_hv_nmos w=4u l=0.45u
XMP0 PDAC PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMPOFF PDAC ENA VCC VCC sg13_hv_pmos w=4u l=0.45u
XMP1A VB1 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP1B VB1 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP1C VB1 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP1D VB1 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP3A VB3 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP3B VB3 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP3C VB3 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP3D VB3 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP2 VB2 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP4 VB4 PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XMP5 NSNK PDAC VCC VCC sg13_hv_pmos w=20u l=2u ng=2
XQ1R VB1 B1R E1R GND npn13G2 nx=1
XMFOOTR E1R ENA GND GND sg13_hv_nmos w=20u l=0.45u ng=2
XRB1R VB1 B1R GND rppd w=1u l=122u
XCVB1 VB1 GND cap_cmim w=36.5u l=36.5u
XMVB1CL VB1 ENB GND GND sg13_hv_nmos w=4u l=0.45u
XQ3R VB3 B3R GND GND npn13G2 nx=1
XRB3R VB3 B3R GND rppd w=1u l=76u
XCVB3 VB3 GND cap_cmim w=36.5u l=36.5u
XMVB3CL VB3 ENB GND GND sg13_hv_nmos w=4u l=0.45u
XQD2 VB2 VB2 TAP1 GND npn13G2 nx=1
XCVB2L VB2 GND cap_cmim w=18.3u l=18.3u
XCVB2H VB2 VCC cap_cmim w=18.3u l=18.3u
XQD4 VB4 VB4 TAP2 GND npn13G2 nx=1
XMNS0 NSNK NSNK GND GND sg13_hv_nmos w=10u l=2u
XMNS1 TAP1 NSNK GND GND sg13_hv_nmos w=10u l=2u
XMNS2 TAP2 NSNK GND GND sg13_hv_nmos w=10u l=2u
XMTOP TTOP ENB VCC VCC sg13_hv_pmos w=20u l=0.45u
XRTT TTOP TAP2 GND rppd w=1u l=57.7u
XRTM TAP2 TAP1 GND rppd w=1u l=5.6u
XRTB TAP1 TBOT GND rppd w=1u l=79u
XMBOT TBOT ENA GND GND sg13_hv_nmos w=10u l=0.45u
XRHT VCC TAP2 GND rhigh w=0.5u l=257.6u
XRHM TAP2 TAP1 GND rhigh w=0.5u l=20.5u
XRHB TAP1 GND GND rhigh w=0.5u l=256.6u
XRHX TAP1 X GND rhigh w=0.5u l=67u
XRHV2 TAP1 VB2 GND rhigh w=0.5u l=67u
XRHV4 TAP2 VB4 GND rhigh w=0.5u l=67u
.ends core

* stage2
.subckt stage2 IN S2 OUT VB3 VB4 TAP2 VCC GND
XC5 IN B3 cap_cmim w=14.1u l=14.1u
XRB3 VB3 B3 GND rppd w=1u l=7.6u
Cw_b3    B3    GND   6f
XQ3 M3 B3 GND GND npn13G2 nx=10
XQ4 S2 B4 M3 GND npn13G2 nx=10
Cw_m3    M3    GND   4f
XC6L VB4 GND cap_cmim w=18.3u l=18.3u
XC6H VB4 VCC cap_cmim w=18.3u l=18.3u
XRB4 VB4 B4 GND rsil w=2u l=10u
XRHM3 TAP2 M3 GND rhigh w=0.5u l=67u
XRL2 VCC S2 GND rppd w=4u l=2.2u
XCOUT S2 OUT cap_cmim w=11.5u l=11.5u
Cw_s2    S2    GND   8f
.ends stage2
