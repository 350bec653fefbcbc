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
Lock range at one VTUNE, typical       507.4 MHz at 0 dBm (stretch 500 MHz)
Input match                            S11 at most -17.3 dB, 9.5 to 10.5 GHz
Output, locked at 0 dBm                at least 390 mV peak differential into 100 fF per side
Supply power, typical                  8.64 mW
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

==========  =========  =====================================================================
Pin         Direction  Range and use
==========  =========  =====================================================================
VCC, GND    supply     1.08 to 1.32 V
RFIN        input      9.8 to 10.3 GHz, -10 to +3 dBm from 50 ohm, held at 0 V DC by the shunt
VTUNE       input      0 to 1.2 V, static, through the user's 1 kohm or more
BAND3..0    input      static, 0 or VCC, code 8 nominal at typical
IREF        input      100 uA sunk into the IP from a source referred to VCC
OUTP, OUTN  output     4.9 to 5.15 GHz, AC coupled through 0.79 pF, biased by the receiver
==========  =========  =====================================================================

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
  fast corner and 1.17 V in the cold, high-supply crossing.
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
  spread in steps of 1.0 to 1.9% between neighbouring codes (band bench
  curves, slow and fast, extracted).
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

Every figure below comes from the sign-off run of 2026-12-25 that the README's
results section names: ``signoff run`` on each configuration in ``signoff/``, by
``.ci/run`` in a clean clone. Each is the worst of its bench's runs at that
corner. All transistor figures are on the extracted layout of all four blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 12 14

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
     - Bench
   * - Lock at 10.05 GHz, 0 dBm, VTUNE 0.6 V, band 8 (drift, deg)
     - at most 5
     - 0.114
     -
     -
     - extracted
     - function
   * - Lock at 9.80, 10.05 and 10.30 GHz, 0 dBm, calibrated band and VTUNE (drift, deg)
     - at most 5
     - 0.127
     - 0.201
     - 0.075
     - extracted
     - band
   * - Lock at 10.0 GHz, -10 dBm, free-running at 5.0 GHz (drift, deg)
     - at most 5
     - 0.020
     - 0.036
     - 0.016
     - extracted
     - weak
   * - The same, worst of 8 mismatch samples (drift, deg)
     - at most 5
     - 0.022
     -
     -
     - extracted
     - weak
   * - Lock range at 0 dBm, VTUNE 0.6 V (MHz)
     - at least 300
     - 507.4
     -
     -
     - extracted
     - lockrange
   * - Lock range, stretch (MHz)
     - at least 500
     - 507.4
     -
     -
     - extracted
     - lockrange
   * - Adler model against the transistors (%)
     - at most 15
     - 1.97
     -
     -
     - model, extracted
     - lockrange
   * - Worst S11, 9.5 to 10.5 GHz (dB)
     - at most -10
     - -17.9
     - -17.3
     - -17.4
     - extracted
     - s11
   * - Peak collector-emitter voltage of the pair, locked at 0 dBm (V)
     - at most 1.5, fast
     - 1.105
     - 1.147
     - 1.049
     - extracted
     - band
   * - Output swing, locked at 0 dBm (mV peak differential)
     - at least 200
     - 498.4
     - 390.7
     - 552.8
     - extracted
     - band
   * - Supply power, locked at 0 dBm (mW)
     - at most 12
     - 8.64
     -
     -
     - extracted
     - function
   * - Free-running swing 40 ns after power-up (mV peak differential)
     - at least 200, slow
     -
     - 255.5
     -
     - extracted
     - startup
   * - Core alone, free-running top of the output band, band 0 at VTUNE 1.2 V (GHz)
     - at least 5.15
     - 5.782
     - 5.551
     - 6.041
     - extracted core
     - core_span
   * - Core alone, free-running bottom, band 15 at VTUNE 0 (GHz)
     - at most 4.90
     - 4.564
     - 4.364
     - 4.778
     - extracted core
     - core_span
   * - Input buffer alone, worst S11 with the pad (dB)
     - at most -10
     - -17.9
     - -17.3
     - -17.4
     - extracted buffer
     - inbuf_s11
   * - Output buffer alone, swing into 100 fF a side (mV peak differential)
     - at least 200
     - 498.6
     - 402.2
     - 522.4
     - extracted buffer
     - outbuf_swing
   * - Bias block alone, supply power with IREF (mW)
     - at most 12
     - 0.139
     - 0.122
     - 0.158
     - extracted block
     - bias_power

Only the typical corner is judged for the lock range, the stretch, the model and
the power, and only the fast corner for the peak Vce, as the specification
states them; the other corners' peak Vce is printed by the same bench. The
specification states the power row on the schematic. Every block is drawn and
its schematic no longer carries wire loads, so the row is judged on the
extracted netlist. Every row is met, the stretch included, and no row stands
unmet.

In the CI run of 2026-12-26 20:01, on the present drawing, the fast corner's
output swing reads 552.7 mV, and every other figure of this table is the same.


Figures marked extracted come from a netlist of all four drawn blocks extracted
from their layouts (capacitance only), with the transformers and the top-level
wiring as their models. The model figures come from the Adler model with its
parameters from block simulations of that netlist at the same corner.

Curves
------

The tuning curves below are the free-running output of the bands that the
calibration picks for 9.8, 10.05 and 10.3 GHz at each corner, read from the
band bench of the sign-off run named above.

.. image:: plots/tuning.png

Lock range against input power, from the model at five values of VTUNE and from
the transistors at VTUNE 0.6 V (``make lockrange VTUNE=0.6`` and ``make model``,
typical, band 8, all four blocks extracted):

.. image:: model/model_lockrange.png

===========  =================  ================  ===========  ===========  =====
PIN (dBm)    Transistors, low   high (GHz)        range (MHz)  Model (MHz)  Error
             edge (GHz)
