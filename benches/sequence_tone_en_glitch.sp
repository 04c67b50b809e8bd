* Orivane stack headroom with a 10 ns EN-low glitch under a -25 dBm tone
* ------------------------------------------------------------------------------
* sequence_tone_en_glitch.sp    10 ns EN-low glitch with a -25 dBm tone at 28 GHz
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* EN rises at 20 ns, falls at 150 ns and rises again 10 ns later
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=1 en_at=20n en_edge=0.1n en_width=130n en_period=140.1n
+      code=8 iref=200u
.param t_case = 150n
.param t_stop = 280n
.csparam t_case = {t_case}
.csparam t_stop = {t_stop}

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* -25 dBm available at 28 GHz from 50 ohm, 35.6 mV EMF, present from time zero
Vsrc   src    0      dc 0 sin(0 35.566m 28e9)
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

.control
save v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3) v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2) v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2)
tran 1.78p $&t_stop 0 1.78p

* every npn13G2 of the headroom bench
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)

* The wake is the rising case, so the window opens as EN falls.
let vce_max_v = 0
foreach device q1 q2 q3 q4 q1r q3r qd2 qd4
  meas tran vce_$device max $device from=$&t_case
  if vce_$device > vce_max_v
    let vce_max_v = vce_$device
  end
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
