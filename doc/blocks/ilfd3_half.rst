ilfd3_half
==========

The half is one of the two oscillators of the divide-by-three variant. It keeps
the divider core's technique: a cross-coupled npn13G2 pair on two lumped
transformers, npn13G2 base-emitter varactors behind series MIMs, a four-bit MIM
bank and an NMOS tail from the shared mirror. Two injection devices beside the
pair take the input in antiphase and lock the half at one third of it, and a
coupling pair driven from the other half's bases holds the two halves in
quadrature. The variant places the half twice, as I and Q.

The block is a schematic with estimated wire loads until it is drawn. Every
figure below comes from ``signoff sim signoff/ilfd3.toml BENCH`` on that
schematic, with the configuration's extracted ``ilfd_bias`` where a bench uses
it, unless a run is named a scratch copy.

Pair, tank and tail
-------------------

The pair is four npn13G2 halves (Nx=2) for the common centroid, as in the
divider core. Each collector feeds a transformer primary (Lp = 2 nH) whose
secondary (Ls = 0.5 nH) drives the opposite base, so the bases swing n = 0.4
times the collectors. The windings are the divider's transformer model and stay
outside the block, four instances for the two halves.

The tank is the divider core's varactors and bank unchanged (twenty Nx=10
junctions a side behind 2.6 pF, bits of 41 to 329 fF a side) with a fixed 87 fF
MIM from each collector to ground. At 2 nH this puts band 8 at VTUNE 0.6 V at
3.351 GHz in the half bench at typical. Without the fixed MIMs the same bench
ran at 3.485 GHz.

The core tail MT is 20 mirror units (sg13_lv_nmos w=160u l=0.2u ng=40). It is
fed from VBN through about 1 kohm so that E's 2 f0 stays off the shared VBN
line. The tail must stay at 20 units, because the injection only locks against
a strong oscillation (see Injection below). The transformer winding is the only
loss of consequence, so Rp is near 290 ohm and not the 195 ohm that the plan
assumed, and the collectors swing about 0.44 V a side free-running at typical.
Vce stays well inside its limit, and Vbc,pk reaches 0.65 V (fast, free-running).
That is 0.06 V above the divider core's worst case and is the half's main open
point (Design failures, "Collector swing above the plan").

Injection
---------

QI1 (collector C1) and QI2 (collector C2) are npn13G2 Nx=2, in parallel with the
pair on E. Each base takes its input through a 200 fF MIM and sits at OFF
through 4 kohm. OFF is held below VCC by one mirror unit pulling about 150 uA
through a 170 ohm rppd, so the injection bases sit about 25 mV below the pair's
bases at typical. The offset grows at the slow corner, with the rppd and the
unit's current, where the pair needs most of its tail.

The first cut had 400 ohm and 65 mV, the best offset of the feasibility bench at
0.2 V of drive (73.6, 64.7 and 59.6 mV at the slow, typical and fast corners,
and 54 uA in each injection device at rest). The input path gives about half of
that drive, and at that level a smaller offset locks over a wider range (see
Lock range of the variant below). The operating point at 25 mV has not been
read again, so the currents in "DC operating point" are those of the first cut.

E dips at every zero crossing of the pair, so the injection devices conduct in
pulses at 2 f0 whose sign follows the input at 3 f0, and the product at f0 enters
the tank where the phase is most sensitive. The drive goes in antiphase, +v on
QI1 and -v on QI2, because a drive on QI1 alone is half common mode and that half
does not lock.

Feasibility
~~~~~~~~~~~

Bench ``feasibility`` runs one half without coupling: the pair, QI1 and QI2 and
their offset as above, the 20-unit tail, the divider's transformer model at
2 nH and a fixed 27 x 27 um MIM a side in place of the varactors and the bank,
with 12 fF a side for the output followers. Ideal sources sit directly behind
the injection MIMs at 0.2 V peak, the level that the plan expected from the input
path at 0 dBm. The bench keeps its own offset rppd (``loff``), 65 mV by default.
Every run starts from its operating point with the input present and no kick,
runs 40 ns, and is judged with the divider's lock rule (5 degrees over the last
20 ns) against one third of the input. Free-running (``--at amp=0 --at
kick=100u``) it runs at 3.348 GHz with 822 mV peak differential.

