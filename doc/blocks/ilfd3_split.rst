ilfd3_split
===========

The split ``ilfd3_split`` turns the differential 10 GHz drive from ``ilfd3_inbuf`` into four
phases for the two halves of the variant. It is a first-order RC-CR polyphase network of rppd
and MIM only, one section pair on each side. INP reaches IP through a series R with C to GND
(lagging) and QP through a series C with R to GND (leading), and INN reaches IN and QN in the
same way. The I half takes IP and IN, the Q half takes QP and QN (architecture, V3). With base
injection (architecture, V9) each output drives, through a MIM of at least 0.5 pF inside the
half, the cold end of one transformer secondary, and the secondary's hot end is the base of one
side of the switching pair.

Ports
-----

====== ========= ============================================================
Port   Direction Description
====== ========= ============================================================
GND    supply    ground of the shunt elements
INP    input     from the input buffer's INP follower
INN    input     from the input buffer's INN follower
IP     output    lagging, to the I half's INJP
IN     output    lagging, to the I half's INJN
QP     output    leading, to the Q half's INJP
QN     output    leading, to the Q half's INJN
====== ========= ============================================================

Devices
-------

Every R is rppd w=1.5u l=1.21u (253 ohm) and every C is cap_cmim 6.39 x 6.39 um (63 fF). The
block is drawn, so its schematic no longer carries the 5 fF of estimated wire load that each
output had before. The extracted wiring is given under "Layout".

Operation
---------

With the same load Y on every output, a lagging output is V/(1 + jwRC + YR) and a leading one
is V jwRC/(1 + jwRC + YR), so V(QP)/V(IP) = jwRC whatever Y is. The two outputs of a side are
therefore exactly 90 degrees apart at every frequency, and their amplitudes agree at 1/(2 pi R
C). That crossover is placed at 10.05 GHz. At 9.80 and 10.30 GHz the amplitudes then differ by
20 log(f/10.05 GHz), -0.22 and +0.21 dB. A split phase error at 3f0 appears divided by three at
the outputs, and an amplitude error changes the injection of one half against the other.

The load under base injection is the cold-end MIM in series with the pair's base, seen through
the secondary's leakage inductance (about 0.18 nH with the primary at AC ground), with the
cold-end rppd to VCC across it. Two Nx=2 bases at 0.5 mA each come to about 45 fF, so an
output sees a little over 40 fF with its 10 fF of top-level wiring, a little more than the
31 fF of the first cut's injection input. The leakage inductance lifts the base about 2% above
the cold end at 10 GHz.

The impedance level is chosen against that load and against the followers that drive it. A
lagging output at crossover is V/(1 + j(1 + CL/C)), so a larger C keeps more of INP, but the
input impedance of one side, about R/sqrt(2) at crossover, falls with R and the followers lose
more. With the base injection load we swept R with C for a 10.05 GHz crossover in a scratch copy
of the ``split`` bench (one chain, 0 dBm, 10.05 GHz, typical). The smallest base swing was
93.2, 96.8, 96.3 and 92.5 mV for 150, 190, 253 and 320 ohm, so the split stays at 253 ohm and
63 fF.

R and C both follow their corners, so the crossover does too: 10.03 GHz at typical, 8.43 GHz
at the slow corner and 12.14 GHz at the fast corner. The quadrature stays exact, but the I and
Q amplitudes then differ by about 1.5 dB across the band at those corners. This is still open.
The second-order networks that we tried hold the balance but lose drive or make the outputs'
impedances at f0 unequal (Design failures, "Split balance over corners").

Output impedance at f0
~~~~~~~~~~~~~~~~~~~~~~

