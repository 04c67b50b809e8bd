* Orivane supply power in receive
* ------------------------------------------------------------------------------
* power.sp    receive supply power, bias included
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

* quiet antenna
Rsrc   ant    0      50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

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
