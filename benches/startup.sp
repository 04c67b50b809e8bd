* Orivane bias start-up on a supply ramp with EN high
* ------------------------------------------------------------------------------
* startup.sp    stage currents after a 1 us supply ramp
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* 1 us supply ramp, EN rising with the supplies
.param supply_held=0 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=1 en_at=0 en_edge=1u en_width=1 en_period=2
+      code=8 iref=200u

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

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

* stage one from its own supply pin, stage two from Q3's collector
.control
save v(vcc) i(vcc1) @q.xdut.xstage2.xq3.qnpn13g2[ic]
tran 2n 3u
let stage_one = -i(vcc1)
let stage_two = @q.xdut.xstage2.xq3.qnpn13g2[ic]
wrdata startup.dat v(vcc) stage_one stage_two
.endc
.end
