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
tap held near VCC/2, so each mid-stack node stays near VCC/2 at any current.
In power-down an hv NMOS footer opens Q1's emitter path, so a transmit burst
on the duplexer cannot pull the stage-one stack apart.

```
 ANT 50 ohm                 +------------------------- core ---------------------------+
    |                       |                                                          |
 [duplexer]--RFIN--C1--+----Q1 base      Q1 --Lx--> X (C4 to VCC and GND)              |
  ant 335 pH           |    |            |   C3 couples Q1 collector to Q2 base        |
  lna 387 pH      clamp|    Le           Q2 on the same current --> S1OUT -------------+--L1--VCC1
  pa  432 pH + 30 fF   |    footer (open in power-down, E1B tied to X)                 |
                       |    bias: IREF -> hv MOS DAC -> PMOS mirror -> Q1R, Q3R        |
                       |    upper bases: tap + replica VBE, taps held near VCC/2       |
                       |    EN buffer gated by an IREF detector                        |
                       +-----------------------------------------------------------+
 S1OUT --[line]--> stage2: Q3, Q4 --L2--VCC --C--> RFOUT --> phase shifter (50 ohm || 20 fF)
```

## 1. Pins

The macro has the pins below. Logic inputs swing between GND and VCC.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | from the duplexer's LNA winding, DC blocked inside |
| RFOUT | output | into the phase shifter, DC blocked inside |
| EN | input | high for receive, low for power-down |
| TRIM0 to TRIM3 | input | static code of the bias DAC, TRIM3 is the MSB, 8 is nominal |
| IREF | input | 200 uA sourced into the pin, clamped to GND in power-down |
| VCC | supply | 2.375 to 2.625 V |
| VCC1 | supply | stage-one load, tied to VCC on the board; its current is the trim reading |
| GND | supply | 0 V |

## 2. Results

The figures below come from the whole `signoff run signoff/orivane.toml`,
at the tt corner (27 C, 2.5 V unless the row says otherwise), on the
schematic netlists of `core` and `stage2` (transistors with estimated wire
loads; the core is not drawn yet).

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
from the same run, is given below. The model row is not measured, because the model is not built.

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

The macro is not yet safe for a transmit slot longer than about 100 ns.
The headroom bench runs a 20 ns burst at +17 dBm, within which every
npn13G2 stays below 1.5 V, but the held nodes drift upward during it, and a
review of the design changes found that a longer slot takes the stage-two
mid node past 1.5 V. This is listed in `signoff/pending`.

## 3. Use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, tclsh 8.6 and GNU make.

    make sim         # typical-corner results of every bench
    make test        # measurement tests, then signoff run signoff/orivane.toml
    make crossings   # corner crossings into doc/crossings.rst, outside CI
    make sequencing  # supply, enable and reference cases into doc/sequencing.rst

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

## 4. Layout of the sources

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file: core, stage2, passives, duplexer, top level |
| benches/ | ngspice decks, their shared drive, the Tcl trim bench and the crossing configuration |
| scripts/ | the Tcl measurement package and the bench post scripts |
| signoff/ | the configuration, the locked limits and the open rows |
| tests/ | measurement tests, their cases and the planted fault |
| doc/ | review table, failure notes, generated crossing and sequencing tables |
