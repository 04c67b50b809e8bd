* Orivane wake from power-down with a -40 dBm tone at 28 GHz
* ------------------------------------------------------------------------------
* wake.sp    EN rising to a settled tone, whole circuit
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* EN rises at 10 ns with a 100 ps edge
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=1 en_at=10n en_edge=0.1n en_width=1 en_period=2
+      code=8 iref=200u

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* -40 dBm available from 50 ohm, 6.32 mV EMF
Vsrc   src    0      dc 0 sin(0 6.324555m 28e9)
Rsrc   src    ant    50

* ==============================================================================
* Device under test
* ==============================================================================

Xdup   ant    rfin   pa     duplexer
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

* ==============================================================================
* Load
* ==============================================================================

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

* 20 points a period of the tone
.control
save v(rfout) v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3)
tran 1.78p 80n 0 1.78p
wrdata wake.dat v(rfout)
let vce_q1_t = v(xdut.c1) - v(xdut.e1)
let vce_q2_t = v(xdut.s1out) - v(xdut.x)
let vce_q3_t = v(xdut.xstage2.m3)
let vce_q4_t = v(xdut.s2) - v(xdut.xstage2.m3)

* stack headroom during the wake
meas tran vce_q1 max vce_q1_t
meas tran vce_q2 max vce_q2_t
meas tran vce_q3 max vce_q3_t
meas tran vce_q4 max vce_q4_t
let vce_max_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_q3 > vce_max_v
  let vce_max_v = vce_q3
end
if vce_q4 > vce_max_v
  let vce_max_v = vce_q4
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
