* Orivane supply power in receive
* ------------------------------------------------------------------------------
* power.sp    receive supply power, bias included
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=1 en_to=1 en_at=0 en_edge=0.1n en_width=1 en_period=2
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
.include $ROOT/benches/enabled.sp

* ==============================================================================
* Load
* ==============================================================================

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

* The reference current comes from the bench, so only VCC and VCC1 count.
.control
tran 1n 400n
meas tran icc  avg i(vcc)  from=300n to=400n
meas tran icc1 avg i(vcc1) from=300n to=400n
meas tran vsup avg v(vcc) from=300n to=400n
let supply_mw = -(icc + icc1) * vsup * 1000
let stage_one_ma = -icc1 * 1000
echo "supply_mw = $&supply_mw"
echo "stage_one_ma = $&stage_one_ma"
.endc
.end
