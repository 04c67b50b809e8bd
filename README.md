# Orivane

Orivane is a receive low-noise amplifier hard macro for a 24.25 to 29.5 GHz
beam-steering front end, built in IHP SG13G2 on npn13G2 HBTs with sg13_hv MOS
for the switches and the bias DAC. It sits behind the LNA winding of a
three-winding transformer duplexer and drives the next phase shifter. It
powers down while the transmitter is active and wakes within 50 ns.

Stage one is an emitter-degenerated cascode with current reuse: a coupling
capacitor to Q2's base and a bypass capacitor at its emitter turn the upper
device into a second common-emitter stage on the same 3.2 mA. Stage two is a
plain cascode at 2 mA. A mirror with a 4-bit binary current DAC sets both
stages from a 200 uA reference. Each upper base sits one replica VBE above a
tap held near VCC/2, and L1 and L2 are fed through bypassed drops of about
0.26 V, so each stack has room for a receive signal at 2.625 V.

In power-down an hv NMOS footer opens Q1's emitter path, Q1's emitter node
is held at a quarter of VCC by the always-on hold divider, and a 200 um hv
NMOS clamp on a driver of its own grounds Q1's base. A +17 dBm transmit
burst on the duplexer then leaves Q1 off and its emitter-base junction
within the kit's 1.6 V. A detector compares a copy of IREF with an rppd
current and holds the stacks in power-down until IREF is above 50 to 82 %
of its nominal value, with hysteresis.

```
 ANT 50 ohm                 +------------------------- core ---------------------------+
    |                       |                                                          |
 [duplexer]--RFIN--C1--+----Q1 base      Q1 --Lx--> X (C4 to VCC and GND)              |
  ant 335 pH           |    |            |   C3 couples Q1 collector to Q2 base        |
  lna 387 pH      clamp|    Le           Q2 on the same current --> S1OUT --L1--VF1----+--75 ohm--VCC1
  pa  432 pH + 30 fF   |    footer (open in power-down, E1B held at VCC/4)             |
                       |    bias: IREF -> hv MOS DAC -> PMOS mirror -> Q1R, Q3R        |
                       |    upper bases: tap + replica VBE, taps held near VCC/2       |
                       |    EN buffer gated by an IREF detector with hysteresis        |
                       +-----------------------------------------------------------+
 S1OUT --[line]--> stage2: Q3, Q4 --L2--VF2--120 ohm--VCC --C--> RFOUT --> phase shifter (50 ohm || 20 fF)
```

## 1. Pins

The macro has the pins below. Logic inputs swing between GND and VCC.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | from the duplexer's LNA winding, DC blocked inside |
| RFOUT | output | into the phase shifter, DC blocked inside |
| EN | input | high for receive, low for power-down |
| TRIM0 to TRIM3 | input | static code of the bias DAC, TRIM3 is the MSB, 8 is nominal |
| IREF | input | 200 uA sourced into the pin, clamped to GND in power-down; the trim holds only for the IREF at which the code was chosen (doc/sequencing.rst) |
| VCC | supply | 2.375 to 2.625 V, ramps of 1 us or slower |
| VCC1 | supply | stage-one load, tied to VCC on the board; its current is the trim reading. It must not lead VCC: with VCC1 up 10 us before VCC, Q2 sees all of VCC1 (doc/sequencing.rst) |
| GND | supply | 0 V |

## 2. Results

The figures below come from the whole `signoff run signoff/orivane.toml`
of the first cut, at the tt corner (27 C, 2.5 V unless the row says
otherwise), on the schematic netlists of `core` and `stage2` (transistors
with estimated wire loads), before the input rework and before the core was
drawn. They are not figures of the present design, whose whole sign-off run
on the extracted core has not been completed yet; `signoff/pending` and the
last `.ci/run` hold its state.

| Figure | Bench | Value at tt | Limit |
|---|---|---|---|
| worst S21, 24.25 to 29.5 GHz | sp | 22.0 dB | at least 10 dB |
| worst S11, same band | sp | -9.4 dB | at most -7 dB |
| lowest K, 1 to 60 GHz | sp | 50 | above 1 |
| noise figure at 28 GHz | noise | 5.47 dB | at most 7 dB (stretch 5.5 dB) |
| supply power | power | 16.0 mW | at most 30 mW |
| tone gain after wake | wake | 22.2 dB | at least 10 dB |
| wake time | wake | 22.3 ns | at most 50 ns |
| highest npn13G2 VCE, -40 and 125 C, 2.375 and 2.625 V | headroom | 1.481 V | at most 1.5 V |
| stage-one current error after trim | trim | 2.30 % | at most 6 % |
| bias settling after a 1 us ramp | startup | 0 us | at most 1 us |

