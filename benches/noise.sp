* Orivane noise figure at 28 GHz from the antenna port
* ------------------------------------------------------------------------------
* noise.sp    noise figure through the duplexer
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

* The source resistor is noiseless so that its 290 K noise can be added by
* the measurement at every corner. The load is the phase shifter's input,
* whose own noise belongs to the next stage.
Vsrc   src    0      dc 0 ac 1
Rsrc   src    ant    50 noisy=0
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50 noisy=0
Cps    rfout  0      20f

.control
noise v(rfout) vsrc lin 21 27e9 29e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
