.. ----------------------------------------------------------------------------
.. datasheet.rst    Orivane receive LNA datasheet
.. ----------------------------------------------------------------------------

=======================================
Orivane 24.25 to 29.5 GHz receive LNA
=======================================

1. Design
=========

Orivane is a receive low-noise amplifier hard macro for a 24.25 to
29.5 GHz beam-steering front end in IHP SG13G2. It sits behind the LNA
winding of a three-winding transformer duplexer and drives the next phase
shifter (50 ohm in parallel with 20 fF). The amplifier is built on npn13G2
HBTs, and the switches and the bias DAC on sg13_hv MOS. It powers down
while the transmitter uses the duplexer and wakes within 50 ns.

Stage one is an emitter-degenerated cascode with current reuse. A coupling
capacitor from Q1's collector to Q2's base and a bypass capacitor at Q2's
emitter make Q2 a second common-emitter stage on the same 3.2 mA. Stage two
is a cascode at 2 mA with a small emitter resistor under its lower device.
A PMOS mirror with a 4-bit binary current DAC sets both stages from a
200 uA reference. Each upper base sits one replica VBE above a tap held
near half the supply, and the L1 and L2 feeds drop about 0.25 V in receive,
so each stack has room for a receive signal.

The drawn core holds stage one, its bias and the power-down switches. The
spirals, the interstage line and stage two are lumped models and a
schematic outside it. One spiral, 1 nH from RFIN to GND, lowers the source
resistance that Q1 sees towards its noise optimum.

.. code-block:: text

    ANT 50 ohm
      |
   [duplexer]--RFIN--C1--Q1/Q2 (current reuse, 3.2 mA)--L1--VF1--75 ohm--VCC1
    ant 335 pH          |  footer, base clamp, bias DAC, replicas, taps
    lna 387 pH          |  EN buffer gated by an IREF detector
    pa  432 pH + 30 fF  +-- S1OUT --[line]-- Q3/Q4 (2 mA) --L2--VF2--120 ohm--VCC
                                               |
                                             RFOUT --> phase shifter
    RFIN --Lin 1 nH-- GND

2. Pins
=======

The macro has the pins below. Logic inputs swing between GND and VCC.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - from the duplexer's LNA winding, DC blocked inside
   * - RFOUT
     - output
     - into the phase shifter, DC blocked inside
   * - EN
     - input
     - high for receive, low for power-down
   * - TRIM0 to TRIM3
     - input
     - static code of the bias DAC, TRIM3 is the MSB, 8 is nominal
   * - IREF
     - input
     - 200 uA sourced into the pin, clamped to GND in power-down
   * - VCC
     - supply
     - 2.375 to 2.625 V
   * - VCC1
     - supply
     - stage-one load, tied to VCC on the board, its current is the trim
       reading
   * - GND
     - supply
     - 0 V

3. Operating conditions
=======================

The macro meets its rows over the conditions below, except the noise
figure at 28 GHz on slow transistors at 125 C, which is 7.32 dB at
2.375 V and 7.28 dB at 2.625 V against the 7 dB limit (section 5). The
supply order and the receive input are conditions of use, because outside
them an npn13G2 sees more than 1.5 V between collector and emitter.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Run
   * - Supply VCC and VCC1
     - 2.375 to 2.625 V
     - every bench
   * - Junction temperature
     - -40 to 125 C
     - every bench
   * - Reference IREF
     - 200 uA, the value at which the code was chosen
     - trim, sequencing
   * - Supply ramp
     - 1 us or slower, VCC1 not ahead of VCC
     - headroom, sequencing
   * - Transmit state
     - EN low, +17 dBm at the antenna, any slot length
     - headroom, transmit
   * - Largest receive input with every VCE within 1.5 V
     - -24.5 dBm at the antenna (fast_hot, -40 C, 2.625 V)
     - headroom
   * - Input 1 dB compression on the model, against the -30 dBm gain
     - per corner in section 3 of the results below
     - model

The largest safe receive input is the lowest over the three corners and
the four temperature and supply points of the vce row, from the level
sweep of the headroom bench. It lies below the compression point, so the
compression figure describes the model and not a level at which the
macro may be driven.

4. Results
==========

The results below are the sign-off figures. Every row is judged on the
core extracted from its layout and on stage two's schematic at the tt,
slow_cold and fast_hot corners.

.. include:: results.rst
   :start-line: 5

5. Corner crossings and the transmit slot
=========================================

The shortest bench of each block was run once outside CI at the crossings
that the specification's ranges allow, and at typical and slow transistors
at 125 C with both supplies (doc/crossings.rst, ``make crossings``, run
started 2026-12-24 09:17 UTC on commit 4377cd1, the present circuit).

