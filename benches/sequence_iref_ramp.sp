* Orivane stacks while IREF returns slowly with EN high
* ------------------------------------------------------------------------------
* sequence_iref_ramp.sp    IREF from zero to 200 uA over 20 us, EN high
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* Supplies and EN are held high from the start. The drive's IREF source is
* set to zero and the ramp below returns the reference over 20 us, slower
* than the reference detector's regeneration, so the detector trips on the
* ramp itself.
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=1 en_to=1 en_at=0 en_edge=0.1n en_width=1 en_period=2
+      code=8 iref=0

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* the returning reference, 2 us after the start
Iramp  0      iref   pwl(0 0 2u 0 22u 200u)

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
save v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3) v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2) v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2) i(vcc1) l.xdut.xle.lself#branch
tran 2n 26u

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

* stage-one current against the 3.2 mA trim target, last 200 ns
* Q1's emitter current is read in Le, outside the core, because the devices
* of the extracted core lose their names.
let ie1 = l.xdut.xle.lself#branch
let ivcc1 = -i(vcc1)
meas tran ie1_a   avg ie1   from=25.8u to=26u
meas tran ivcc1_a avg ivcc1 from=25.8u to=26u
let ie1_error_pct   = 100 * (ie1_a / 3.2e-3 - 1)
let ivcc1_error_pct = 100 * (ivcc1_a / 3.2e-3 - 1)
echo "ie1_error_pct = $&ie1_error_pct"
echo "ivcc1_error_pct = $&ivcc1_error_pct"
.endc
.end