We swept the input in 100 MHz steps from 9.5 to 10.6 GHz and then in 10 MHz
steps across each edge (``--at fin=...``, typical).

==============================  ====================  ==========  ===============
Drive                           Locked inputs (GHz)   Lock range  First unlocked
==============================  ====================  ==========  ===============
antiphase, 0.2 V                9.92 to 10.12         200 MHz     9.91 and 10.13
QI1 alone, INJN at 0 V, 0.2 V   9.98 to 10.08         100 MHz     9.97 and 10.09
==============================  ====================  ==========  ===============

At 0.15 V, the level at -5 dBm, a 20 MHz grid locks 9.94 to 10.12 GHz in
antiphase and 10.00 to 10.08 GHz on QI1 alone, so the range hardly depends on the
drive. With the tank's loaded Q near 7, the antiphase range gives K near 0.14
and QI1 alone about half of that. The antiphase drive meets the variant's row of
150 MHz with 50 MHz to spare. The stretch of 300 MHz is not met. None of the
device sizes, offsets, tail currents or tank losses that we tried widened the
range by more than one 20 MHz step (Design failures, "Injection lock range below
the estimate").

Lock range of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~

The whole variant takes its drive from ``ilfd3_inbuf`` and ``ilfd3_split``. At 0 dBm
and typical each injection base sees about 0.1 V (``ilfd3_split``'s results), and
with the 65 mV offset the variant locked at 10.05 GHz with a pull-in time constant
near 10 ns, a range near 100 MHz. With the stronger input path and the offset at
25 mV, the lock bench brackets the range at typical, band 8 and VTUNE 0.6 V, 0 dBm,
each run 60 ns from rest (``ILFD_FIN=... ILFD_PIN=0 ILFD_VTUNE=0.6 ILFD_BAND=8
signoff sim signoff/ilfd3.toml lock --corner typical``). The drift is over the
judged window and the one before it, on I and Q. At 9.90 GHz the time constant
could not be read.

=============  ======  ==================  ==================  ===========
Input (GHz)    Locked  Drift I (deg)       Drift Q (deg)       tau I (ns)
=============  ======  ==================  ==================  ===========
9.900          no      246.0, 251.2        247.7, 248.5        --
9.925          no      191.1, 156.6        188.6, 159.1        99
9.950          yes     0.012, 0.465        0.011, 0.460        4.6
9.975          yes     0.009, 0.078        0.008, 0.074        2.2
10.050         yes     0.015, 0.119        0.015, 0.116        2.3
10.075         yes     0.012, 0.178        0.010, 0.165        6.1
10.100         yes     0.017, 0.301        0.015, 0.271        5.1
10.1125        yes     1.05, 2.22          0.97, 2.03          9.8
10.125         no      108.7, 113.1        107.5, 109.4        92
=============  ======  ==================  ==================  ===========

The range lies between 162.5 and 200 MHz, against the variant's row of 150 MHz.
Its middle lies near 10.03 GHz. The stretch of 300 MHz is not met. Every run in
the table, and the two below, has the input path and the offset as committed.

At -5 dBm the variant locks at 10.0 GHz, 50 MHz of input below 10.05 GHz (drift 0.005 degrees, tau 3.1 ns, typical, lock bench, band 8, VTUNE 0.6 V),
which is harder than the weak row's 2 MHz. At the slow corner, band 5 and VTUNE
0.6 V, it locks at 10.05 GHz and 0 dBm with a drift of 0.022 degrees and a time
constant of 6.2 ns (lock bench). At +3 dBm it locks at 10.10 GHz with a drift of
0.016 degrees and a time constant of 4.5 ns (lock bench, typical), so the drive
does not collapse there. The start-up bench at the slow corner reads 362 mV peak
differential against the row's 200 mV. The weak bench at typical (band 8, VTUNE
0.414 V, free-running 3.3354 GHz) locks at -5 dBm with a drift of 0.010 degrees
and a time constant of 4.4 ns, settled for 12.5 of them. The sense bench at typical settles with Q lagging I
from all three seeded starts (quadrature error 0.065 degrees). The band,
quadrature and Vce rows, and the sense row at the slow and fast corners, have
not been run again with the new offset.

Coupling and sense
------------------

The coupling pair QC1 (collector C1) and QC2 (collector C2) are npn13G2 Nx=1 on
their own 7-unit tail (0.71 mA at rest, 0.35 of the core tail). Their bases take
XB1 and XB2, the other half's bases, each through about 1 kohm of rppd into a
60 fF MIM to VCC. The rppd and the MIM alone lag by 52 degrees at 3.35 GHz,
and the base's own capacitance adds to that, so the coupling current runs well
behind the other half's voltage.

Without a phase shift both senses grow with equal amplitude, each on its own
side of resonance, and the sense follows the start. With the lag only the sense
with Q lagging I survives, for this wiring:

- The I half takes the Q half's bases crossed (XI's XB1, XB2 on BQ2, BQ1).
- The Q half takes the I half's bases straight (XQ's XB1, XB2 on BI1, BI2).