The noise figure at 28 GHz fails at 125 C on slow transistors: 7.32 dB
at 2.375 V and 7.28 dB at 2.625 V, against 7 dB (failure note 7.1). On
typical transistors at 125 C it is 6.85 dB (2.375 V) and 6.82 dB
(2.625 V), and the band minimum S21 at the four points is 10.81 to
13.55 dB. Where wcs HBTs meet bcs resistors and capacitors at 125 C the
noise figure is 7.47 dB (failure notes 2.16 and 7.1; the duplexer alone
has a 3.85 dB noise figure at 125 C), with a band minimum S21 of 10.06 dB
and a tone gain after the wake of 10.50 dB. These misses are open in
signoff/pending. Every other crossing meets its limits, every S11 is
-9.06 dB or better and the lowest mu 1.085. The IREF detector released
the stacks at 51.9 to 93.5 % of 200 uA and restored power-down at 36.7 to
73.9 %; the upper end, at fast_hot, -40 C and 2.625 V, lies above 90 % of
a 180 uA reference and is open in signoff/pending.

The supply, enable and reference sequences (doc/sequencing.rst, ``make
sequencing``, run started 2026-12-23 17:31 UTC on commit 6deb444, before
the input spiral and the larger XC1 of failure note 7.1, and not rerun
since) keep every VCE within 1.5 V except with VCC1 powered
ahead of VCC, which section 3 excludes. EN pulses of 1 to 100 ns, low in
receive or high from power-down, and EN edges under a -25 dBm tone reach
1.495 V at most (Q3, 1 ns low at fast_hot), and the quiet wake 1.414 V
(Q1, fast_hot). IREF returning from zero over 20 us with EN high reaches
1.446 V at most (Q1, fast_hot), and the stage-one current then lies within
1.8 % of its target. With IREF 10 % off its nominal 200 uA and the code
held, the stage-one current moves by 7.7 to 11.3 %, as a mirror of IREF
does; the specification sets the trim limit at 200 uA.

The transmit slot was run on the headroom bench with a 2 us burst at
+17 dBm (doc/transmit.rst, ``make transmit``). The burst
starts from the settled power-down state and EN rises as it ends, so the
wake from the transmit state is inside the run. The runs used the
schematic netlists and were started 2026-12-24 08:30 UTC on commit
4377cd1, the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Run
     - Corner
     - Highest VCE (V)
     - Q1 VBE, lowest (V)
     - Drift of X (mV/us)
   * - 2 us burst
     - fast_hot, 125 C, 2.625 V
     - 1.461
     - -0.930
     - -4.6
   * - 2 us burst
     - slow_cold, -40 C, 2.625 V
     - 1.412
     - -0.739
     - -3.1
   * - 2 us burst
     - slow_cold, 125 C, 2.625 V
     - 1.435
     - -0.980
     - -0.8
   * - 200 ns burst, reltol 1e-4 and 1e-5
     - fast_hot, 125 C, 2.625 V
     - 1.461
     - -0.930, -0.933
     - -8.3, -8.3

The drift is taken over the last 20 ns of the burst, and the two step
controls agree, so it is a measurement. Driven through the PA winding from
50 ohm for 500 ns, with +17.01 dBm delivered to the antenna, the LNA winding
absorbs +9.58 dBm (9.1 mW), which the transmit driver sees as loss, and the
highest VCE is 1.399 V.

6. Power-down and wake
======================

With EN low the footer under Q1 opens, Q1's base is clamped to GND, the
stacks' mid nodes are held near half the supply by the always-on rhigh
dividers and the reference leg is off. The power-down supply current at 125 C, bench reference excluded, is
1.38 uA at slow_cold and 2.53 uA at fast_hot against the 5 uA limit
(the local sign-off run of commit 4377cd1, orivane run started 2026-12-24 08:32 UTC).

EN high starts the wake. The bias rails rise first and release the RF
devices once the detector sees IREF. The upper-base sources come back with
the lower-base rails, and the receive tap dividers only once a copy of the
mirror current has charged a 100 fF node, which is about when Q1 and Q3
start to conduct, so that the taps do not lift X and M3 ahead of the lower
devices. At EN falling VB2 is emptied into X as the lower-base clamps act,
so that Q2 cannot follow its base and lift X after Q1 turns off. The
output tone is within 1 dB of its settled level 32.1 ns (fast_hot) to
37.6 ns (slow_cold) after EN in an 80 ns run, against the
50 ns limit, and the tone gain after the wake is 15.94 to 19.39 dB. After a
1 us supply ramp the bias settles within 0.1 us (the local sign-off run of commit 4377cd1, orivane run started 2026-12-24 08:32 UTC).

.. image:: plots/wake.png

7. Bias trim procedure
======================

Stage one's current is set by the 4-bit DAC code on TRIM0 to TRIM3. The
code is chosen once in production, at 27 C and 2.5 V, from the current of
the VCC1 pin, which carries stage one's collector current less Q2's base
current. The procedure is:

1. Hold VCC and VCC1 at 2.5 V with the die at 27 C, feed IREF with 200 uA,
   terminate RFIN's antenna port in 50 ohm and set EN high.
2. For each code from 0 to 15, apply the code, wait 10 us and read the
   VCC1 pin current.
3. Choose the code whose pin current is nearest 3.15 mA. The pin target
   lies 1.6 % below the 3.2 mA stage-one target, because the pin reads
   Q2's collector current and the held code drifts further towards -40 C
   than towards 125 C.
4. Store the code and drive TRIM0 to TRIM3 with it whenever the macro is
   powered.

