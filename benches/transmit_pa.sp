* Orivane in power-down while the transmitter drives the PA winding
* ------------------------------------------------------------------------------
* transmit_pa.sp    PA-winding burst, LNA winding loss and headroom
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* An 8.5 V EMF behind 50 ohm on the PA winding delivers about +17 dBm to
* the antenna. EN rises as the burst ends, so one wake starts from it.
.param supply_held=0 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=0 en_to=1 en_at={t_end} en_edge=0.1n en_width=1 en_period=2
+      code=8 iref=200u
.param burst   = 200n
.param t_burst = 3u
.param t_end   = {t_burst + burst}
.param t_stop  = {t_end + 200n}
.param emf     = 8.5
.csparam burst   = {burst}
.csparam t_burst = {t_burst}
.csparam t_end   = {t_end}
.csparam t_stop  = {t_stop}

* ==============================================================================
* Drive
* ==============================================================================

.include $ROOT/benches/drive.sp

Vgate  gate   0      pwl(0 0 {t_burst} 0 {t_burst + 1n} 1 {t_end - 1n} 1 {t_end} 0)
Bpa    pasrc  0      v = {emf} * v(gate) * sin(6.283185e9 * 28 * time)
Rpa    pasrc  pa     50

* antenna in 50 ohm
Rant   ant    0      50

* ==============================================================================
* Device under test
* ==============================================================================

Xdup   ant    rfin_d pa     duplexer
Vlna   rfin_d rfin   0
Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

* ==============================================================================
* Load
* ==============================================================================

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Analysis and measures
* ==============================================================================

.control
save v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3)
+    v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2)
+    v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2) v(xdut.e1b) v(xdut.xcore.b1)
+    v(ant) v(rfin_d) i(vlna)
tran 2n $&t_stop 0 2n

* every npn13G2 of the headroom bench
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)
let vce_max_v = 0
foreach device q1 q2 q3 q4 q1r q3r qd2 qd4
  meas tran vce_$device max $device
  if vce_$device > vce_max_v
    let vce_max_v = vce_$device
  end
end
echo "vce_max_v = $&vce_max_v"

let q1_vbe = v(xdut.xcore.b1) - v(xdut.e1)
meas tran q1_vbe_low min q1_vbe
let q1_vbe_min_v = q1_vbe_low
echo "q1_vbe_min_v = $&q1_vbe_min_v"

* power at the antenna and into the LNA winding over the last 100 ns
let late_a = t_end - 101n
let late_b = t_end - 1n
let p_ant = v(ant) * v(ant) / 50
let p_lna = v(rfin_d) * i(vlna)
meas tran p_ant_w avg p_ant from=$&late_a to=$&late_b
meas tran p_lna_w avg p_lna from=$&late_a to=$&late_b
let antenna_dbm = 10 * log10(p_ant_w / 1e-3)
let lna_winding_dbm = 10 * log10(p_lna_w / 1e-3)
echo "antenna_dbm = $&antenna_dbm"
echo "lna_winding_dbm = $&lna_winding_dbm"

* drift of X over the last 20 ns of the burst
let drift_a = t_end - 21n
let drift_b = t_end - 11n
meas tran x_a avg v(xdut.x) from=$&drift_a to=$&drift_b
meas tran x_b avg v(xdut.x) from=$&drift_b to=$&late_b
let x_drift_mv_per_us = (x_b - x_a) / 10e-9 * 1e-3
echo "x_drift_mv_per_us = $&x_drift_mv_per_us"
.endc
.end
