* Orivane S-parameters, antenna port to RFOUT, 1 to 60 GHz
* ------------------------------------------------------------------------------
* sp.sp    S-parameters and stability through the duplexer
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* supplies and controls
Vcc    vcc    0      {vdd}
Vcc1   vcc1   0      {vdd}
Ven    en_s   0      {vdd}
Ren    en_s   en     1k
Vtrim3 trim3  0      {vdd}
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   200u
Riref  iref   0      10meg

* antenna port, duplexer with the idle PA winding
Vant   ant    0      dc 0 ac 1 portnum 1 z0 50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

* phase shifter input, the port gives its 50 ohm
Vout   rfout  0      dc 0 ac 0 portnum 2 z0 50
Cps    rfout  0      20f

.control
sp lin 237 1e9 60e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
