ilfd3_split
===========

The split ``ilfd3_split`` turns the differential 10 GHz drive from ``ilfd3_inbuf`` into four
phases for the two halves of the variant. It is a first-order RC-CR polyphase network of rppd
and MIM only, one section pair on each side. INP reaches IP through a series R with C to GND
(lagging) and QP through a series C with R to GND (leading), and INN reaches IN and QN in the
same way. The I half takes IP and IN, the Q half takes QP and QN, and in each half the P output
drives QI1 and the N output QI2 (architecture, V3).

Ports
-----

====== ========= ============================================================
Port   Direction Description
====== ========= ============================================================
GND    supply    ground of the shunt elements
INP    input     from the input buffer's INP follower
INN    input     from the input buffer's INN follower
IP     output    lagging, to QI1 of the I half
IN     output    lagging, to QI2 of the I half
QP     output    leading, to QI1 of the Q half
QN     output    leading, to QI2 of the Q half
====== ========= ============================================================

Devices
-------

Every R is rppd w=1u l=1.21u (379 ohm) and every C is cap_cmim 5.22 x 5.22 um (42 fF). Each
output carries 5 fF of estimated wire load (``cparasitic``) until the block is drawn.

Operation
---------

With the same load Y on every output, a lagging output is V/(1 + jwRC + YR) and a leading one
is V jwRC/(1 + jwRC + YR), so V(QP)/V(IP) = jwRC whatever Y is. The two outputs of a side are
therefore exactly 90 degrees apart at every frequency, and their amplitudes agree at 1/(2 pi R
C). That crossover is placed at 10.05 GHz. At 9.80 and 10.30 GHz the amplitudes then differ by
20 log(f/10.05 GHz), -0.22 and +0.21 dB, so the band edges sit just outside the 0.2 dB aim, which
a first-order split cannot meet exactly. A split phase error at 3f0 appears divided by three
at the outputs, and an amplitude error changes the injection of one half against the other.

R sets the load on the followers. The input impedance of one side is about R/sqrt(2) at
crossover, 270 ohm here. In an earlier run of the split bench at typical, on a buffer without
wire loads, 506 ohm gave the same output amplitude within 1%. A higher R lightens the followers
but loses more to the stand-in loads and wiring, and the lower value stands. R and C both follow their corners, so the crossover does too: 10.02 GHz at typical, 8.42
GHz at the slow corner and 12.12 GHz at the fast corner. The quadrature stays exact, but the
I and Q amplitudes then differ by about 1.5 dB across the band at those corners. This is open.
A crossover that holds over corners needs a trim or a second-order split.

Testbench
---------

The ``split`` bench (``benches/ilfd3/blocks/split.sp``) loads every output with a stand-in for
an injection base, as in the ``inbuf`` bench: a 150 fF MIM into an npn13G2 Nx=1 base biased
through 5 kohm from VCC - 0.05 V, emitter at VCC - 0.85 V. An AC run of the split alone, driven
in antiphase, gives its own errors (``split_``). A transient drives the whole input path,
``ilfd3_inbuf`` with its own ``ilfd_bias`` and 60 fF pad, from a 50 ohm source at 10.05 GHz at
-5, 0 and +3 dBm and at 9.80 and 10.30 GHz at 0 dBm. The post script fits the fundamental of
each output over 4 to 6 ns. ``quad_err`` is the phase of Q against I less 90 degrees, the worse
of the P and N sides. ``antiphase_err`` is the phase of N against P less 180 degrees, the worse
of I and Q. ``imbalance`` is 20 log of the Q amplitude over the I amplitude.

Run it with ``signoff sim signoff/ilfd3.toml split --corner typical`` (or ``slow``, ``fast``).

Results
-------

Every figure is from the ``split`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads.

The split alone:

============================ ======= ======= =======
Figure                       typical slow    fast
============================ ======= ======= =======
split_crossover_ghz          10.02   8.42    12.12
split_quad_9g80_deg          0.030   0.031   0.029
split_quad_10g05_deg         0.031   0.032   0.029
split_quad_10g30_deg         0.032   0.033   0.030
split_imbalance_9g80_db      -0.19   1.31    -1.84
split_imbalance_10g05_db     0.03    1.53    -1.62
split_imbalance_10g30_db     0.24    1.75    -1.41
============================ ======= ======= =======

The 0.03 degrees left in the AC run come from the resistor model, which is not the same two-port
in series as in shunt.

The whole input path, the smallest of the four output amplitudes (``amp_min``) and the errors:

=============================== ======= ======= ======= ========================
Figure                          typical slow    fast    Aim
=============================== ======= ======= ======= ========================
amp_min_m5dbm_mv, 10.05 GHz     83.1    69.7    74.0    at least 150
amp_min_0dbm_mv, 10.05 GHz      102.5   83.7    96.5    about 200
amp_min_p3dbm_mv, 10.05 GHz     105.3   86.3    101.5   no collapse
amp_min_9g80_mv, 0 dBm          102.7   85.8    96.1
amp_min_10g30_mv, 0 dBm         100.1   81.6    96.9
quad_err_0dbm_deg               -0.11   -0.05   -0.18
quad_err_p3dbm_deg              -0.16   0.04    -0.30
imbalance_0dbm_db               0.03    1.53    -1.62
antiphase_err_m5dbm_deg         2.82    1.87    3.60
antiphase_err_0dbm_deg          0.32    -0.83   0.57
antiphase_err_p3dbm_deg         -5.47   -7.50   -4.55
=============================== ======= ======= ======= ========================

The four amplitudes at 0 dBm and 10.05 GHz, in mV:

======== ======= ======= =======
Output   typical slow    fast
======== ======= ======= =======
IP       102.5   83.7    116.3
IN       108.9   90.8    123.9
QP       102.9   99.8    96.5
QN       109.3   108.3   102.9
======== ======= ======= =======

The drive falls well short of the aim of 0.2 V at 0 dBm and 0.15 V at -5 dBm. A first-order
split passes at most 1/sqrt(2) of its input at crossover, and 0.6 with these loads, so 0.2 V
would need 0.33 V at INP and INN. The followers cannot swing that far below an emitter that
idles at 0.16 V at the slow corner, and the pair's collectors cannot swing much more than 0.25 V
before the on side saturates. The stand-in's 150 fF passes nearly all of an output to its base,
so at 0 dBm the bases see about 0.1 V at typical and fast, the low end of the architecture's
0.10 to 0.15 V for K near 0.16 to 0.21. The slow corner and -5 dBm fall below it. Whether the
halves lock over the rows with this drive is for the feasibility run and the lock benches to
show.