With the other wiring the same lag would favour Q leading, so the wiring and the
network must change together.

Bench ``half`` places two halves with their four transformers, the extracted
bias block and 12 fF on every collector. Each injection input goes to ground
through 200 ohm, standing for the split's source. A 5 uA differential burst at
3.35 GHz goes into each tank for 1.2 ns, Q's a quarter period ahead of I's
(``lead=1``) or behind (``lead=-1``), and the halves then run free to 40 ns. The
post script reads the figures over the last 4 ns. ``settled_ns`` is the end of the
last three-cycle window whose phase stands more than 10 degrees from -90, and
``lead_peak_mvpd`` is the largest amplitude of the leading sense seen in any
window. Band 8, VTUNE 0.6 V.

==================  ===========  ===========  ===========  ===========  ===========  ===========
Figure              slow, lead   slow, lag    typ., lead   typ., lag    fast, lead   fast, lag
==================  ===========  ===========  ===========  ===========  ===========  ===========
f_ghz               3.191        3.191        3.351        3.351        3.534        3.534
swing_i_mvpd        795          795          871          871          893          893
swing_q_mvpd        795          795          871          871          893          893
phase_deg           -91.25       -89.70       -90.07       -89.58       -90.20       -90.45
settled_ns          5.4          0            2.9          0.9          4.15         1.15
lead_peak_mvpd      207.5        33.2         157.6        14.2         188.5        42.4
vce_pk (V)          1.125        1.125        1.098        1.098        1.050        1.050
vbc_pk (V)          0.575        0.575        0.629        0.629        0.647        0.647
vce_coupling_pk     1.224        1.224        1.203        1.203        1.152        1.152
vbc_coupling_pk     0.479        0.479        0.529        0.529        0.547        0.547
supply_ma           6.11         6.10         6.24         6.24         6.77         6.77
==================  ===========  ===========  ===========  ===========  ===========  ===========

A leading start turns over within 3 to 5.5 ns, while the leading sense is still
below a quarter of the final swing. As a control we ran a scratch copy of the
typical decks with the 60 fF MIMs removed and the series rppd replaced by
1 ohm. The leading start then stayed leading (+90.5 degrees at 3.221 GHz,
719 mV) and the lagging start stayed lagging (-91.0 degrees at 3.413 GHz,
697 mV), which is the bimodal behaviour that the lag removes. With the series
rppd halved (about 500 ohm, 32 degrees from the rppd and the MIM) a leading start
still turned over, by 4.65 ns at the slow corner and 4.15 ns at typical (scratch
copies of the half bench), so the lag as drawn has about a factor of two in
hand. ``supply_ma`` holds
both halves and the bias block.

One 40 ns run of the half bench at typical takes 43.4 CPU seconds (ngspice
alone, one thread).

Locked in quadrature
~~~~~~~~~~~~~~~~~~~~

A scratch copy of the half bench drove every injection input with 0.2 V at
three times the free-running frequency: INJP of I at -45 degrees, INJP of Q at
+45 degrees and each INJN in antiphase to its INJP. The seed was zero, so both
halves started from rest with the input present.

==============================  ============  ============
Figure                          typical       fast
==============================  ============  ============
input (GHz)                     10.054        10.602
drift of I, Q (deg)             0.107, 0.106  0.039, 0.042
phase of Q against I (deg)      -89.99        -90.09
swing, each half (mVpd)         814.5         853.0
Vce,pk of the pair and QI (V)   1.073         1.028
Vce,pk of the coupling (V)      1.181         1.136
Vbc,pk of the pair (V)          0.588         0.617
CPU time (s)                    157           44
==============================  ============  ============

