* Orivane collector-emitter headroom through every mode change
* ------------------------------------------------------------------------------
* headroom.sp    highest npn13G2 VCE, ramp to transmit and back
* ------------------------------------------------------------------------------

.include $ROOT/circuit/duplexer.sp
.include $ROOT/circuit/passives.sp
.include $ROOT/circuit/orivane_lna.sp

* ==============================================================================
* Parameters
* ==============================================================================

* The burst length is a parameter, so the make target can run the long slot
* with the same deck. Tight selects a stricter step control for the
* convergence check of the drift.
.param burst   = 30n
.param tight   = 0
.csparam burst = {burst}
.csparam tight = {tight}

* phase times
.param t_tone  = 6.6u
.param t_sweep = {t_tone + 5n}
.param t_quiet = {t_sweep + 20n}
* the tone ends at t_quiet at -10 dBm, so the second VCE window opens 20 ns
* later, once the tuned nodes have rung down
.param t_calm  = {t_quiet + 20n}
.param t_off   = 7.0u
.param t_tx    = 9.0u
.param t_wake  = {t_tx + burst}
.param t_stop  = {t_wake + 200n}
.csparam t_tone  = {t_tone}
.csparam t_sweep = {t_sweep}
.csparam t_quiet = {t_quiet}
.csparam t_calm  = {t_calm}
.csparam t_tx    = {t_tx}
.csparam t_wake  = {t_wake}
.csparam t_stop  = {t_stop}

* ==============================================================================
* Sequence
* ==============================================================================
*   0     to 1 us     supply ramp, EN low
*   1.5 us            EN rises, receive
*   2.0 us            EN falls, 2 us of power-down after it
*   4.0 us            EN rises
*   4.3 us            IREF removed with EN high, back in a 30 ns ramp at 4.8 us
*   5.3 us            IREF removed again, back in a 1 us ramp from 5.4 us
*   6.6 us            -25 dBm tone at 28 GHz for 5 ns
*   6.605 us          tone swept from -25 to -10 dBm in 20 ns
*   7.0 us            EN falls
*   9.0 us            +17 dBm burst at 28 GHz into the antenna port, EN low
*   end of burst      EN rises, wake from the transmit state, 200 ns after it

Vcc    vcc    0      pwl(0 0 1u {vdd})
Vcc1   vcc1   0      pwl(0 0 1u {vdd})
Ven    en_s   0      pwl(0 0 1.5u 0 1.5001u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd}
+                        7u {vdd} 7.0001u 0 {t_wake} 0 {t_wake + 100p} {vdd})
Ren    en_s   en     1k
Vtrim3 trim3  0      pwl(0 0 1u {vdd})
Vtrim2 trim2  0      0
Vtrim1 trim1  0      0
Vtrim0 trim0  0      0
Iref   0      iref   pwl(0 200u 4.3u 200u 4.301u 0 4.8u 0 4.83u 200u
+                        5.3u 200u 5.301u 0 5.4u 0 6.4u 200u)
Riref  iref   0      10meg

* Receive tone EMFs from 50 ohm: -25 dBm is 35.6 mV, -10 dBm 200 mV. The
* control rxa is the level in dB above -25 dBm plus one, so the sweep rises
* linearly in dB and the level at any instant is known.
Vrx    rxa    0      pwl(0 0 {t_tone - 1n} 0 {t_tone} 1 {t_sweep} 1 {t_quiet} 16
+                        {t_quiet + 1n} 0)
Vtx    txa    0      pwl(0 0 {t_tx} 0 {t_tx + 1n} 1 {t_wake - 1n} 1 {t_wake} 0)

* +17 dBm available from 50 ohm is a 4.47 V EMF
Bsrc   src    0      v = (0.035566 * (v(rxa) > 1 ? pow(10, (v(rxa) - 1) / 20) : v(rxa))
+                        + 4.4721 * v(txa)) * sin(6.283185e9 * 28 * time)
Rsrc   src    ant    50
Xdup   ant    rfin   pa     duplexer

Xdut   rfin rfout en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna

Rps    rfout  0      50
Cps    rfout  0      20f