Under base injection, the pair's base current at f0 returns through the cold end into the
split's output, so the four outputs must look alike at f0 or the halves detune against each
other (design review, VR7). With an ideal source behind the split, a lagging output is
(Rs + R) in parallel with C and a leading one is R in parallel with (C + Rs) for Rs = 0, and both
read 222.9 - j80.7 ohm at 3.35 GHz (scratch copy, typical, each output alone with the other
three loaded). The followers are not ideal. Their output impedance at f0, about 19 - j15 ohm
worked back from the split bench's figures, adds to the series R of a lagging output and to the
series C of a leading one, and the I outputs then read about 15 + j14 ohm away from the Q
outputs at every corner (results below). The P and N outputs of a half agree within 1 ohm.

The spread scales with the source impedance alone, because the same source sits behind both
sections of a side. In scratch runs of the chain at typical it stayed between 17 and 22 ohm
for follower sinks of 1.8 to 2.4 mA, Nx=4 and Nx=6 followers and a 400 fF follower coupling
MIM, so a spread several times smaller needs a follower output impedance several times lower at
f0, which the power budget does not allow. A series R in the shunt branches that matches the source would
equalize the outputs but turns the 90 degrees by about atan(r/R), 4 degrees at 3f0 for 18 ohm.
Through the 0.5 pF MIM and the 2 kohm cold-end rppd, the cold end sees about 0.8 of the spread,
so the half's own sense and quadrature benches must run with this input path attached.

Testbench
---------

The ``split`` bench (``benches/ilfd3/blocks/split.sp``) loads each output with the top level's
10 fF wire and one side of a half under base injection: a ``cap_cmim`` of ``cold_c`` (1 pF, the
half's) to the cold end, a 5 fF wire, an rppd of ``cold_r`` (500 ohm, the half's) from the cold end to VCC, the
``transformer`` model (lp=2n, ls=0.5n) with its primary on VCC and its secondary from the cold
end to the hot end, and two npn13G2 Nx=2 whose bases are the hot end (6 fF wire). The two sides
of a half share an emitter on an ideal 2 mA tail, so each device carries about 0.5 mA, and the
collectors sit on VCC. The MIM side and the rppd length are worked out from ``cold_c`` and
``cold_r`` at typical, so other values can be set with ``--at cold_c=1p`` or
``--at cold_r=3k``.

An AC run of the split alone, driven in antiphase, gives its own errors (``split_``). A second
AC run at 3.35 GHz drives a 1 A current into one output of a chain whose RF input is ended in
50 ohm, with the half on that output removed and the other three loaded, and reads the output
impedance (``zout_``). ``zout_iq_diff_ohm`` is the magnitude of QP's impedance less IP's.

A transient drives nine copies of the whole input path, ``ilfd3_inbuf`` with its own
``ilfd_bias``, 60 fF pad and the top level's 5 fF on INP and INN, from a 50 ohm source at -5, 0
and +3 dBm (0.356, 0.632 and 0.893 V open circuit), each at 9.80, 10.05 and 10.30 GHz. The post
script fits the fundamental of each output, cold end and base over 4 to 6 ns. ``out_min``,
``cold_min`` and ``base_min`` are the smallest of the four. ``quad_err`` is the phase of Q
against I less 90 degrees at the split's outputs, the worse of the P and N sides, and
``antiphase_err`` is the phase of N against P less 180 degrees, the worse of I and Q.
``base_quad_err`` and ``base_imbalance`` compare the differential base drive of the Q half
(QP less QN) with that of the I half, which is what the pairs respond to.

Run it with ``signoff sim signoff/ilfd3.toml split --corner typical`` (or ``slow``, ``fast``).
One run takes 7 to 10 minutes of one core, most of it in the transformer's leakage resonance.