The worst value of each row over the tt, slow_cold and fast_hot corners,
from the same run, is given below. The model rows are given in section 4.

| Row | Worst | Where | Limit |
|---|---|---|---|
| tone gain after wake, every corner | 20.4 dB | fast_hot | at least 10 dB |
| worst S21 in band | 20.2 dB | fast_hot | at least 10 dB |
| noise figure at 28 GHz | 6.43 dB | fast_hot | at most 7 dB |
| worst S11 in band | -7.85 dB | fast_hot | at most -7 dB |
| power-down current, 125 C | 2.57 uA | fast_hot | at most 5 uA |
| wake time | 23.9 ns | slow_cold | at most 50 ns |
| stage-one current error after trim | 5.03 % | slow_cold | at most 6 % |
| the same over 20 mismatch samples | 5.33 % | slow_cold, sample 3 | at most 6 % |
| highest npn13G2 VCE | 1.494 V | slow_cold, 125 C, 2.625 V | at most 1.5 V |
| lowest K, 1 to 60 GHz | 45.4 | slow_cold | above 1 |
| bias settling after a 1 us ramp | 0.10 us | slow_cold | at most 1 us |

The transmit-state figures of the present design are in doc/design_review.rst
(sections 4 and 5) and, once `make transmit` has completed its 2 us runs,
in doc/transmit.rst, which is not written yet.

## 3. Drawn core

The core is drawn by one KLayout script, `layout/core.py`, which places the
kit's PCells (library SG13_dev) for every device of `circuit/core.sp` and
writes `build/gds/core.gds` with top cell `core`. Devices stand in two rows
on either side of a routing channel. Each terminal is taken up to Metal4 and
dropped straight into the channel, where every net has its own Metal3 track.
The bias and logic devices are in the row above, the PMOS mirror, the
switches and the RF devices in the row below, so the RF tracks are the
shortest ones and lie next to their devices. The MIM capacitors are reached
on Metal5 (bottom plate) and through a TopMetal1 tab (top plate).

![Drawn core](doc/core_layout.png)

Matching follows the schematic's units. The DAC legs are split in halves
about the centre of their row (XMREF, XMFIX and XMB3 mirrored about XMB0 and
XMB1) with a shorted dummy at each end. The PMOS mirror units are
interleaved in one row, symmetric about its centre, with dummies at both
ends. Each replica stands beside its RF device in the same orientation
(XQ1R by XQ1A and XQ1B, XMFOOTR by XMFOOT, XQD2 by XQS1, XQD4 by XQS2). The
rhigh legs of the hold divider are drawn as PCells of series segments
(10 x 27.29 um and 10 x 25.69 um).

A device is added or resized with one line in the `DEVICE` table and one
name in `ROWS`. The script refuses to write a layout in which two nets'
stubs would touch, and names the two terminals.

The figures below come from `signoff run signoff/core.toml` on the layout
drawn before the input rework. The reworked layout gave DRC 0 errors, an
LVS match and 166,910 um2 in a later run of the same command, before the
clamp grew to 200 um; its table has not been rewritten here. In the earlier
run DRC
is the kit's KLayout deck, LVS is Magic and netgen, and the trim row runs
`benches/trim.tcl core` on the extracted core with Le, Lx and L1 around it.

| Check | Result |
|---|---|
| DRC | 0 errors |
| LVS | match |
| area | 117,500 um2 (579.6 x 202.7 um) |
| extracted wiring capacitance | 1.56 pF in all |
| trim error, tt | 2.45 % at code 8 |
| trim error, slow_cold | 5.16 % at code 9 |
| trim error, fast_hot | 4.06 % at code 8 |
| planted fault (DAC leg drain on D2) | caught by LVS |

The whole circuit simulates the extracted core once the layout exists.
The tt figures of the extracted core are compared below with the
schematic, which no longer carries estimated wire loads.

