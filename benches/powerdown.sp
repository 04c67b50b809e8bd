* Orivane supply current in power-down
* ------------------------------------------------------------------------------
* powerdown.sp    power-down supply current after a supply ramp
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* 1 us supply ramp with EN held low
.param supply_held=0 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=0 en_at=0 en_edge=0.1n en_width=1 en_period=2
+      code=8 iref=200u

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* idle antenna and PA winding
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

* The held nodes settle with time constants near 1 us, so the current is
* read over the sixth microsecond. IREF is the bench's and is not counted.
.control
tran 5n 6u
meas tran icc  avg i(vcc)  from=5u to=6u
meas tran icc1 avg i(vcc1) from=5u to=6u
let idd_ua = -(icc + icc1) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