A code step moves the current by about 3.7 % of the target, so the residual
error at the trim point is within about 1.9 % plus the base-current offset.
The pin current rises monotonically with the code, so a binary search over
four readings finds the same code.

The trim bench runs exactly this search on each corner and on each of the
20 fixed-seed mismatch samples, then holds the code over -40, 27 and
125 C and 2.375, 2.5 and 2.625 V. In the local sign-off run of
commit 4377cd1 (orivane run started 2026-12-24 08:32 UTC) the worst error
after trim is 3.20 % at tt, 3.29 % at slow_cold and 2.72 % at fast_hot, and
5.04 % over the mismatch samples (tt, sample 7), against the 6 %
limit. Untrimmed, at code 8, the samples spread from -9.20 to +14.13 % over
the three corners. The tables per corner and per
sample are in doc/trim.rst.

.. image:: plots/trim.png

8. Behavioural model
====================

The Verilog-A model (model/orivane_lna.va, compiled by OpenVAF with
``make model``) stands for the macro between RFIN and RFOUT, enabled by EN.
It is continuous-time and uses ddt, tanh and white_noise only. Its
equations are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Equation
   * - Input
     - series r_in, l_in and c_in from RFIN to GND, and a white noise
       current i_n in parallel
   * - Band shape
     - V(shape) = g(f_ref) V(RFIN) / (1 + j q_shape (f/f0 - f0/f)), with
       g(f_ref) chosen so that the gain is exactly 1 at 28 GHz
   * - Compression
     - v = v_sat tanh(V(shape) / v_sat)
   * - Enable
     - tau_wake ds/dt + s = (1 + tanh((V(EN) - VCC/2) / 50 mV)) / 2, with s
       an internal node
   * - Output
     - I(RFOUT) = -gm s v + g_out V(RFOUT) + c_out dV(RFOUT)/dt, or an
       inductor l_out in place of c_out where Im(Y22) is negative

The model bench (benches/model.tcl) takes the parameters at each corner
from transistor runs on the extracted core and stage two's schematic: Y11,
Y21 and Y22 of the LNA alone between bare 50 ohm ports at 24.25, 28 and
29.5 GHz, the chain's S21 over the band and its noise figure at 28 GHz, the
80 ns wake, and a 28 GHz power ladder in 1 dB steps that stops where any
npn13G2 reaches 1.5 V. It then runs the model in the same chain and prints
the difference in S21 at 28 GHz, which the model row judges, and the
model's input 1 dB compression point. The model has no reverse
transmission, so that difference is the feedback it leaves out.

The ladder's first step is -30 dBm at the antenna, held 2 ns, and each
1 dB step after it is held 0.5 ns. Compression is taken against the gain
of that first step, and v_sat is fitted to it, so the model's 1 dB point
carries the same reference. These 1 dB points are therefore not the input
1 dB compression point against the small-signal gain with a steady tone,
which lies lower wherever the macro is already compressed at -30 dBm.

Where the transistors compress by less than 0.3 dB before the ladder
stops, v_sat is set to 0.3 dB at the stop and the compression point is
given as a lower bound. In the run below that happens at no corner: at
fast_hot the ladder stops at -16 dBm, where Q3 reaches 1.5 V with the
transistors 0.39 dB compressed, and v_sat is fitted there. The transistors do not reach 1 dB
of compression before that stop, so the model's fast_hot figure is an
extrapolation beyond the largest safe input of section 3, not a property
of the transistors. The model is not meant to be driven above the largest
safe input.

The model's figures per corner in the local sign-off run of commit
4377cd1 (orivane run started 2026-12-24 08:32 UTC) are given below, with
the transistors' 1 dB point against the -30 dBm gain from the same ladder.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - S21 error at 28 GHz (dB)
     - Ladder stop
     - Transistors, 1 dB below the -30 dBm gain (dBm)
     - Model, 1 dB below the -30 dBm gain (dBm)
   * - tt
     - 0.148
     - -17 dBm, Q3 at 1.552 V
     - -17.84, before the stop
     - -17.81
   * - slow_cold
     - 0.062
     - none up to -10 dBm, 1.447 V at most
     - -19.70
     - -19.68
   * - fast_hot
     - 0.105
     - -16 dBm, Q3 at 1.566 V, 0.39 dB compressed
     - not reached before the stop
     - -12.17, fitted at the stop

The model row has a planted fault (tests/faults/rl2_on_input.patch): the
150 ohm resistor across L2 lands on stage two's input, which feeds the
output back to the input. The model, fitted to that circuit, leaves the
feedback out, and the sign-off run checks that the model row fails on the
planted copy.

The parameters and comparison figures per corner are in section 3 of the
results (doc/results.rst). ``make compression`` and ``make band`` run the
compiled model with a corner's parameters over -40 to 0 dBm and over 20 to
35 GHz, into doc/model_compression.rst and doc/model_band.rst. Those
records are the model's, not the transistors'.

9. Curves
=========

The curves below are drawn by scripts/plots.tcl from the benches' own
output of the sign-off run named in each plot.

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/stability.png
.. image:: plots/nf.png

The drawn core is shown below.

.. image:: core_layout.png