| Figure | Extracted | Schematic |
|---|---|---|
| worst S21 in band | 21.02 dB | 22.65 dB |
| S21 at 28 GHz | 21.58 dB | 23.08 dB |
| worst S11 in band | -10.29 dB | -9.35 dB |
| lowest K | 61.2 | 43.3 |
| noise figure at 28 GHz | 5.48 dB | 5.46 dB |
| tone gain after wake | 21.22 dB | 22.77 dB |
| wake time | 25.1 ns | 22.3 ns |
| supply power | 15.96 mW | |

The drop in gain is the wiring of the RF nodes. Adding the extracted wire
capacitances to the schematic by hand gives the same S21 within 0.05 dB,
and the larger shares fall on C1, S1OUT, B2 and B1 in that order. The
stubs on the stage-one current path (Q1 and Q2 collectors and emitters, the
footer drain) are 1 um wide with two cuts a level, and the footer is tapped
every fifth stripe, but current density has not been checked against the
kit's limits.

## 4. Behavioural model

The Verilog-A model `model/orivane_lna.va` (module `orivane_lna`, pins RFIN,
RFOUT, EN and GND) stands in for the macro in simulations of the receive
chain. `make model` compiles it with OpenVAF into
`build/model/orivane_lna.osdi`, which ngspice loads with `pre_osdi`. The
supplies, the trim word and IREF are not modelled. The model has no reverse
transfer, so S12 is exactly zero and neither S12 nor K can be taken from it.

RFIN sees a series R-L-C branch to GND with a white noise current across
it. The RFIN voltage drives a band-shape resonator whose gain is exactly 1
at f_ref, followed by a tanh limit of v_sat. An enable state s follows
tau_wake ds/dt + s = e, where e is a smooth step of V(EN) about v_th. RFOUT
carries the Norton current gm s v_lim with a parallel G, C and L to GND. The
parameters are listed below.

| Parameter | Unit | Description |
|---|---|---|
| r_in, l_in, c_in | ohm, H, F | series input branch, c_in = 0 leaves the capacitor out |
| f_ref | Hz | frequency at which the band shape is 1 (28 GHz) |
| f0, q_shape | Hz, 1 | centre and Q of the band shape |
| gm | S | transfer, \|Y21\| at f_ref |
| v_sat | V | limit of the tanh on the resonator voltage |
| g_out, c_out, l_out | S, F, H | output admittance, l_out = 0 leaves the inductor out |
| tau_wake | s | enable time constant |
| v_th, v_w | V | EN threshold (VCC/2) and width of the enable step |
| i_n2 | A^2/Hz | input noise current density |

The model bench (`benches/model.tcl`) fits the parameters at each corner
from its own transistor runs on the extracted core and the schematic of
stage2, enabled at code 8 with 200 uA of IREF. Y11, Y21 and Y22 come from
the LNA alone between 50 ohm ports at 24.25, 28 and 29.5 GHz. The input takes
the admittance seen with the chain's load (50 ohm and 20 fF) on RFOUT, since
the model has no Y12, and the output admittance excludes the 20 fF. A fit
over the three points that gives a negative element is replaced by the
28 GHz element alone (failure notes 3.1 and 3.2). The band shape takes up
the chain's S21 at the band edges, i_n2 the chain's noise figure at 28 GHz
and tau_wake the wake time, by the wake bench's measure in the same 80 ns
run.

Compression comes from a ladder of 1 dB steps at 28 GHz from -30 dBm at the
antenna, the first step held 2 ns and the others 0.5 ns. The ladder stops at
the first step at which any npn13G2 of the headroom bench's list reaches
1.5 V VCE, or at -10 dBm. v_sat is fitted at the transistors' own 1 dB point
when the ladder passes it before the stop, and at the stop when the
compression there is 0.3 to 1 dB. Below 0.3 dB, expansion included, v_sat
is set to give 0.3 dB at the stop and the model's compression point is only
a lower bound (`ip1db_bound` = 1). tau_wake and v_sat are then moved until
the model's own transients agree within 0.1 ns and 0.02 dB. The bench writes
`model_parameters.txt` and `model_card.sp` (the `.model` card that its
model decks include) into its run folder.

