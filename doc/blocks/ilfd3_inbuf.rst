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
XCx        cap_cmim 5.4 x 5.4 um (45 fF)     B1 to tail, common-mode cancel
XQ1, XQ2   npn13G2 Nx=1                      pair
XMt        sg13_lv_nmos w=160u l=0.2u ng=40  tail, 20 units, 2.0 mA
XRcp, XRcn rppd w=2u l=2.8u (about 400 ohm)  collector loads
XCfp, XCfn cap_cmim 16.3 x 16.3 um (400 fF)  collector to follower base
XRfp, XRfn rppd w=0.5u l=20u (10 kohm)       follower base bias from VCC
XQfp, XQfn npn13G2 Nx=4                      followers
XMsp, XMsn sg13_lv_nmos w=160u l=0.2u ng=40  sinks, 20 units, 2.0 mA each
========== ================================= ==================================

The block carries estimated wire loads (``cparasitic``) on every internal node until it is
drawn: 5 fF on RFIN, B1, the tail, both collectors and VBN, 3 fF on each follower base and
10 fF on each output.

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
