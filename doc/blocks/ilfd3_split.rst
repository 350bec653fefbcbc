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

Every R is rppd w=1.5u l=1.21u (253 ohm) and every C is cap_cmim 6.39 x 6.39 um (63 fF). Each
output carries 5 fF of estimated wire load (``cparasitic``) until the block is drawn.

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