The model bench gave the figures below, one `signoff sim` run a corner. The
bench times were taken on a machine shared with other simulations, and the
transistor wake run, which runs beside the others, sets them.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| S21 at 28 GHz, transistors | 21.562 dB | 22.616 dB | 19.460 dB | |
| S21 error at 28 GHz (row model) | 0.000 dB | 0.000 dB | 0.000 dB | at most 0.5 dB |
| worst S21 error, 24.25 to 29.5 GHz | 0.014 dB | 0.006 dB | 0.005 dB | |
| noise figure at 28 GHz, transistors and model | 5.553 dB | 4.972 dB | 6.429 dB | |
| wake time, transistors | 29.39 ns | 31.89 ns | 27.86 ns | |
| wake time, model | 29.46 ns | 31.93 ns | 27.93 ns | |
| ladder stop | -21 dBm (Q3 at 1.537 V) | -10 dBm (Q3 at 1.438 V) | -21 dBm (Q3 at 1.519 V) | |
| compression at the stop | 1.309 dB | 13.394 dB | -0.626 dB | |
| transistors' 1 dB point in the ladder | -21.40 dBm | -22.84 dBm | not reached | |
| model input 1 dB compression (row ip1db_stretch) | -21.46 dBm | -22.83 dBm | -16.15 dBm, bound | at least -20 dBm (stretch) |
| bench time | 303 s | 562 s | 354 s | |

The model's S21 at 28 GHz matches by construction, because the input, Y21
and Y22 are taken exactly at 28 GHz. The stretch row is missed at tt and
slow_cold, where the model's 1 dB point follows the transistors'. At
fast_hot the transistors expand by 0.63 dB at the stop, so v_sat is set to
give 0.3 dB there. The steps past the stop, with Q3 above 1.5 V, show the
transistors compressing by 1 dB at -18.65 dBm, so the fast_hot figure is
not a lower bound of the transistors' and its pass of the stretch row does
not stand (failure note 3.6).

`make compression` and `make band` run the model with the parameters of a
corner's model run (`CORNER=tt` by default, or `MODEL_RUN=` a run folder)
and write a power sweep from -40 to 0 dBm at 28 GHz into
doc/model_compression.rst and the gain from 20 to 35 GHz into
doc/model_band.rst. Neither runs in CI.

## 5. Use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, OpenVAF, KLayout 0.30 with its Python module (`$PYTHON_EXE` or
python3), tclsh 8.6 and GNU make.

    make layout      # build/gds/core.gds from layout/core.py
    make model       # build/model/orivane_lna.osdi from model/orivane_lna.va
    make sim         # typical-corner results of every bench
    make test        # measurement tests, the layout, the model, then both sign-off runs
    make crossings   # corner crossings into doc/crossings.rst, outside CI
    make sequencing  # supply, enable and reference cases into doc/sequencing.rst
    make transmit    # long transmit slots into doc/transmit.rst, outside CI
    make compression # model power sweep into doc/model_compression.rst, outside CI
    make band        # model gain over 20 to 35 GHz into doc/model_band.rst, outside CI

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is listed in `signoff/pending`.

The crossing and sequencing targets run `signoff sim` on
`benches/crossings.toml` on three cores at most, keep their logs under
`build/crossings/` and write the generated tables, misses included. Their
configuration is kept out of `signoff/` because CI does not run it.

Every deck but headroom takes its supplies, EN, trim word and IREF from
`benches/drive.sp` and sets the drive's parameters itself, since ngspice
keeps the last `.param` of a name. The sp bench also prints the lowest
Edwards-Sinsky mu from 1 to 60 GHz (mu_min), which no row judges, and the
noise post script reads the source resistance from the deck that ran.
The spiral model takes `spiral_q` and `spiral_scale` from a corner's
params, with Q 15 and a scale of 1 as defaults.

## 6. Layout of the sources

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file: core, stage2, passives, duplexer, top level |
| model/ | the Verilog-A model |
| benches/ | ngspice decks, their shared drive, the Tcl trim and model benches and the crossing configuration |
| layout/ | the KLayout script of the core and the one that draws its picture |
| scripts/ | the Tcl measurement package, the bench post scripts, the crossing tables and the model tables |
| signoff/ | the configurations of the whole circuit and of the core, the locked limits and the open rows |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | review table, failure notes, generated crossing, sequencing, transmit and model tables, layout picture |
