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
schematic outside it.

.. code-block:: text

    ANT 50 ohm
      |
   [duplexer]--RFIN--C1--Q1/Q2 (current reuse, 3.2 mA)--L1--VF1--75 ohm--VCC1
    ant 335 pH          |  footer, base clamp, bias DAC, replicas, taps
    lna 387 pH          |  EN buffer gated by an IREF detector
    pa  432 pH + 30 fF  +-- S1OUT --[line]-- Q3/Q4 (2 mA) --L2--VF2--120 ohm--VCC
                                               |
                                             RFOUT --> phase shifter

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

The macro meets its rows over the conditions below. The supply order and
the receive input are conditions of use, because outside them an npn13G2
sees more than 1.5 V between collector and emitter.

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
     - @SAFE_INPUT@
     - headroom
   * - Input 1 dB compression on the model
     - @IP1DB@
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
that the specification's ranges allow (doc/crossings.rst, ``make
crossings``). @CROSSINGS@

The transmit slot was run on the headroom bench with a 2 us burst at
+17 dBm (doc/transmit.rst, ``make transmit``). @TRANSMIT@

6. Power-down and wake
======================

With EN low the footer under Q1 opens, Q1's base is clamped to GND, the
stacks' mid nodes are held near half the supply by the always-on rhigh
dividers and the reference leg is off. @POWERDOWN@

EN high starts the wake. The bias rails rise first and release the RF
devices once the detector sees IREF. @WAKE@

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
125 C and 2.375, 2.5 and 2.625 V. @TRIM@ The tables per corner and per
sample are in doc/trim.rst.

.. image:: plots/trim.png

8. Behavioural model
====================

@MODEL@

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