Both halves lock in quadrature with Q lagging, and Vce stays below 1.2 V against
the 1.5 V limit at the fast corner.

The same typical deck at other inputs brackets the lock range of the two halves
on their own tanks. Both halves lock from 9.95 to 10.14 GHz (drift at most
0.133 degrees, Q at -89.77 to -90.08 degrees against I), and neither locks at
9.925 or 10.15 GHz, so the range lies between 190 and 225 MHz. That agrees with
the feasibility bench. Each run took 123 to 161 CPU seconds. QI1 and QI2 share the pair's collectors and
emitter, so their Vce is the pair's.

Start-up
~~~~~~~~

A scratch copy of the half bench at the slow corner ramped VCC and IREF from
zero in 1 ns, with the input off and a seeded 10 nA random current (new every
20 ps, as in the divider's startup bench) into each tank in place of the bursts.
The halves swing 0.2 mV at 20 ns, 661 mV at 30 ns and 690 mV peak differential at
39 to 40 ns, with Q lagging I by 90.6 degrees. The frequency at 36 to 40 ns is
3.159 GHz, 1% below the seeded bench, because the varactor bias (8 kohm into the
2.6 pF series MIM) is still settling.

Band coverage
-------------

The corners move band 8 at VTUNE 0.6 V from 3.191 GHz (slow) to 3.534 GHz
(fast). The bank and VTUNE must reach 3.267 to 3.433 GHz at every corner.

===================  ===========  ================
Corner               Band, VTUNE  f_ghz
===================  ===========  ================
typical              0, 1.2 V     3.884
typical              0, 0 V       3.741
typical              15, 1.2 V    3.073
typical              15, 0 V      3.004
slow                 0, 1.2 V     3.705
fast                 15, 0 V      3.157
===================  ===========  ================

The slow corner reaches 3.705 GHz and the fast corner 3.157 GHz, so the range is
covered at both ends with 270 and 110 MHz to spare.

VTUNE moves band 8 from 3.287 GHz (0 V) to 3.381 GHz (1.2 V) at typical, 2.9%.
Neighbouring bands overlap at both ends of the code. Band 1 at 1.2 V runs at
3.812 GHz, above band 0 at 0 V (3.741 GHz), and band 15 at 1.2 V runs at
3.073 GHz, above band 14 at 0 V (3.038 GHz). The overlap at the low end is the
narrower one, 35 MHz at typical. It has not been checked at the slow and fast
corners.

DC operating point
------------------

An operating point of the half bench at typical (scratch copy with zero-volt
probes in series) gave the currents of one half at rest, with the first cut's
65 mV injection offset. Oscillating, the tails rectify part of E's swing and one
half draws about 3.06 mA. This table was not run again at the 25 mV offset. There
the exponential share of the tail puts about 0.16 mA in each injection device and
0.43 mA in each pair half, an estimate from the 25 mV difference in Vbe.

==========================  ==========
Branch                      Current
==========================  ==========
core tail MT                2.059 mA
each pair half (Q1A)        0.487 mA
each injection device       54 uA
coupling tail MTC           0.713 mA
offset unit MOFF            148 uA
==========================  ==========

E sits at 0.382 V and EC at 0.368 V, OFF at 1.1355 V and VBN at 0.495 V.

Soft saturation
---------------

The pair's bases swing above its collectors at the peaks, most at the fast
corner, and at 85 C the base-collector junction then carries reverse transport.
We judge it as for the divider core. The band bench reads each half's mean base
current over the judged window of every lock run, and compares it with the base
current that the same Vbe waveforms draw from one device held at Vbc = 0 (no
self-heating), shifted in Vbe until its mean collector current matches the
run's. The excess is ``ib_saturation_pct``. It leaves out the fall of beta over
the current pulses and keeps what the forward base-collector junction and the
reverse transport add. The worse half is printed.

The half needs two changes to the divider's reading, both made by the probe
list alone.

- The primaries also feed the injection and coupling collectors, so the pair's
  collector current is the sum of its four devices' own collector currents
  (XQ1A, XQ1B, XQ2A, XQ2B).
- The secondaries also feed the other half's coupling bases, so those two base
  currents are taken off the winding currents. In a 16 ns scratch lock run at
  the fast corner (band 8, VTUNE 0.6 V, 10.05 GHz) the I half's secondaries
  carried 2.95 uA, the Q half's coupling bases 0.86 uA and the pair's own
  devices 2.10 uA, which the difference matches within 0.5%.

At the fast corner the bench also runs the input near both lock edges of its
10.05 GHz setting. Each side starts at 0.55 of the Adler half range that the
calibrated run's pull-in time constant gives, moves out by a factor of 1.5
while it locks and back while it does not, and then halves its bracket to
20 MHz, at most five runs a side, the two sides together. The last locked
input on each side is kept. The measured half range is 0.36 to 0.64 of the
Adler one at typical and fast, so most sides close in three or four runs. A
first cut started at 0.4 and took five runs a side at the fast corner (edges
at 9.9673 and 10.1327 GHz, within 10.3 MHz, reading 1.74 and 0.12%), which
added about 5.5 minutes to the bench against 2.5 minutes now.

A known-answer test runs one npn13G2 (Nx=2) on the kit's fast models at 85 C
with its base at 0.8 V plus 30 mV at 5 GHz. With the collector held 0.7 V below
the base it reads 821%, and at Vbc = 0 it reads -0.27% (a scratch run of the
deck of ``tests/test_saturation_ngspice.py``, which asserts more than 100% and
within 1% of zero).

We ran the band bench at each corner on the committed schematic
(``signoff sim signoff/ilfd3.toml band --corner CORNER``, 2026-12-25). Its rows
read as in the README's results. The table gives the worse half's
``ib_saturation_pct`` at each calibrated input, and the peak Vbc and Vce of the
three runs.

===========================  =======  =======  =======
Figure                       Typical  Slow     Fast
===========================  =======  =======  =======
ib_saturation_pct, 9.80 GHz  1.20     3.17     7.52
ib_saturation_pct, 10.05     0.44     1.42     6.39
ib_saturation_pct, 10.30     3.86     5.46     9.07
Vbc,pk (V)                   0.653    0.703    0.635
Vce,pk (V)                   1.221    1.309    1.144
===========================  =======  =======  =======

At the fast corner the 10.05 GHz setting is band 12 at VTUNE 0.709 V. The low
edge lies between 9.9552 and 9.9742 GHz and the high edge between 10.1258 and
10.1448 GHz.

==========  ===========  ==================  ===========  ===========
Edge run    Input (GHz)  ib_saturation_pct   Vbc,pk (V)   Vce,pk (V)
==========  ===========  ==================  ===========  ===========
low         9.9742       3.64                0.620        1.137
high        10.1258      1.83                0.605        1.129
==========  ===========  ==================  ===========  ===========

Locked at the calibrated inputs the pair sits in soft saturation at the fast
corner, with 6 to 9% more base current than forward-active operation gives,
against 0.21% for the divider core at the same corner. The slow corner has the
highest Vbc,pk and still reads less than the fast corner. At the lock edges the I output swings 599 and
592 mV against 611 mV at 10.05 GHz (read from the same runs' waveforms), and
Vbc,pk and the excess fall with it. That holds for injection devices beside
the pair. With base injection the drive adds to the bases' peak at the edges
(design review, VR8), and the same runs will show it.

Mismatch samples
----------------

The quadrature row's eight mismatch samples lock at 10.05 GHz and 0 dBm at band
8 and VTUNE 0.6 V, typical, with no calibration. To see why a sample misses, the
``mismatch`` bench runs each sample free at that band and VTUNE twice in one
deck. The first run is coupled and kicked on the I tank, as a calibration runs.
The second ties each coupling pair's two bases together for AC with 1 nF in the
bench deck and kicks both tanks, so each half runs at its own frequency with its
coupling pair's DC current and load still on the tank. Both runs stop at 12 ns
and are read over the last 4 ns. A sample keeps its draw across the two runs
(``alterparam`` and ``reset``), and sample k is drawn with the same seed as the
function bench's sample k. Sample 7 free-runs 21.6 MHz below nominal and 7.6
degrees off quadrature here, as in the first sign-off run.

We ran ``signoff sim signoff/ilfd3.toml mismatch --corner typical --samples 8``
and the same bench without samples for the nominal row, and the function bench
with ``--samples 8`` for the locked quadrature error, on the committed schematic
(2026-12-25). The function bench reproduces the CI run's figures (1.31 to 4.52
degrees, 17.73 at sample 7). Detuning is the I half's own frequency minus the Q
half's.

=======  ==========  ==========  ==========  ==========  =========  =========  ==========  ==========
Sample   Coupled     Against     I alone     Q alone     Detuning   Detuning   Free-run    Locked
         (GHz)       nominal     (GHz)       (GHz)       (MHz)      (%)        quadrature  quadrature
                     (MHz)                                                     error       error
                                                                               (deg)       (deg)
=======  ==========  ==========  ==========  ==========  =========  =========  ==========  ==========
nominal  3.3487      0           3.3086      3.3090      -0.37      -0.011     0.10
1        3.3529      +4.20       3.3155      3.3141      +1.40      +0.042     1.81        1.47
2        3.3546      +5.89       3.3090      3.3191      -10.10     -0.304     3.89        3.00
3        3.3403      -8.42       3.3008      3.2981      +2.70      +0.082     1.83        1.31
4        3.3450      -3.73       3.3011      3.3112      -10.06     -0.304     5.40        4.52
5        3.3508      +2.02       3.3069      3.3150      -8.15      -0.246     3.11        2.60
6        3.3393      -9.49       3.3054      3.2933      +12.04     +0.366     4.89        3.05
7        3.3271      -21.61      3.2778      3.2975      -19.64     -0.596     7.58        17.73
8        3.3423      -6.49       3.2944      3.3104      -15.98     -0.483     5.52        3.67
=======  ==========  ==========  ==========  ==========  =========  =========  ==========  ==========

Alone, the halves run about 40 MHz below the coupled pair, because the lagging
coupling current moves the pair off its tanks' resonance (Design failures,
"First half ran 4% high"). The detuning of the two halves spans -19.6 to +12.0
MHz (-0.60 to +0.37%), against -0.37 MHz for the nominal run, which is the floor
of the reading. The quadrature error follows it, free-running and locked, and
its sign follows the detuning's. Q lags I by less than 90 degrees wherever the
I half runs below the Q half.

