* Orivane reference detector trip points on a 1 us IREF ramp
* ------------------------------------------------------------------------------
* detector.sp    IREF levels that release and restore power-down
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* IREF rises from zero to 240 uA in 1 us, holds, and falls back in 1 us
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=1 en_to=1 en_at=0 en_edge=0.1n en_width=1 en_period=2
+      code=8 iref=0

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

Iramp  0      iref   pwl(0 0 1u 240u 2u 240u 3u 0)
Rsrc   ant    0      50

* ==============================================================================
* Device under test
* ==============================================================================

Xdup   ant    rfin   pa     duplexer
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

.control
save v(xdut.xcore.iok) v(vcc)
tran 1n 3.2u 0 1n
let half = v(vcc) / 2
meas tran t_on  when v(xdut.xcore.iok)=half rise=1
meas tran t_off when v(xdut.xcore.iok)=half fall=last
let trip_pct    = t_on / 1u * 240 / 2
let release_pct = (3u - t_off) / 1u * 240 / 2
echo "trip_pct = $&trip_pct"
echo "release_pct = $&release_pct"
.endc
.end
