* Orivane stack headroom with VCC1 powered 10 us before VCC
* ------------------------------------------------------------------------------
* sequence_vcc1_first.sp    VCC1 first, then VCC with EN
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* 1 us ramps, VCC and EN 10 us after VCC1
.param supply_held=0 supply_ramp=1u vcc_delay=10u vcc1_delay=0
+      en_from=0 en_to=1 en_at=10u en_edge=1u en_width=1 en_period=2
+      code=8 iref=200u

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* quiet antenna
Rsrc   ant    0      50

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
tran 2n 14u

* every npn13G2 of the headroom bench
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)
let vce_max_v = 0
foreach device q1 q2 q3 q4 q1r q3r qd2 qd4
  meas tran vce_$device max $device
  if vce_$device > vce_max_v
    let vce_max_v = vce_$device
  end
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