Sample 7 misses for both reasons at once. Its I half alone runs 30.8 MHz below
the nominal I half and its Q half 11.5 MHz below, against an output half lock
range near 25 MHz (151.25 MHz at the input, lockrange bench, typical). A
calibration of band and VTUNE would take out the common offset of 21.6 MHz, but
not the 19.6 MHz between the halves, which is most of the lock window by itself.
The row therefore needs a wider lock range or less mismatch between the halves'
tanks (architecture, V9).

Ports
-----

=====  =========  ================================================================
Port   Direction  Function
=====  =========  ================================================================
VCC    supply     1.08 to 1.32 V, transformer centre taps and the offset rppd
GND    supply     ground and substrate
C1     tank       collectors of Q1, QI1 and QC1, primary of one transformer
C2     tank       collectors of Q2, QI2 and QC2, primary of the other transformer
B1     input      bases of Q1, from the secondary driven by C2
B2     input      bases of Q2, from the secondary driven by C1
E      output     common emitter of the pair and the injection devices, a probe
XB1    input      the other half's B1 or B2, into the lag of QC1
XB2    input      the other half's B2 or B1, into the lag of QC2
INJP   input      injection into QI1 through 200 fF
INJN   input      injection into QI2 through 200 fF, in antiphase to INJP
VBN    input      mirror gate from ilfd_bias
VTUNE  input      0 to 1.2 V, static
VREF   input      varactor reference, VCC/4 from ilfd_bias
BAND3  input      bank bit 3 (329 fF), 0 or VCC
BAND2  input      bank bit 2 (165 fF), 0 or VCC
BAND1  input      bank bit 1 (82 fF), 0 or VCC
BAND0  input      bank bit 0 (41 fF), 0 or VCC
=====  =========  ================================================================

Open points
-----------

- The stretch lock range (300 MHz) is not met.
- Locked at the fast corner the pair reads 6 to 9% of soft saturation (see Soft
  saturation above). The specification gives no number for it, and the turns
  ratio is the margin that the design review names.
- The lock range on the half was bracketed only at typical, with ideal sources at
  the injection inputs. With the input path it comes from the variant's
  lockrange bench.
