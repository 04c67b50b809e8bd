* Orivane collector-emitter headroom through every mode change
* ------------------------------------------------------------------------------
* headroom.sp    highest npn13G2 VCE, ramp to transmit and back
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Sequence
* ==============================================================================
*   0     to 1 us     supply ramp, EN low
*   1.5 us            EN rises, receive
*   2.0 us            EN falls, 2 us of power-down after it
*   4.0 us            EN rises
*   4.3 us to 4.8 us  IREF removed with EN high
*   5.0 us            EN falls
*   5.5 us to 5.52 us +17 dBm at 28 GHz into the antenna port, EN low
*   5.52 us           EN rises as the burst ends, wake from the transmit state

Vcc    vcc    0      pwl(0 0 1u {vdd})
Vcc1   vcc1   0      pwl(0 0 1u {vdd})
Ven    en_s   0      pwl(0 0 1.5u 0 1.5001u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd}
+                        5u {vdd} 5.0001u 0 5.52u 0 5.5201u {vdd})
Ren    en_s   en     1k
Vtrim3 trim3  0      pwl(0 0 1u {vdd})
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   pwl(0 200u 4.3u 200u 4.301u 0 4.8u 0 4.801u 200u)
Riref  iref   0      10meg

* +17 dBm available from 50 ohm is a 4.47 V EMF, gated by a 1 ns ramp at
* each end of the burst.
Vgate  gate   0      pwl(0 0 5.5u 0 5.501u 1 5.519u 1 5.52u 0)
Btx    src    0      v = 4.4721 * sin(6.283185e9 * 28 * time) * v(gate)
Rsrc   src    ant    50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Measurements
* ==============================================================================

.control
save v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3) v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2) v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2) v(xdut.e1b)
tran 2n 5.62u 0 2n
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)

* worst device, named in the log
let vce_max_v = 0
set worst = none
foreach device q1 q2 q3 q4 q1r q3r qd2 qd4
  meas tran vce_$device max $device
  if vce_$device > vce_max_v
    let vce_max_v = vce_$device
    set worst = $device
  end
end
echo "vce_max_v = $&vce_max_v"
echo "worst device: $worst"

* drift of the held nodes over the last 5 ns of the burst
meas tran x_a  avg v(xdut.x)   from=5.510u to=5.512u
meas tran x_b  avg v(xdut.x)   from=5.517u to=5.519u
meas tran e1b_b avg v(xdut.e1b) from=5.517u to=5.519u
let x_drift_mv_per_us = (x_b - x_a) / 7e-9 * 1e-3
echo "x_drift_mv_per_us = $&x_drift_mv_per_us"
.endc
.end