===========  =================  ================  ===========  ===========  =====
-10          9.9841             10.2178           233.6        253.6        8.6%
-5           9.9135             10.2984           384.9        394.9        2.6%
0            9.8523             10.3597           507.4        517.4        2.0%
+3           9.8159             10.3860           570.1        570.1        0.0%
===========  =================  ================  ===========  ===========  =====

The transistor edges come from ``make lockrange VTUNE=0.6`` of 2026-12-24
(typical, band 8, all four blocks extracted), each at its locked end on a
10 MHz grid anchored at the model's edge; the 0 dBm row matches the sign-off
run's lockrange bench.
The model's figures come from the same runs. The model's lock range at the
other four values of VTUNE is in the model's note.

The locked output, OUTP - OUTN and the tank, over the last nanosecond of the
function bench at typical (sign-off run named above):

.. image:: plots/locked_output.png

The phase noise is an estimate. ngspice has no periodic noise analysis, so the
free-running curve is Leeson's formula with the noise factor from ``.noise`` on
the open-loop tank and the loaded Q of the model, and the locked curve follows
an assumed reference, less 6 dB, inside the lock range (``make model``,
typical). The model's note gives the assumed reference and the form used.

.. image:: model/model_phase_noise.png

=========  ==========================  ======================
Offset     Free-running (dBc/Hz)       Locked (dBc/Hz)
=========  ==========================  ======================
100 kHz    -86.0                       -114.0
1 MHz      -106.0                      -135.8
10 MHz     -126.0                      -147.2
=========  ==========================  ======================

These are estimates at 5 GHz, 0 dBm, VTUNE 0.6 V (``make model``, typical, all
four blocks extracted), with the assumed reference that the model's note names.

The four blocks as drawn (``make layout-png``):

.. image:: layout/ilfd_core.png

.. image:: layout/ilfd_inbuf.png

.. image:: layout/ilfd_bias.png

.. image:: layout/ilfd_outbuf.png

Power
-----

At typical, locked at 0 dBm, the divider draws 8.64 mW from 1.2 V (function
bench). The split below takes each block's current from its own bench at
typical, so the parts add up to a little more than the measured whole.

==============================  ===========  ===========  ==================================
Block                           Current      Power (mW)   Source
==============================  ===========  ===========  ==================================
Core, tail locked at 0 dBm      1.90 mA      2.28         function bench (sign-off run)
Input buffer, follower          1.29 mA      1.55         inbuf bench
Output buffer, two followers    2 x 1.97 mA  4.73         outbuf bench
Bias, IREF and VREF divider     0.116 mA     0.139        bias_power bench (sign-off run)
Sum of the parts                             8.70
Whole divider                                8.64         function bench (sign-off run)
==============================  ===========  ===========  ==================================

The inbuf and outbuf figures come from ``signoff sim signoff/ilfd.toml inbuf``
and ``outbuf`` at typical on the extracted blocks. The output buffer takes more
than half of the power, because its sinks must pull each emitter down through
about 230 fF at 5 GHz.

Crossings
---------

The sign-off corners move process, supply, temperature and the passives
together. Four crossings combine them otherwise (``make crossings``, one run of
2026-12-24 with all four blocks extracted; the crossings note gives every
figure). They carry no row; their figures are printed against the limits.

=============================================  ============  ==============  ============  ==================  ==================
Figure (bench)                                 Limit         slow_cold_high  fast_hot_low  slow_passives_fast  fast_passives_slow
=============================================  ============  ==============  ============  ==================  ==================
Process, VCC, temperature                                    ss, 1.32, -20   ff, 1.08, 85  ss, 1.08, -20       ff, 1.32, 85
rppd and MIM, HBT                                            wcs, wcs        bcs, bcs      bcs, wcs            wcs, bcs
Start-up swing at 40 ns, mV (startup)          at least 200  328             362           290                 402
Drift locked at 10.05 GHz, 0 dBm, deg (lock)   at most 5     0.127           0.095         0.082               0.157
Peak Vce of the pair, V (lock)                 at most 1.5   1.172           0.999         1.119               1.046
Output swing, mV peak differential (lock)      at least 200  596             435           382                 590
Supply power, mW (lock)                        (typical)     10.04           7.41          6.82                10.81
Input buffer S11, worst, dB (inbuf)            at most -10   -17.3           -17.4         -17.3               -17.4
=============================================  ============  ==============  ============  ==================  ==================

No figure misses a limit. The power limit of 12 mW applies at typical alone.

Calibration
-----------

A locked output hides the free-running frequency, so each die is calibrated with
the input off:

1. Turn RFIN off, set VTUNE to 0.6 V and measure the output frequency of the nominal
   band, code 8. After power-up the free-running frequency moves until VREF has
   settled (bias block note, "Varactor reference"), so measure it once it has
   stopped moving.
2. The frequency falls as the code rises, by about 1.4% a code (1.0 to 1.9% between
   neighbouring codes, band bench curves, slow and fast, extracted). Estimate the
   code of the wanted output frequency from that step, measure the two codes either
   side of the estimate, and refine it from the measured step until two neighbouring
   codes bracket the target. The nearer of the two is the band. Two or three
   measurements usually do.
3. In that band, step VTUNE from 0.6 V towards the target by 0.3 V until two
   neighbouring points bracket it, and read VTUNE off the straight line between them.
   Where the target lies beyond 0 or 1.2 V, take the next band towards it.
4. Turn RFIN on.

The free-running frequency moves by about -0.2 MHz per kelvin, so we recalibrate
after power-up and after the die temperature has moved by more than 40 K. The
band, weak and lock benches choose their band and VTUNE by exactly this
procedure.
