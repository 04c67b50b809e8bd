* Orivane bias start-up on a supply ramp with EN high
* ------------------------------------------------------------------------------
* startup.sp    stage currents after a 1 us supply ramp
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* 1 us supply ramp, EN and TRIM3 tied to the supply
Vcc    vcc    0      pwl(0 0 1u {vdd})
Vcc1   vcc1   0      pwl(0 0 1u {vdd})
Ren    vcc    en     1k
Vtrim3 trim3  0      pwl(0 0 1u {vdd})
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   200u
Riref  iref   0      10meg

Rsrc   ant    0      50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

* stage one from its own supply pin, stage two from Q3's collector
.control
save v(vcc) i(vcc1) @q.xdut.xstage2.xq3.qnpn13g2[ic]
tran 2n 3u
let stage_one = -i(vcc1)
let stage_two = @q.xdut.xstage2.xq3.qnpn13g2[ic]
wrdata startup.dat v(vcc) stage_one stage_two
.endc
.end
