ilfd3_inbuf
===========

The input buffer of the divide-by-three variant, ``ilfd3_inbuf``, matches RFIN to 50 ohm and
turns the single-ended 10 GHz input into the differential drive that the polyphase split
(``ilfd3_split``) needs. The match is the divider's 46 ohm rppd shunt. A 55 fF MIM couples RFIN
to one base of an npn13G2 pair (Nx=1). The other base sits at the same bias and is held at AC
ground by 1 pF. A 20-unit NMOS tail on VBN gives the pair 2.0 mA, and 400 ohm rppd loads take
its collectors to VCC. Each collector drives an npn13G2 follower (Nx=4) through a MIM, and each
follower has a 20-unit NMOS sink. The emitters are INP and INN. The 60 fF pad is not part of the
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
XCfp, XCfn cap_cmim 12 x 12 um (220 fF)      collector to follower base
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
that frequency, which is not small against the split. In hand runs of the split bench at
typical, the collectors swung about 290 mV and INP about 210 mV at 0 dBm. The first cut ran
the pair at 1.2 mA with Nx=2 followers on 12-unit sinks, and its followers touched zero
current at the trough of each cycle at 0 dBm. A 20-unit tail, Nx=4 followers and 20-unit sinks
raised the injection bases from 76 to 103 mV at 0 dBm in the ``split`` bench at typical (Design
failures, "Drive at the injection bases"). Lower collector loads lost more swing than they
gained in bandwidth. We did not go further, because the whole variant then draws 19.0 mW
(function bench, typical) against its row of 20 mW.

Testbench
---------

The ``inbuf`` bench (``benches/ilfd3/blocks/inbuf.sp``) loads the block with ``ilfd3_split``, the
top level's wire loads and a copy of the injection input of each half: the 200 fF MIMs, the
4 kohm rppd and the 5 fF base wires of ``ilfd3_half``, into npn13G2 Nx=2 bases. Sources hold
OFF at VCC - 0.025 V and the shared emitter at VCC - 0.85 V, and the collectors sit on VCC.
Every copy of the block has its own ``ilfd_bias`` on 100 uA and its own 60 fF pad. S11 is read from an AC run behind a 50 ohm port,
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
s11_max_db, 9.5 to 10.5 GHz  -16.68  -15.91  -16.52  -10 or better
cin_ff with pad (fF)         89.7    98.7    81.3
buffer_ma (mA)               5.89    5.51    6.56
buffer_mw (mW)               7.07    5.95    8.66
out_dc_v (V)                 0.329   0.157   0.510
amp_p_0dbm_mv (mV)           209.2   171.0   212.9
amp_n_0dbm_mv (mV)           217.9   196.4   230.4
amp_p_m5dbm_mv (mV)          165.9   138.8   162.5
amp_p_p3dbm_mv (mV)          223.4   183.6   234.5
antiphase_err_m5dbm_deg      7.24    7.18    7.30    a degree or two
antiphase_err_0dbm_deg       1.70    -1.07   3.40    a degree or two
antiphase_err_p3dbm_deg      -3.05   -8.08   -0.65   a degree or two
pn_imbalance_0dbm_db         0.35    1.20    0.68
============================ ======= ======= ======= ====================

The antiphase error is the phase of INN against INP less 180 degrees. XCx was sized for the
12-unit tail, and with 20 units the error is 3.4 degrees at 0 dBm (fast), 7.3 degrees at -5 dBm
and -8.1 degrees at +3 dBm (slow), all open. A 52 fF XCx brought 0 dBm to 0.03 degrees at
typical and -5 dBm to 5.7 degrees, but cost lock range (Design failures, "Drive at the
injection bases"), so XCx stays at 45 fF. INN is 0.4 to 1.2 dB larger than INP at 0 dBm. We have not traced this,
and XQ1's base-collector capacitance, which feeds the input forward into its own collector, is
the likely cause.
