ilfd3_inbuf
===========

The input buffer of the divide-by-three variant, ``ilfd3_inbuf``, matches RFIN to 50 ohm and
turns the single-ended 10 GHz input into the differential drive that the polyphase split
(``ilfd3_split``) needs. The match is the divider's 46 ohm rppd shunt. A 55 fF MIM couples RFIN
to one base of an npn13G2 pair (Nx=1). The other base sits at the same bias and is held at AC
ground by 1 pF. A 20-unit NMOS tail on VBN gives the pair 2.0 mA, and 400 ohm rppd loads take
its collectors to VCC. Each collector drives an npn13G2 follower (Nx=4) through a 400 fF MIM,
and each follower has a 20-unit NMOS sink. The emitters are INP and INN. The 60 fF pad is not part of the
block. ``ilfd3_top`` carries it as ``cparasitic`` on RFIN, as ``ilfd_top`` does.

Ports
-----

====== ========= ============================================================
Port   Direction Description
====== ========= ============================================================
VCC    supply    1.08 to 1.32 V
GND    supply    ground, substrate of every device
RFIN   input     10 GHz input from 50 ohm, 0 V DC
INP    output    follower emitter, in phase with RFIN, to the split
INN    output    follower emitter, in antiphase, to the split
VBN    input     mirror gate from ``ilfd_bias``
====== ========= ============================================================

Devices
-------

========== ================================= ==================================
Device     Size                              Role
========== ================================= ==================================
XRsh       rppd w=10u l=1.5u (46 ohm)        shunt match
XCin       cap_cmim 6 x 6 um (about 55 fF)   input coupling to B1
XRb1, XRb2 rppd w=0.5u l=20u (10 kohm)       base bias from VCC
XCb2       cap_cmim 26 x 26 um (1 pF)        AC ground of B2
XCx        cap_cmim 5.8 x 5.8 um (51 fF)     B1 to tail, common-mode cancel
XQ1, XQ2   npn13G2 Nx=1                      pair
XMt        sg13_lv_nmos w=160u l=0.2u ng=40  tail, 20 units, 2.0 mA
XRcp, XRcn rppd w=2u l=2.8u (about 400 ohm)  collector loads
XCfp, XCfn cap_cmim 16.3 x 16.3 um (400 fF)  collector to follower base
XRfp, XRfn rppd w=0.5u l=20u (10 kohm)       follower base bias from VCC
XQfp, XQfn npn13G2 Nx=4                      followers
XMsp, XMsn sg13_lv_nmos w=160u l=0.2u ng=40  sinks, 20 units, 2.0 mA each
========== ================================= ==================================

The block is drawn, so its schematic no longer carries estimated wire loads. Before, it had
5 fF of ``cparasitic`` on RFIN, B1, the tail, both collectors and VBN, 3 fF on each follower
base and 10 fF on each output. The extracted wiring is given under "Layout".

Operation
---------

RFIN swings about 0.3 V peak at 0 dBm, and B1 about 0.18 V, which switches the pair fully. At
-5 dBm B1 swings 0.10 V and the collectors still reach three quarters of their 0 dBm swing, so
the drive changes little with power, as the injection wants (architecture, V5). These levels
are from a hand run of the input path at typical, copied from the bench.

