abide-lock datasheet
====================

abide-lock is a divide-by-two injection-locked frequency divider (ILFD) on IHP
SG13G2, delivered as hard IP for the first prescaler of a 10 GHz synthesizer. It
takes a 9.8 to 10.3 GHz input from a 50 ohm source and delivers a differential
4.9 to 5.15 GHz output, AC coupled, to the next CML divider. It runs from a
single 1.08 to 1.32 V supply over -20 to 85 C.

An LC oscillator near 5 GHz is built from a cross-coupled npn13G2 pair, two
lumped transformers that feed each collector back to the opposite base,
npn13G2 base-emitter varactors and a four-bit switched MIM bank. The input
drives the gate of the NMOS tail through an emitter follower and a 410 fF
coupling capacitor. The tail current then carries a 10 GHz component, and its
mixing in the switching pair pulls the oscillation into lock at exactly half
the input frequency.

=====================================  ======================================
Input band, every corner               9.8 to 10.3 GHz at 0 dBm
Lock range at one VTUNE, typical       RESULT_LOCKRANGE
Input match                            S11 at most RESULT_S11 dB, 9.5 to 10.5 GHz
Output                                 at least RESULT_SWING mV peak differential into 100 fF per side
Supply power, typical                  RESULT_POWER mW
Supply and temperature                 1.08 to 1.32 V, -20 to 85 C
Area of the four blocks                45 000 um2 (core 262.8 x 140.0 um)
=====================================  ======================================

Block diagram
-------------

::

   RFIN --+-- 96 fF --+-- follower --+-- INJ --[Cc 410 fF]--+-- tail NMOS gate (Rg 1.2 k to VBN)
     pad  |           |              |                      |
     60f  rppd 46     rppd 10 k      NMOS sink              tail drain = E = pair emitters
          to GND      to VCC
                                          ilfd_inbuf | ilfd_core
   Q1, Q2 collectors C1, C2 -> transformer primaries (0.87 nH) -> VCC
   Q1, Q2 bases B1, B2     <- transformer secondaries (crossed, n = 0.4) <- VCC
   C1, C2 also carry: varactors (2.6 pF MIM, junction bias VREF - VTUNE), MIM bank BAND3..0
   C1, C2 -> ilfd_outbuf (npn followers, NMOS sinks, 0.79 pF coupling) -> OUTP, OUTN
   IREF -> ilfd_bias -> VBN (mirror gate of tail and sinks), VREF (VCC/4)

=============  ====================================================  =============
Block          Function                                              Size (um)
=============  ====================================================  =============
ilfd_inbuf     46 ohm rppd shunt match, emitter follower, 15-unit    38.0 x 33.0
               sink, drives INJ
ilfd_core      pair (cross-quad of four Nx=2 halves), 15-unit tail,  262.8 x 140.0
               Cc and Rg, varactors, four-bit bank
ilfd_bias      mirror reference on IREF with its drain shifter,      76.0 x 60.7
               VREF divider at VCC/4
ilfd_outbuf    two Nx=2 emitter followers, 20-unit sinks,            53.0 x 44.0
               0.79 pF AC coupling
=============  ====================================================  =============

The two transformers (primary 0.87 nH, secondary 0.2175 nH, coupling 0.8, Q of
10 at 5 GHz) are a lumped model outside the layout. The core brings their
terminals to pins on its top edge (C1 and B2 for one, C2 and B1 for the other,
the centre taps on VCC). The pad is not part of the drawn blocks, and the
benches model it as 60 fF.

Pins
----

=========  =========  =====================================================================
Pin        Direction  Range and use
=========  =========  =====================================================================
VCC, GND   supply     1.08 to 1.32 V
RFIN       input      9.8 to 10.3 GHz, -10 to +3 dBm from 50 ohm, held at 0 V DC by the shunt
VTUNE      input      0 to 1.2 V, static, through the user's 1 kohm or more
BAND3..0   input      static, 0 or VCC, code 8 nominal at typical
IREF       input      100 uA sunk into the IP from a source referred to VCC
OUTP, OUTN output     4.9 to 5.15 GHz, AC coupled through 0.79 pF, biased by the receiver
=========  =========  =====================================================================

