* trim bench, corner tt
.include "/work/main/build/signoff/orivane.sim.trim/spec/trim/tt_sample_15/header.spice"
.include "/work/main/build/signoff/orivane.sim.trim/spec/trim/tt_sample_15/cells.spice"
.include "/work/main/circuit/passives.sp"
.include "/work/main/circuit/duplexer.sp"
.include "/work/main/circuit/orivane_lna.sp"

.param code=8

* antenna port, transmitter winding left open
Xduplexer  ANT    RFIN   PA     duplexer
Rantenna   ANT    0      50

Xdut       RFIN   RFOUT  EN     TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 0  orivane_lna

* load
Rload      RFOUT  0      50
Cload      RFOUT  0      20f

* supplies and reference
Vvcc       VCC    0      {vdd}
Vvcc1      VCC1   0      {vdd}
Ven        EN     0      {vdd}
Iref       0      IREF   200e-6

* trim word, TRIM3 the MSB
Vtrim0     TRIM0  0      {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1     TRIM1  0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2     TRIM2  0      {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3     TRIM3  0      {vdd * (floor(code / 8) - 2 * floor(code / 16))}

.control
if $?num_threads = 0
  set num_threads=1
end
set best = 8
set best_miss = 1

echo trim_point code00
alterparam code=0
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 0
end

echo trim_point code01
alterparam code=1
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 1
end

echo trim_point code02
alterparam code=2
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 2
end

echo trim_point code03
alterparam code=3
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 3
end

echo trim_point code04
alterparam code=4
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 4
end

echo trim_point code05
alterparam code=5
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 5
end

echo trim_point code06
alterparam code=6
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 6
end

echo trim_point code07
alterparam code=7
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 7
end

echo trim_point code08
alterparam code=8
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 8
end

echo trim_point code09
alterparam code=9
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 9
end

echo trim_point code10
alterparam code=10
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 10
end

echo trim_point code11
alterparam code=11
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 11
end

echo trim_point code12
alterparam code=12
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 12
end

echo trim_point code13
alterparam code=13
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 13
end

echo trim_point code14
alterparam code=14
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 14
end

echo trim_point code15
alterparam code=15
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)
let miss = abs(ivcc1 - 3.2e-3)
if miss < $best_miss
  set best_miss = "$&miss"
  set best = 15
end
set chosen = $best
echo trim_chosen $chosen

echo trim_point m40c_2v375
alterparam code=$chosen
alterparam vdd=2.375
reset
option temp=-40
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point m40c_2v500
alterparam code=$chosen
alterparam vdd=2.5
reset
option temp=-40
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point m40c_2v625
alterparam code=$chosen
alterparam vdd=2.625
reset
option temp=-40
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 27c_2v375
alterparam code=$chosen
alterparam vdd=2.375
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 27c_2v500
alterparam code=$chosen
alterparam vdd=2.5
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 27c_2v625
alterparam code=$chosen
alterparam vdd=2.625
reset
option temp=27
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 125c_2v375
alterparam code=$chosen
alterparam vdd=2.375
reset
option temp=125
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 125c_2v500
alterparam code=$chosen
alterparam vdd=2.5
reset
option temp=125
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

echo trim_point 125c_2v625
alterparam code=$chosen
alterparam vdd=2.625
reset
option temp=125
destroy all
op
let ic1 = @q.xdut.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xq1b.qnpn13g2[ic]
let ivcc1 = -i(vvcc1)
print ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)

.endc
.end
