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
stages from a 200 uA reference, and replica diodes on the same DAC set the
upper bases, so each mid-stack node sits near VCC/2 at any current.

```
 ANT 50 ohm                +-------------------- core -----------------------+
    |                      |                                                  |
 [duplexer]--RFIN--C1--+--Q1 base    Q1 --Lx--> X (C4 to VCC and GND)         |
  ant 335 pH           |   |         |   C3 couples Q1 collector to Q2 base   |
  lna 387 pH      clamp|   Le        Q2 on the same current --> S1OUT --------+--L1--VCC1
  pa  432 pH + 30 fF   |   footer (open in power-down)                        |
                       |   bias: IREF -> hv MOS DAC -> PMOS mirror -> replicas|
                       |   upper-base replicas on the taps, EN buffer, holds  |
                       +--------------------------------------------------+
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

The figures below come from `signoff sim signoff/orivane.toml BENCH --corner tt`
on the schematic netlists of `core` and `stage2` (transistors with estimated
wire loads; the core is not drawn yet). The figures at every corner are in
the CI log of `signoff run`, and rows not met there are listed in
`signoff/pending`.

| Figure | Bench | Value at tt | Limit |
|---|---|---|---|
| worst S21, 24.25 to 29.5 GHz | sp | 22.3 dB | at least 10 dB |
| worst S11, same band | sp | -9.7 dB | at most -7 dB |
| lowest K, 1 to 60 GHz | sp | 57 | above 1 |
| noise figure at 28 GHz | noise | 5.32 dB | at most 7 dB (stretch 5.5 dB) |
| supply power | power | 14.6 mW | at most 30 mW |
| power-down current, 125 C | powerdown | 1.90 uA | at most 5 uA |
| tone gain after wake | wake | 22.7 dB | at least 10 dB |
| wake time | wake | 19.8 ns | at most 50 ns |
| bias settling after ramp | startup | 0 us | at most 1 us |

## 3. Use

The project needs these tools on PATH: `signoff` (the sign-off command of
this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, tclsh 8.6 and GNU make.

    make sim     # typical-corner results of every bench
    make test    # measurement tests, then signoff run signoff/orivane.toml

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is listed in `signoff/pending`.

## 4. Layout of the sources

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file: core, stage2, passives, duplexer, top level |
| benches/ | ngspice decks and the Tcl trim bench |
| scripts/ | the Tcl measurement package and the bench post scripts |
| signoff/ | the configuration, the locked limits and the open rows |
| tests/ | measurement tests, their cases and the planted fault |
| doc/ | review table and failure notes |
