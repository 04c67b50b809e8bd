* Orivane supply current in power-down
* ------------------------------------------------------------------------------
* powerdown.sp    power-down supply current after a supply ramp
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* 1 us supply ramp with EN held low
Vcc    vcc    0      pwl(0 0 1u {vdd})
Vcc1   vcc1   0      pwl(0 0 1u {vdd})
Ven    en_s   0      0
Ren    en_s   en     1k
Vtrim3 trim3  0      pwl(0 0 1u {vdd})
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   200u
Riref  iref   0      10meg

* idle antenna and PA winding
Rsrc   ant    0      50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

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
