* Orivane stack headroom with a 30 ns EN-low pulse in receive
* ------------------------------------------------------------------------------
* sequence_en_low_30ns.sp    EN low for 30 ns after 400 ns of receive
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* EN rises at 100 ns, falls at 500 ns and rises again 30 ns later, the
* width taken between the mid points of the 100 ps edges
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=1 en_at=100n en_edge=0.1n en_width=400n en_period=430.1n
+      code=8 iref=200u
.param t_case = 500n
.param t_stop = 920n
.csparam t_case = {t_case}
.csparam t_stop = {t_stop}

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
tran 0.1n $&t_stop 0 0.1n

* every npn13G2 of the headroom bench
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)

* The first wake is the wake bench's own case, so the window opens as EN
* falls.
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