Driving one base leaves a common-mode part. The shared emitter follows the higher base, so it
carries a half-wave rectified copy of the input, whose fundamental is half the input. The tail's
capacitance (mostly the tail device's drain) draws a current at that frequency, and the pair
passes it to both collectors in phase. Without a remedy the collectors were 21 degrees off
antiphase. XCx from B1 to the tail supplies that current from the input instead. The
fundamental across XCx is also half the input, so XCx cancels the current when it equals the
tail's capacitance, in small signal and at full switching alike. The best value in hand runs of
the bench was 38 fF without the wire loads and 45 fF with them. The cancellation is not exact while the pair
goes into saturation at +3 dBm, so the error grows there (results below).

The supply leaves little room. At the slow corner a Vbe is about 0.92 V, so a follower whose
base sat on a loaded collector would push its emitter below 0 V. The follower bases are
therefore AC coupled and biased from VCC through 10 kohm, and the emitters idle at VCC - Vbe
(``out_dc_v``: 0.16 V at the slow corner, 0.33 V at typical). The sinks run in their knee at the
slow corner. The collector loads were raised from 290 to 400 ohm for swing. In a hand run of the
bench at typical, a 450 ohm load gave 7% more output but pushed the +3 dBm antiphase error to
-7.2 degrees.

The followers drive the split's input, about 180 ohm at crossover, and their sinks' own
drains. The follower sets the drive more than the pair does. Its output impedance at 10 GHz is
the source behind its base (the 400 ohm collector) divided by the device's current gain at
that frequency, which is not small against the split. The first cut ran the pair at 1.2 mA with
Nx=2 followers on 12-unit sinks, and its followers touched zero current at the trough of each
cycle at 0 dBm. A 20-unit tail, Nx=4 followers and 20-unit sinks raised the drive by about a
third (Design failures, "Drive at the injection bases").

Under base injection (architecture, V9) the split's outputs drive the cold ends of the
secondaries, and every millivolt at the pair's bases widens the lock range. We swept the
buffer against that load in a scratch copy of the ``split`` bench (one chain, 0 dBm,
10.05 GHz, typical), reading the smallest of the four bases. The sizes of the first base
injection runs gave 96.3 mV, and no change within the power budget gained more than 3%, as the
table shows. The buffer is at a plateau set by the followers' output impedance and the supply.

==================================================== ============ ==========
Change from the first cut                            base (mV)    buffer mA
==================================================== ============ ==========
none                                                 96.3         6.16
follower coupling MIM 220 to 400 fF                  97.7         6.17
400 fF and collector loads 2.8 to 3.0 um             99.0         6.17
collector loads 2.8 to 3.2 um (450 ohm)              98.6         6.14
sinks 20 to 24 units                                 98.4         6.87
sinks 24 units and Nx=6 followers                    97.8         6.94
Nx=6 followers                                       95.6         6.20
Nx=2 followers                                       92.0         6.03
tail 24 units, loads 2.3 um, sinks 18 units          90.4         6.13
tail 28 units, loads 2.0 um, sinks 16 units          83.9         6.08
tail 16 units, sinks 24 units                        93.4         6.53
==================================================== ============ ==========

The buffer current in this table includes the bias block's share on the same supply. We took
the 400 fF coupling MIM, which costs area only and gains 1.5% at 0 dBm and 3% at -5 dBm. Longer
collector loads gain a little more but saturate the on side at +3 dBm. The whole variant draws
19.0 mW (function bench, typical, before this change, which leaves the DC point alone), and
24-unit sinks would add about 0.85 mW for 2% more drive, which leaves too little margin on the
20 mW row.

A larger gain needs the split ahead of the gain stage. We tried an RC-CR split of 300 ohm
and 53 fF at RFIN behind the shunt match, and two pairs (2.0 mA each, 400 ohm loads, XCx as
here), each fed from one split output through 200 fF into its driven base, with each collector
driving a cold end directly. A scratch copy of the chain gave the following, with the same base
injection load. It draws 3.9 mA at typical
against 5.9 mA here.

============================== ======= ======= =======
Figure (scratch copy)          typical slow    fast
============================== ======= ======= =======
base, smallest, 0 dBm (mV)     165.1   126.7   164.8
base, smallest, -5 dBm (mV)    101.4   74.5    102.1
base, smallest, +3 dBm (mV)    200.9   158.9   202.6
I/Q imbalance, 0 dBm (dB)      0.05    1.19    -1.04
base quadrature, 0 dBm (deg)   0.66    0.83    0.25
S11, 9.5 to 10.5 GHz (dB)      -13.8   -14.1   -13.3
buffer current (mA)            3.90    3.59    4.33
============================== ======= ======= =======

Because the two pairs are alike, the I and Q outputs also show equal impedances at f0
(design review, VR7). In the same scratch copy at 3.35 GHz and typical, IP and QP read
388.9 - j46.0 ohm and IN and QN 372.9 - j52.4 and 373.6 - j52.2 ohm. That level is higher than
the present split's (about 220 ohm), so the pair's base current at f0 would drop more across
the cold end, which the half's benches would have to show. This form needs four outputs from the buffer and the split at RFIN, so it cannot
be built behind the present ports of ``ilfd3_inbuf`` and ``ilfd3_split``. Its P/N phase error
is 5 to 17 degrees with the present XCx, and it would need its own sizing.

Testbench
---------

The ``inbuf`` bench (``benches/ilfd3/blocks/inbuf.sp``) loads the block with ``ilfd3_split``, the
top level's wire loads and the base injection of each half, as in the ``split`` bench: on each
output a MIM (``cold_c``, now the half's 1 pF) to the cold end, rppd (``cold_r``, now the half's
500 ohm) to VCC, the
``transformer`` model with its primary on VCC, and two npn13G2 Nx=2 on the hot end whose shared
emitters carry 2 mA. Every copy of the block has its own ``ilfd_bias`` on 100 uA and its own
60 fF pad. S11 is read from an AC run behind a 50 ohm port, and ``cin_ff`` is the input
capacitance at 10.05 GHz with the pad. A transient at 10.05 GHz drives three copies at -5, 0
and +3 dBm (0.356, 0.632 and 0.893 V open circuit behind 50 ohm). The post script fits the
fundamental of INP and INN over 6 to 8 ns. ``buffer_ma`` is the block's own supply current
before the 0 dBm input starts at 2 ns.

Run it with ``signoff sim signoff/ilfd3.toml inbuf --corner typical`` (or ``slow``, ``fast``).

The block's own configuration, ``signoff/ilfd3_inbuf.toml``, signs off the drawn buffer alone
against the variant's S11 row (at most -10 dB from 9.5 to 10.5 GHz at each corner). Its bench
``inbuf_s11`` is the AC part of the deck above with the block's real load: the 60 fF pad, the
top level's 5 fF on INP and INN and 10 fF on each split output, the schematic ``ilfd3_split``
and one side of a half under base injection on each split output (1 pF, 500 ohm, the
transformer and two Nx=2 bases). The configuration lists only the buffer, so the split comes
in as a schematic through its ``[spice] include``, and VBN comes from one diode-connected
mirror unit on 100 uA instead of ``ilfd_bias``.

Results
-------

Every figure is from the ``inbuf`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads and the base injection load with 0.5 pF and 2 kohm, the
values that the bench had before the half's were set. It has not been run with the half's
1 pF and 500 ohm.

============================ ======= ======= ======= ====================
Figure                       typical slow    fast    Row or aim
============================ ======= ======= ======= ====================
s11_max_db, 9.5 to 10.5 GHz  -16.68  -15.91  -16.52  -10 or better
cin_ff with pad (fF)         89.7    98.7    81.3
buffer_ma (mA)               5.89    5.51    6.56
buffer_mw (mW)               7.07    5.95    8.66
out_dc_v (V)                 0.329   0.157   0.511
amp_p_0dbm_mv (mV)           211.1   168.6   218.4
amp_n_0dbm_mv (mV)           217.9   199.3   231.3
amp_p_m5dbm_mv (mV)          168.9   139.8   166.4
amp_p_p3dbm_mv (mV)          224.5   181.0   238.9
antiphase_err_m5dbm_deg      7.25    7.21    7.46    a degree or two
antiphase_err_0dbm_deg       1.98    -0.73   3.50    a degree or two
antiphase_err_p3dbm_deg      -2.86   -7.96   -0.40   a degree or two
pn_imbalance_0dbm_db         0.28    1.45    0.50
============================ ======= ======= ======= ====================

The ``s11`` deck of the whole variant (``signoff/ilfd3.toml``, schematic, with the half as
committed) reads -16.68, -15.91 and -16.52 dB at typical, slow and fast, the same as the block's
own match.

The antiphase error is the phase of INN against INP less 180 degrees. It is 7.2 to 7.5 degrees
at -5 dBm and reaches -8.0 degrees at +3 dBm (slow), which is still open. XCx trades the
small-signal end against the saturated end. In scratch runs of the chain at -5 and +3 dBm, a
35 fF XCx gave 9.1 and -1.0 degrees at typical (9.4 and -5.7 slow), 55 fF gave 5.4 and -5.1
(5.2 and -10.3 slow), and a 4 fF neutralizing capacitor from B1 to CP made both ends worse
(Design failures, "Antiphase error of the input buffer"). Under base injection the error does
less harm than the figure suggests. It is a common-mode part of INP and INN, the split passes
it as common mode, and the pair responds only to the difference of its two bases. The
``split`` bench's differential quadrature at the bases stays within 0.3 degrees at every power
and corner. INN is 0.3 to 1.8 dB larger than INP. We have not traced this, and XQ1's
base-collector capacitance, which feeds the input forward into its own collector, is the likely
cause.

Layout
------

The layout script ``layout/ilfd3_inbuf.py`` places the kit's PCells and draws every wire, and
``make layout`` writes ``build/layout/ilfd3_inbuf.gds``. The block is 62.5 x 69 um (4312.5 um2).

.. image:: ../layout/ilfd3_inbuf.png

The N side (XQ1, CN, FN, INN) is drawn on the right of a vertical axis and mirrored onto the
left for the P side. The pair, the collector loads, the follower MIMs, the base resistors, the
followers and the sinks are therefore mirror images, and so are the B1 and B2 risers. The two
sinks run along the bottom edge with a ptap1 row under each, and the tail sits on the axis
above them. All three NMOS devices have the divider's tail fingers and straps, and their gates
share one VBN line that rises on the axis from the pin at the bottom edge. The pair sits right
above the tail with its emitters joined across the axis, which keeps TAIL to the tail's drain
bus and a short riser. XCx stands on the axis just above the pair with TAIL on its bottom plate.

The followers are flipped so that their bases face their MIMs. They sit over the outer halves
of their own sinks, so each emitter drops straight onto its drain bus, and INP and INN leave on
Metal3 at the bottom edge. The collector loads stand right above the collectors, and each
collector reaches the top plate of its follower MIM on TopMetal1. The follower MIMs cover the
followers, with FP and FN on the bottom plates, and the 10 kohm follower base resistors stand
at the outer edges. B1 and B2 rise on Metal4 on either side of the tail line to two mirrored
stacks, where XRb1 and XRb2 stand side by side. A VCC rail on Metal3 crosses the block under
those stacks and runs up the axis to the VCC pin at the top edge.

The top band holds the parts that have no partner: the 1 pF MIM on B2 at the upper left, and on
the right the input MIM with B1 on its bottom plate and the shunt at the RFIN pin. As in the
divider, RFIN arrives on TopMetal1 at the right edge and drops onto the shunt's upper contact
through a stack as wide as the resistor, and the lower contact runs on a 10 um wide Metal2 and
Metal3 sheet into the GND pin beside it. Ground risers on Metal3 run down both edges to the tie
rows, the right one from the shunt and the left one from the 1 pF MIM's bottom plate. Two more
ptap1 columns stand between the pair and the followers, so the pair lies within 6 um of a tie.

The band sits 6.6 um above the follower MIMs. At 3.1 um the shunt's ground sheet and the RFIN
line added about 0.3 fF to CN alone (design failure notes).

The table gives the wiring capacitance of each net from ``signoff extract
signoff/ilfd3_inbuf.toml ilfd3_inbuf``, as the sum of every capacitor between that net and any
other net. The estimates are the wire loads that the schematic carried before the block was
drawn.

=============  ===========  ===========  ===============
Nets (P, N)    P side (fF)  N side (fF)  Estimate (fF)
=============  ===========  ===========  ===============
CP, CN         6.85         6.92         5 each
FP, FN         10.59        10.61        3 each
INP, INN       27.38        27.38        10 each
B2, B1         12.46        11.06        none, 5
=============  ===========  ===========  ===============

=====  ==============  ===============
Net    Extracted (fF)  Estimate (fF)
=====  ==============  ===============
TAIL   30.67           5
RFIN   8.24            5
VBN    43.05           5
=====  ==============  ===============

INP and INN agree to the last digit Magic prints, and FP and FN within 0.03 fF. Each collector
couples 0.26 fF to its own base through the mirrored risers. B1 also owns XCx's top plate on
the axis, which adds about 0.3 fF from B1 to each collector, so CN ends 0.07 fF above CP. B2 is
larger than B1 because it carries the 1 pF MIM's top plate over its grounded bottom plate.

TAIL carries six times its estimate. Most of it belongs to the tail device. A scratch
extraction of the bare 40-finger tail with its straps gives 18.6 fF from drain to source and
2.7 fF from drain to gate, because the PCell's source and drain strips run the whole finger
side by side. The rest is 2.7 fF to B1 and 2.2 fF to B2 along the risers, 1.5 fF to the
collectors and the riser's own share. The same holds for INP and INN, whose sinks account for
most of their 20.6 fF to GND.

Results of the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``inbuf`` bench was run at each corner in two scratch copies of ``signoff/ilfd3.toml``
with the bench's present defaults (1 pF and 500 ohm on the cold ends). One holds the
schematics of the buffer and the split as they were before drawing, with their estimated
wire loads. The other takes both blocks from their layouts, so the buffer drives the extracted
split.

============================ ========= ========= ========= ========= ========= =========
Figure                       typical             slow                fast
---------------------------- ------------------- ------------------- -------------------
\                            schematic extracted schematic extracted schematic extracted
============================ ========= ========= ========= ========= ========= =========
s11_max_db                   -16.69    -16.32    -15.91    -15.59    -16.52    -16.20
cin_ff with pad              89.7      94.0      98.7      102.4     81.3      86.2
amp_p_0dbm_mv                211.9     191.5     168.9     156.2     220.0     197.2
amp_n_0dbm_mv                218.3     200.2     199.1     187.1     232.9     211.7
antiphase_err_m5dbm_deg      7.18      11.77     7.10      10.87     7.46      11.77
antiphase_err_0dbm_deg       1.96      5.45      -0.86     2.01      3.48      7.05
antiphase_err_p3dbm_deg      -2.86     -0.04     -7.98     -5.99     -0.40     2.69
pn_imbalance_0dbm_db         0.26      0.39      1.43      1.57      0.50      0.62
============================ ========= ========= ========= ========= ========= =========

The drawn buffer loses 7 to 10% of its output at 0 dBm, mostly to the sinks' own finger
capacitance on INP and INN. The antiphase error moves by about +4.5 degrees at -5 and 0 dBm
and by +2.0 to +3.1 degrees at +3 dBm. XCx was sized against 5 fF of tail wiring and now meets
about 30 fF. A scratch run of the schematic with 30 fF on TAIL reproduces the extracted figures
at typical (11.29, 5.66 and 0.56 degrees at -5, 0 and +3 dBm), and the same run with XCx grown
from 5.4 to 6.6 um (about 66 fF) restores them (7.43, 1.69 and -3.29 degrees). The table's
extracted columns are those of XCx at 5.4 um.

On the extracted buffer a 6.6 um XCx overshoots at +3 dBm, so XCx is now 5.8 um (51 fF), which
splits the error between the two ends of the power range (inbuf bench, extracted, split and
halves' cold ends as in the whole variant):

============================ ======= ======= =======
Figure, XCx 5.8 um           typical slow    fast
============================ ======= ======= =======
antiphase_err_m5dbm_deg      5.76    4.96    5.92
antiphase_err_0dbm_deg       0.09    -3.00   1.92
antiphase_err_p3dbm_deg      -5.23   -10.83  -2.32
s11_max_db                   -16.25  -15.52  -16.14
============================ ======= ======= =======

With 6.6 um the same bench read 2.89, 1.59 and 3.26 degrees at -5 dBm and -7.83, -13.57 and
-4.81 degrees at +3 dBm (typical, slow, fast). The open item ``ilfd3_input_antiphase`` carries
the error.

The block's own sign-off, ``signoff run signoff/ilfd3_inbuf.toml``, with XCx at 5.4 um and 10 fF
on each split output, read S11 of -16.35,
-15.63 and -16.21 dB at typical, slow and fast (``inbuf_s11`` bench, extracted buffer with the
schematic split), against the row's -10 dB.
