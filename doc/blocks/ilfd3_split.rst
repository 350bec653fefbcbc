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

Every R is rppd w=1.5u l=1.21u (253 ohm) and every C is cap_cmim 6.39 x 6.39 um (63 fF). Each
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

The impedance level is chosen against the load. Each output carries the half's injection
input (the 200 fF MIM in series with an Nx=2 base and its 5 fF wire, about 16 fF) and 15 fF of
wiring, about 31 fF in all. A lagging output at crossover is then V/(1 + j(1 + 31 fF/C)), so
with the first cut's 42 fF it passed only about half of INP instead of 1/sqrt(2). A larger C
keeps more, but the input impedance of one side, about R/sqrt(2) at crossover, falls with R
and the followers lose more. In hand runs of a copy of the split bench with R and C as
parameters (typical, the input buffer as now, the injection offset at 65 mV), 253 ohm and
63 fF gave the most at the bases, 190 and 379 ohm 2 to 4% less and 632 ohm 17% less.

R and C both follow their corners, so the crossover does too: 10.03 GHz at typical, 8.43 GHz
at the slow corner and 12.14 GHz at the fast corner. The quadrature stays exact, but the I and
Q amplitudes then differ by about 1.5 dB across the band at those corners. This is open.
A crossover that holds over corners needs a trim or a second-order split.

Testbench
---------

The ``split`` bench (``benches/ilfd3/blocks/split.sp``) loads the outputs with the top level's
10 fF wires and a copy of the injection input of each half, as in the ``inbuf`` bench: 200 fF
MIMs into npn13G2 Nx=2 bases at VCC - 0.025 V through 4 kohm, emitters at VCC - 0.85 V. An AC
run of the split alone, driven in antiphase, gives its own errors (``split_``). A transient
drives the whole input path, ``ilfd3_inbuf`` with its own ``ilfd_bias``, 60 fF pad and the top
level's 5 fF on INP and INN, from a 50 ohm source at 10.05 GHz at -5, 0 and +3 dBm and at 9.80
and 10.30 GHz at 0 dBm. The post script fits the fundamental of
each output over 4 to 6 ns. ``quad_err`` is the phase of Q against I less 90 degrees, the worse
of the P and N sides. ``antiphase_err`` is the phase of N against P less 180 degrees, the worse
of I and Q. ``imbalance`` is 20 log of the Q amplitude over the I amplitude. ``base_min`` is
the smallest of the four injection bases, and ``buffer_inp`` and ``buffer_inn`` are the
buffer's outputs at 0 dBm.

Run it with ``signoff sim signoff/ilfd3.toml split --corner typical`` (or ``slow``, ``fast``).

Results
-------

Every figure is from the ``split`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads.

The split alone:

============================ ======= ======= =======
Figure                       typical slow    fast
============================ ======= ======= =======
split_crossover_ghz          10.03   8.43    12.14
split_quad_9g80_deg          0.022   0.023   0.021
split_quad_10g05_deg         0.023   0.023   0.022
split_quad_10g30_deg         0.023   0.024   0.022
split_imbalance_9g80_db      -0.20   1.31    -1.86
split_imbalance_10g05_db     0.01    1.52    -1.64
split_imbalance_10g30_db     0.23    1.74    -1.43
============================ ======= ======= =======

The 0.02 degrees left in the AC run come from the resistor model, which is not the same two-port
in series as in shunt.

The whole input path, the smallest of the four injection bases (``base_min``) and of the four
outputs (``amp_min``), and the errors:

=============================== ======= ======= ======= ========================
Figure                          typical slow    fast    Aim
=============================== ======= ======= ======= ========================
base_min_m5dbm_mv               82.0    62.2    71.4    about 150
base_min_0dbm_mv                103.2   76.7    93.4    about 200
base_min_p3dbm_mv               105.6   81.4    102.2   no collapse
amp_min_m5dbm_mv, 10.05 GHz     89.5    67.2    79.7
amp_min_0dbm_mv, 10.05 GHz      112.7   82.8    104.4
amp_min_p3dbm_mv, 10.05 GHz     115.2   88.0    114.3
amp_min_9g80_mv, 0 dBm          113.1   85.2    104.1
amp_min_10g30_mv, 0 dBm         109.8   80.7    104.4
buffer_inp_0dbm_mv              209.2   171.0   212.9
quad_err_0dbm_deg               -0.16   0.13    -0.25
quad_err_p3dbm_deg              -0.20   0.18    -0.38
imbalance_0dbm_db               0.02    1.52    -1.67
antiphase_err_m5dbm_deg         7.30    7.30    7.37
antiphase_err_0dbm_deg          1.93    -1.12   3.65
antiphase_err_p3dbm_deg         -3.00   -7.90   -0.74
=============================== ======= ======= ======= ========================

The four amplitudes at 0 dBm and 10.05 GHz, in mV:

======== ======= ======= =======
Output   typical slow    fast
======== ======= ======= =======
IP       112.7   82.8    126.2
IN       117.7   95.1    137.1
QP       113.0   98.6    104.4
QN       117.7   113.3   113.1
======== ======= ======= =======

The drive stays short of the feasibility bench's 0.2 V. At 0 dBm and typical the bases see
0.10 V, about a third more than the first cut's 76 mV with the same load. A first-order split
passes at most 1/sqrt(2) of its input at crossover, and about 0.54 with this load, so 0.2 V at
the bases would need about 0.4 V at INP and INN. The followers cannot swing that far below an
emitter that idles at 0.16 V at the slow corner, and the pair's collectors cannot swing much
more before the on side saturates. The half makes up the rest with a smaller injection offset,
and the variant locks over more than 150 MHz with this drive (``ilfd3_half``, "Lock range of
the variant").
