* Orivane noise figure at 28 GHz from the antenna port
* ------------------------------------------------------------------------------
* noise.sp    noise figure through the duplexer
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
.param rsource=50

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

* The source resistor is noiseless so that its 290 K noise can be added by
* the measurement at every corner. The post script reads rsource from this
* deck.
Vsrc   src    0      dc 0 ac 1
Rsrc   src    ant    {rsource} noisy=0

* ==============================================================================
* Device under test
* ==============================================================================

Xdup   ant    rfin   pa     duplexer
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna
.include $ROOT/benches/enabled.sp

* ==============================================================================
* Load
* ==============================================================================

* The phase shifter's own noise belongs to the next stage.
Rps    rfout  0      50 noisy=0
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

.control
noise v(rfout) vsrc lin 25 24e9 30e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