The receiver (the next CML divider) must bias its own input, because the
followers' emitters idle at 0.16 to 0.5 V. The benches load each output with
100 fF and 5 kohm to a 1.0 V source that stands for that bias.

Changes from the reference design
---------------------------------

The topology comes from the GaInP/GaAs HBT divider with stacked transformers of
Wei, Meng, Chang and Huang ("Injection-locked GaInP/GaAs HBT frequency divider
with stacked transformers", Microwave and Optical Technology Letters, 2007,
sections 2 and 3). That design runs from 5 V, draws 4.1 mA in its core and
locks from 9.60 to 10.38 GHz over its tuning voltage. We moved it to SG13G2 at
1.2 V and changed the following.

- **Supply.** npn13G2 breaks down near 1.6 V, so the supply is 1.08 to 1.32 V
  instead of 5 V. Peak Vce of the pair locked at 0 dBm stays near 1.05 V at the
  fast corner and 1.15 V in the cold, high-supply crossing.
- **NMOS tail.** An HBT current source with its emitter degeneration needs more
  headroom than 1.08 V leaves below a cold pair. The tail is an NMOS copy of the
  shared mirror (15 units), which works from about 0.25 V of drain at the slow
  corner, and its gate is the injection port.
- **Base bias and turns ratio.** The secondaries' centre taps sit at VCC, so the
  bases are biased apart from the collectors, as in the reference design, but
  here to keep the pair below breakdown at 1.32 V and out of conduction of the
  base-collector junction at 1.08 V and -20 C. The secondary is a quarter of the
  primary's inductance, a voltage ratio of 0.4 with the coupling of 0.8, so the
  bases swing less than half of the collectors.
- **Attenuated injection.** At 0 dBm a tail gate driven hard rectifies, and its
  mean current and the supply power rise. The follower drives the gate through
  Cc (410 fF) against the tail's own gate capacitance, so the gate sees about
  90 mV at 0 dBm.
- **Four-bit bank.** The base-emitter varactor has a grading coefficient of
  0.12 and tunes the tank by only about 3% from 0 to 1.2 V. A binary MIM bank of
  four bits, 41 to 329 fF a side, covers the process, supply and temperature
  spread in 1.6 to 1.8% steps.
- **Varactor reference.** The reference design biases its varactors from the
  tuning voltage alone, over 0 to 5 V. Here the varactors sit behind 2.6 pF
  series MIMs, and each junction lies between VTUNE and VREF, a divider at
  VCC/4. The junctions are therefore forward biased by at most VCC/4 (0.33 V at
  the fast corner, VTUNE 0), where the forty of them draw 0.37 uA in all (core
  block bench, fast).
- **AC-coupled outputs.** The reference design drives a 50 ohm instrument. Here
  the load is the next CML divider, whose input must sit near 1.0 V, so each
  output is coupled through 0.79 pF and the receiver biases its own input.
- **Band calibration.** A locked output hides the free-running frequency. The
  band and VTUNE are chosen once, with the input off, by the procedure below.

Results
-------

RESULTS_TABLE

Figures marked extracted come from a netlist of all four drawn blocks extracted
from their layouts (capacitance only), with the transformers and the top-level
wiring as their models. The model figures come from the Adler model with its
parameters from block simulations of that netlist at the same corner.

Curves
------

PLOTS

Power
-----

POWER_TABLE

Crossings
---------

CROSSINGS_TABLE

Calibration
-----------

A locked output hides the free-running frequency, so each die is calibrated with
the input off:

1. Turn RFIN off, set VTUNE to 0.6 V and measure the output frequency of a band.
2. Find the band nearest half the wanted input frequency. The frequency falls as
   the code rises, by 1.6 to 1.8% a step, so a bisection over the code takes four
   or five measurements.
3. In that band, measure at VTUNE 0, 0.3, 0.9 and 1.2 V and read VTUNE off the
   curve. Where the target lies beyond the curve, take the next band towards it.
4. Turn RFIN on.

The free-running frequency moves by about -0.2 MHz per kelvin, so we recalibrate
after power-up and after the die temperature has moved by more than 40 K. The
band, weak and lock benches choose their band and VTUNE by exactly this
procedure.
