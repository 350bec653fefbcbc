ilfd3_inbuf
===========

The input buffer of the divide-by-three variant, ``ilfd3_inbuf``, matches RFIN to 50 ohm and
turns the single-ended 10 GHz input into the differential drive that the polyphase split
(``ilfd3_split``) needs. The match is the divider's 46 ohm rppd shunt. A 55 fF MIM couples RFIN
to one base of an npn13G2 pair (Nx=1). The other base sits at the same bias and is held at AC
ground by 1 pF. A 12-unit NMOS tail on VBN gives the pair 1.2 mA, and 400 ohm rppd loads take
its collectors to VCC. Each collector drives an npn13G2 follower (Nx=2) through a MIM, and each
follower has a 12-unit NMOS sink. The emitters are INP and INN. The 60 fF pad is not part of the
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
XMt        sg13_lv_nmos w=96u l=0.2u ng=24   tail, 12 units, 1.2 mA
XRcp, XRcn rppd w=2u l=2.8u (about 400 ohm)  collector loads
XCfp, XCfn cap_cmim 12 x 12 um (220 fF)      collector to follower base
XRfp, XRfn rppd w=0.5u l=20u (10 kohm)       follower base bias from VCC
XQfp, XQfn npn13G2 Nx=2                      followers
XMsp, XMsn sg13_lv_nmos w=96u l=0.2u ng=24   sinks, 12 units, 1.2 mA each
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

The supply leaves little room. At the slow corner a Vbe is 0.92 V at 1.2 mA, so a follower whose
base sat on a loaded collector would push its emitter below 0 V. The follower bases are
therefore AC coupled and biased from VCC through 10 kohm, and the emitters idle at VCC - Vbe
(``out_dc_v``: 0.16 V at the slow corner, 0.33 V at typical). The sinks run in their knee at the
slow corner. The collector loads were raised from 290 to 400 ohm for swing. In a hand run of the
bench at typical, a 450 ohm load gave 7% more output but pushed the +3 dBm antiphase error to
-7.2 degrees.

The followers drive the split's input, about 270 ohm at crossover, and the sink's own drain,
about 60 fF if scaled from the divider's output sink. At 0 dBm and +3 dBm the follower current touches zero at the trough of
each cycle (0.015 mA at 0 dBm, typical, from a hand run with a probe in the follower's
collector), so the followers sit at the edge of class A. The drive does not fall at +3 dBm
(``ilfd3_split``'s results). A 15-unit sink still reached zero, because its larger drain takes
most of the added current, so the sinks stay at 12 units.

Testbench
---------

The ``inbuf`` bench (``benches/ilfd3/blocks/inbuf.sp``) loads the block with ``ilfd3_split`` and
four stand-ins for the injection bases of a half. A stand-in is a 150 fF MIM into the base of an
npn13G2 Nx=1, biased through 5 kohm of rppd from a source at VCC - 0.05 V, with its emitter on a
source at VCC - 0.85 V and its collector on VCC. Every copy of the block has its own
``ilfd_bias`` on 100 uA and its own 60 fF pad. S11 is read from an AC run behind a 50 ohm port,
and ``cin_ff`` is the input capacitance at 10.05 GHz with the pad. A transient at 10.05 GHz
drives three copies at -5, 0 and +3 dBm (0.356, 0.632 and 0.893 V open circuit behind 50 ohm).
The post script fits the fundamental of INP and INN over 6 to 8 ns. ``buffer_ma`` is the
block's own supply current before the 0 dBm input starts at 2 ns.

Run it with ``signoff sim signoff/ilfd3.toml inbuf --corner typical`` (or ``slow``, ``fast``).

Results
-------

Every figure is from the ``inbuf`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads.

============================ ======= ======= ======= ====================
Figure                       typical slow    fast    Row or aim
============================ ======= ======= ======= ====================
s11_max_db, 9.5 to 10.5 GHz  -16.76  -16.01  -16.60  -10 or better
cin_ff with pad (fF)         88.8    97.6    80.3
buffer_ma (mA)               3.57    3.38    3.96
buffer_mw (mW)               4.28    3.65    5.23
out_dc_v (V)                 0.331   0.161   0.510
amp_p_0dbm_mv (mV)           171.5   154.3   179.0
amp_n_0dbm_mv (mV)           182.0   167.5   190.4
amp_p_m5dbm_mv (mV)          138.8   128.4   137.1
amp_p_p3dbm_mv (mV)          175.9   159.0   188.0
antiphase_err_m5dbm_deg      2.84    1.83    3.61    a degree or two
antiphase_err_0dbm_deg       0.28    -0.79   0.51    a degree or two
antiphase_err_p3dbm_deg      -5.30   -7.46   -4.26   a degree or two
pn_imbalance_0dbm_db         0.52    0.72    0.54
============================ ======= ======= ======= ====================

The antiphase error is the phase of INN against INP less 180 degrees. At 0 dBm it is within a
degree at every corner, and at -5 dBm within 3.6 degrees. At +3 dBm it reaches -7.5 degrees at
the slow corner, which is open. INN is about 0.5 dB larger than INP. We have not traced this,
and XQ1's base-collector capacitance, which feeds the input forward into its own collector, is
the likely cause.