The block's own configuration, ``signoff/ilfd3_split.toml``, signs off the drawn split alone. Its
bench ``split_quadrature`` drives INP and INN in antiphase from ideal sources, loads each output
with one side of a half under base injection as above (1 pF, 500 ohm, the transformer and two
Nx=2 bases, without the top level's 10 fF), and reads abs(phase(QP - QN) - phase(IP - IN) - 90)
at 9.80, 10.05 and 10.30 GHz in one AC run. Its row ``quadrature`` takes the worst of the three
(``quad_err_deg``) and holds it to 3 degrees at each corner. A phase error of the split at 3f0
appears divided by three at f0 (architecture, V3), so 3 degrees here is 1 degree at f0, a third
of the variant's own 3-degree quadrature row. The rest is left to the halves, whose detuning
against each other moves the quadrature much more. The bench also prints the I/Q amplitude
ratio at each frequency (``iq_ratio_*_db``) with no limit, because its spread over the corners
is the open item ``ilfd3_split_corners``.

Results
-------

Every figure is from the ``split`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads, cold_c = 0.5 pF and cold_r = 2 kohm, the values that the
bench had before the half's were set. With the half's 1 pF and 500 ohm, now the bench's
defaults, the smallest base at 10.05 GHz and typical carries 71.3 mV at -5 dBm, 89.2 mV at
0 dBm and 88.6 mV at +3 dBm (split bench, typical), because 500 ohm shunts part of the drive.
The other corners have not been run with these values.

The split alone:

============================ ======= ======= =======
Figure                       typical slow    fast
============================ ======= ======= =======
split_crossover_ghz          10.03   8.43    12.14
split_quad_10g05_deg         0.023   0.023   0.022
split_imbalance_9g80_db      -0.20   1.31    -1.86
split_imbalance_10g05_db     0.01    1.52    -1.64
split_imbalance_10g30_db     0.23    1.74    -1.43
============================ ======= ======= =======

The 0.02 degrees left in the AC run come from the resistor model, which is not the same two-port
in series as in shunt.

Output impedance at 3.35 GHz, in ohm:

================= =============== =============== ===============
Output            typical         slow            fast
================= =============== =============== ===============
IP                230.9 - j102.7  233.2 - j123.0  224.1 - j82.6
IN                231.1 - j103.6  233.2 - j123.9  224.5 - j83.5
QP                215.8 - j88.9   220.0 - j107.5  207.7 - j70.9
QN                215.7 - j88.8   220.0 - j107.4  207.7 - j70.8
zout_iq_diff_ohm  20.5            20.3            20.2
================= =============== =============== ===============

Drive of the whole input path, the smallest of the four bases and cold ends, in mV:

============================== ======= ======= =======
Figure                         typical slow    fast
============================== ======= ======= =======
base_min_0dbm_9g80_mv          98.4    69.0    94.9
base_min_0dbm_10g05_mv         96.8    67.2    94.3
base_min_0dbm_10g30_mv         95.4    66.9    95.1
base_min_m5dbm_9g80_mv         77.8    56.4    72.5
base_min_m5dbm_10g05_mv        77.3    55.0    71.9
base_min_m5dbm_10g30_mv        74.2    54.3    72.9
base_min_p3dbm_9g80_mv         96.7    72.0    98.9
base_min_p3dbm_10g05_mv        96.8    71.1    97.7
base_min_p3dbm_10g30_mv        93.7    69.9    98.9
cold_min_0dbm_10g05_mv         94.9    66.1    93.8
cold_min_m5dbm_10g05_mv        75.6    54.7    70.8
cold_min_p3dbm_10g05_mv        94.3    69.9    97.2
out_min_0dbm_10g05_mv          101.1   70.5    99.9
buffer_inp_0dbm_mv             211.0   168.4   218.6
buffer_inn_0dbm_mv             217.6   199.1   231.0
============================== ======= ======= =======

Runs of the same bench at typical with ``--at`` show how little the MIM and the larger
resistors move the drive:

============================== ============ ============ ============
Smallest base, 10.05 GHz (mV)  0.5 pF, 2 k  1 pF, 2 k    0.5 pF, 3 k
============================== ============ ============ ============
-5 dBm                         77.3         78.8         78.2
0 dBm                          96.8         98.5         97.3
+3 dBm                         96.8         98.7         97.8
============================== ============ ============ ============

The output impedances at f0 do not depend on them (``zout_iq_diff_ohm`` 20.5 ohm in all three).

The four nodes at 0 dBm and 10.05 GHz, in mV:

====== ======================= ======================= =======================
Side   output, cold, base      output, cold, base      output, cold, base
       typical                 slow                    fast
====== ======================= ======================= =======================
IP     101.1, 94.9, 97.0       70.5, 66.1, 67.2        119.3, 112.0, 114.6
IN     104.1, 97.6, 99.6       84.1, 78.9, 81.1        126.1, 118.4, 120.1
QP     102.6, 96.3, 96.8       84.3, 78.8, 80.1        99.9, 93.8, 94.3
QN     104.4, 97.8, 101.4      100.6, 94.5, 97.1       104.2, 97.7, 101.0
====== ======================= ======================= =======================

Errors, the worst over 9.80, 10.05 and 10.30 GHz:

============================== ======= ======= =======
Figure                         typical slow    fast
============================== ======= ======= =======
quad_err, 0 dBm (deg)          -0.21   0.39    -0.34
quad_err, +3 dBm (deg)         0.26    0.41    0.40
quad_err, -5 dBm (deg)         -0.30   -0.50   -0.60
base_quad_err, any power (deg) -0.23   0.09    -0.26
base_imbalance, 0 dBm (dB)     0.30    1.76    -1.81
antiphase_err, -5 dBm (deg)    8.45    9.27    8.65
antiphase_err, 0 dBm (deg)     2.35    -1.09   4.24
antiphase_err, +3 dBm (deg)    -3.73   -8.87   -0.94
============================== ======= ======= =======

At 0 dBm and typical the bases see 97 mV, the cold ends 95 mV and the split's outputs 101 mV.
The cold-end network passes about 94% of an output, and the leakage inductance gives back about
2%. The slow corner loses about 30%, because the followers' emitters idle at 0.16 V and INP
swings only 168 mV there, and the crossover's shift puts IP, the lagging P output, lowest. The
antiphase error of the buffer reaches the outputs as common mode, which the pair does not
respond to, so the differential quadrature at the bases stays within 0.3 degrees at every power
and corner.

Layout
------

The layout script ``layout/ilfd3_split.py`` places the kit's PCells and draws every wire, and
``make layout`` writes ``build/layout/ilfd3_split.gds``. The block is 29 x 21 um (609 um2).

.. image:: ../layout/ilfd3_split.png

Each section takes one quadrant about a vertical and a horizontal axis. Its MIM sits at the
inner corner and its rppd beside the MIM on the outer side, at the same place in every
quadrant. The I sections take the upper left (XRip, XCip) and lower right (XRin, XCin)
quadrants and the Q sections the other two, so the two I sections and the two Q sections both
have their centroid at the centre. A linear gradient in sheet resistance or MIM capacitance
then changes the I and Q time constants alike, and the 90 degrees hold.

Each output leaves from the outer head of its resistor, steps up to its MIM plate (the top
plate for I, the bottom plate for Q) and runs out to its pin on Metal3: IP at the upper left,
QN at the upper right, QP at the lower left and IN at the lower right, on the top and bottom
edges. The four output paths are one shape turned about the two axes. INP and INN come in on
Metal3 spines at the left and right edges. Each spine feeds the inner head of its I resistor on
Metal2 and the top plate of its Q MIM on TopMetal1. GND runs along the horizontal axis on
Metal4, picks up the bottom plates of the I MIMs and the inner heads of the Q resistors, and
ties the substrate at the centre.

The MIMs stand 4 um apart. At 2 um the I outputs coupled to the Q MIMs' top plates, which are
the inputs, and the error at 3f0 was three times larger (design failure notes).

The table gives the wiring capacitance of each net from ``signoff extract
signoff/ilfd3_split.toml ilfd3_split``, as the sum of every capacitor between that net and any
other net. The estimates are the wire loads that the schematic carried before the block was
drawn.

=============  ===========  ===========  ===============
Nets (P, N)    P side (fF)  N side (fF)  Estimate (fF)
=============  ===========  ===========  ===============
IP, IN         3.70         3.70         5 each
QP, QN         3.72         3.72         5 each
INP, INN       4.67         4.67         none
=============  ===========  ===========  ===============

Of each I output's 3.70 fF, 2.99 fF go to GND, 0.36 fF to its own input and 0.23 fF to the
other input. Of each Q output's 3.72 fF, 2.83 fF go to GND and 0.79 fF to its own input, which
adds to the Q MIM. The P and N sides agree to the last digit that Magic prints.

Results of the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's own sign-off, ``signoff run signoff/ilfd3_split.toml``, gives the row's figure
(``split_quadrature`` bench, extracted split) at each corner. The schematic column is the same
bench with ``--schematic``, which now carries no wire loads.

============================ ========= ========= ========= ========= ========= =========
Figure                       typical             slow                fast
---------------------------- ------------------- ------------------- -------------------
\                            schematic extracted schematic extracted schematic extracted
============================ ========= ========= ========= ========= ========= =========
quad_err_deg (worst)         0.023     0.116     0.024     0.126     0.022     0.107
iq_ratio_9g80_db             -0.20     -0.10     1.31      1.40      -1.86     -1.74
iq_ratio_10g05_db            0.01      0.12      1.52      1.62      -1.64     -1.52
iq_ratio_10g30_db            0.23      0.34      1.74      1.84      -1.43     -1.31
============================ ========= ========= ========= ========= ========= =========

The error at 3f0 stays under 0.13 degrees at every corner, that is under 0.05 degrees at f0,
against the row's 3 degrees. The I/Q ratio rises by about 0.1 dB at every corner, because the
crossover moves down a little (below).

The ``split`` bench was run at each corner in two scratch copies of ``signoff/ilfd3.toml``
with the bench's present defaults (1 pF and 500 ohm on the cold ends). One holds the
schematics of the buffer and the split as they were before drawing, with their estimated
wire loads. The other takes the split from its layout and keeps the buffer's old schematic,
so only the split changes between the two.

============================== ========= ========= ========= ========= ========= =========
Figure                         typical             slow                fast
------------------------------ ------------------- ------------------- -------------------
\                              schematic extracted schematic extracted schematic extracted
============================== ========= ========= ========= ========= ========= =========
split_crossover_ghz            10.03     9.91      8.43      8.34      12.14     11.97
split_quad_10g05_deg           0.023     -0.113    0.023     -0.122    0.022     -0.104
split_imbalance_10g05_db       0.01      0.12      1.52      1.62      -1.64     -1.52
zout_iq_diff_ohm               20.54     20.70     20.32     20.57     20.20     20.29
base_min_0dbm_10g05_mv         89.24     90.73     63.06     65.12     86.71     87.02
base_quad_err_0dbm_10g05_deg   -0.035    -0.107    0.062     -0.083    -0.038    -0.211
============================== ========= ========= ========= ========= ========= =========

The drawn split moves the crossover down by 1.1 to 1.4%. Each Q output's 0.79 fF to its own
input adds to its 63 fF MIM, and the Q sections' time constant grows by that share. The split's
own quadrature error changes sign and stays near 0.1 degrees. The smallest base gains 0.4 to
3%, because each output carries 3.7 fF of wiring against the 5 fF estimate. The I/Q difference
of the output impedances at f0 does not change, because it comes from the followers (see
"Output impedance at f0").

A third scratch copy takes both the buffer and the split from their layouts. Its ``split`` run
at typical took 30 minutes of one core, and the slow and fast corners were not run this way.
The smallest base at 10.05 GHz then reads 65.9, 82.4 and 82.3 mV at -5, 0 and +3 dBm, against
71.3, 89.2 and 88.6 mV with the old schematics, that is 7 to 8% less. Most of the loss is in
the buffer, whose outputs at 0 dBm fall from 211.7 and 218.0 mV to 191.4 and 200.0 mV. The
differential quadrature at the bases stays within 0.2 degrees (-0.18, -0.17 and -0.11 degrees
at -5, 0 and +3 dBm), and the antiphase error at the split's outputs reads 13.3, 6.3 and
0.3 degrees.
