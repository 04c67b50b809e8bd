* Orivane S-parameters, antenna port to RFOUT, 1 to 60 GHz
* ------------------------------------------------------------------------------
* sp.sp    S-parameters and stability through the duplexer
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

* antenna port, the PA winding idle
Vant   ant    0      dc 0 ac 1 portnum 1 z0 50

* ==============================================================================
* Device under test
* ==============================================================================

Xdup   ant    rfin   pa     duplexer
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna
.include $ROOT/benches/enabled.sp

* ==============================================================================
* Load
* ==============================================================================

* phase shifter input, the port gives its 50 ohm
Vout   rfout  0      dc 0 ac 0 portnum 2 z0 50
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

.control
sp lin 237 1e9 60e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