* ==============================================================================
* Measurements
* ==============================================================================

* KLU cuts the run by about a quarter. It is set here rather than in the
* configuration because ngspice's .noise does not run with it.
.option klu

.control
if tight > 0
  option reltol=1e-5
end
save v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3)
+    v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2)
+    v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2) v(xdut.e1b) v(xdut.xcore.b1)
+    v(rxa)
* The run starts from the unpowered state rather than an operating point.
* At zero supply the kit's MOS and HBT models give ngspice a singular
* matrix, which it leaves only by gmin stepping or its transient fallback.
tran 2n $&t_stop 0 2n uic

let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)

* worst device outside the level sweep and its ring-down, named in the log
let vce_max_v = 0
set worst = none
foreach device q1 q2 q3 q4 q1r q3r qd2 qd4
  meas tran vce_a_$device max $device from=0 to=$&t_sweep
  meas tran vce_b_$device max $device from=$&t_calm to=$&t_stop
  let vce_$device = vce_a_$device
  if vce_b_$device > vce_$device
    let vce_$device = vce_b_$device
  end
  if vce_$device > vce_max_v
    let vce_max_v = vce_$device
    set worst = $device
  end
end
echo "vce_max_v = $&vce_max_v"
echo "worst device: $worst"

* largest input before any stack device reaches 1.5 V
let stack = q1
let stack = stack + (q2 - stack) * (q2 gt stack)
let stack = stack + (q3 - stack) * (q3 gt stack)
let stack = stack + (q4 - stack) * (q4 gt stack)
meas tran stack_sweep_max max stack from=$&t_sweep to=$&t_quiet
* the crossing is looked for only when there is one, since a measure that
* finds nothing stops the figure
if stack_sweep_max < 1.5
  let safe_input_dbm = -10
  echo "safe input: no device reaches 1.5 V up to -10 dBm, the top of the sweep"
else
  meas tran t_limit when stack=1.5 rise=1 from=$&t_sweep to=$&t_quiet
  let safe_input_dbm = -25 + 15 * (t_limit - t_sweep) / (t_quiet - t_sweep)
end
echo "safe_input_dbm = $&safe_input_dbm"

* Q1's emitter-base junction in reverse
let q1_vbe = v(xdut.xcore.b1) - v(xdut.e1)
meas tran q1_vbe_low min q1_vbe
let q1_vbe_min_v = q1_vbe_low
echo "q1_vbe_min_v = $&q1_vbe_min_v"

* drift of the held nodes over the last 20 ns of the burst
let late_a = t_wake - 21n
let late_b = t_wake - 11n
let late_c = t_wake - 1n
meas tran x_a   avg v(xdut.x)            from=$&late_a to=$&late_b
meas tran x_b   avg v(xdut.x)            from=$&late_b to=$&late_c
meas tran m3_a  avg v(xdut.xstage2.m3)   from=$&late_a to=$&late_b
meas tran m3_b  avg v(xdut.xstage2.m3)   from=$&late_b to=$&late_c
meas tran t1_a  avg v(xdut.xcore.tap1)   from=$&late_a to=$&late_b
meas tran t1_b  avg v(xdut.xcore.tap1)   from=$&late_b to=$&late_c
meas tran e1b_a avg v(xdut.e1b)          from=$&late_a to=$&late_b
meas tran e1b_b avg v(xdut.e1b)          from=$&late_b to=$&late_c
let x_drift_mv_per_us   = (x_b - x_a)     / 10e-9 * 1e-3
let m3_drift_mv_per_us  = (m3_b - m3_a)   / 10e-9 * 1e-3
let tap1_drift_mv_per_us = (t1_b - t1_a)  / 10e-9 * 1e-3
let e1b_drift_mv_per_us = (e1b_b - e1b_a) / 10e-9 * 1e-3
echo "x_drift_mv_per_us = $&x_drift_mv_per_us"
echo "m3_drift_mv_per_us = $&m3_drift_mv_per_us"
echo "tap1_drift_mv_per_us = $&tap1_drift_mv_per_us"
echo "e1b_drift_mv_per_us = $&e1b_drift_mv_per_us"
.endc
.end
