ilfd_inbuf
==========

The input buffer ``ilfd_inbuf`` matches RFIN to 50 ohm and drives the tail gate of the core through
an emitter follower. The pad is not part of the block. The kit's bondpad model carries no
capacitance, so ``ilfd_top`` puts 60 fF of ``cparasitic`` on RFIN for it. A 46 ohm rppd shunt from
RFIN to GND sets the match and holds the pin at 0 V DC, so a DC-grounded source is safe.
A 96 fF MIM couples RFIN to the base of an npn13G2 follower (Nx=1), which is biased from VCC
through a 10 kohm rppd. The emitter is INJ. It is pulled down by an NMOS sink of 15 units of the
shared mirror (w=120u l=0.2u ng=30) with its gate on VBN.

Ports
-----

====== ========= ============================================================
Port   Direction Description
====== ========= ============================================================
VCC    supply    1.08 to 1.32 V, follower collector and base bias
GND    supply    ground, substrate of every device
RFIN   input     10 GHz input from 50 ohm, 0 V DC
INJ    output    follower emitter, drives the coupling cap Cc in the core
VBN    input     mirror gate from ``ilfd_bias``
====== ========= ============================================================

Operation
---------

The shunt is set a little under 50 ohm because the pin also carries 70 to 85 fF (pad, wiring and
the follower seen through the MIM). A parallel RC matches best with a conductance somewhat above
20 mS, and the resistor corners then spread S11 evenly between the slow and fast corners. The
follower is the smallest npn13G2, so the pin stays well inside its budget of 100 to 120 fF.

The MIM is large against the base node, so the base sees most of the pad swing. INJ then drives
the core's Cc (15 x 18.2 um, about 410 fF) in series with the tail's gate capacitance, which
roughly halves the swing again at the gate. At 0 dBm the follower slews on the falling edge, because
the sink current charges about 300 fF of load, so the gate amplitude at 0 dBm is only 2.3 to 2.7
times the one at -10 dBm rather than 3.2 times.

INJ idles at VCC minus Vbe minus the small drop across the base resistor. At the slow corner that
leaves only 0.13 V across the sink, which then sits in its knee and carries about 1.0 mA instead of
the 1.5 mA it would carry in saturation. The drive targets are still met at that corner. The bench
feeds VBN from a plain diode-connected unit, whereas ``ilfd_bias`` holds its reference drain near
the copies' level, so in the full divider the sink carries somewhat more than the table shows.

An emitter follower into a capacitive load can ring. The bench applies a 20 mV step with a 20 ps
edge behind 50 ohm and compares INJ against its plateau, which droops slowly because the step is
AC coupled through the MIM. A value of ``ring_pct`` at or below zero means that INJ never rises
above the plateau. With the core's present tail gate as the load, INJ overshoots by 0.6 to 3.9%
(extracted block). The earlier stand-in (250 fF into a 3.9 kohm gate feed, schematic with wire
loads) read -0.24 to 0.05%.

Testbench
---------

The ``inbuf`` bench loads INJ with a stand-in for the core's tail gate as drawn: Cc as a
15 x 18.2 um MIM into the gate of the tail device (w=120u l=0.2u ng=30, 15 units), whose drain is
held at VCC - 0.83 V, and a 1.2 kohm rppd (w=0.5u l=2.0u) from VBN to the gate. Each copy of the
block gets its own VBN from a diode-connected unit NMOS fed with 100 uA from VCC, and its own 60 fF
pad on RFIN. S11 comes from an AC run behind a 50 ohm port, and ``cin_ff`` is the input capacitance
at 10.05 GHz with the pad. The amplitudes are half the peak-to-peak swing over 13 to 15 ns of a
transient at 10.05 GHz, with 0.632 V (0 dBm) and 0.2 V (-10 dBm) open-circuit behind 50 ohm. The
idle current and INJ level are taken from the same transient before the step.

Run it with ``signoff sim signoff/ilfd.toml inbuf --corner typical`` (or ``slow``, ``fast``).

The block's own configuration, ``signoff/ilfd_inbuf.toml``, holds the specification's S11 limit
(at or below -10 dB from 9.5 to 10.5 GHz) on the block alone at the three corners. Its bench
``inbuf_s11`` is the AC part of the deck above, with the same pad and stand-in.

Results
-------

All figures below are from the ``inbuf`` bench (``signoff/ilfd.toml``) at the corner named in each
column, on the extracted block.

=========================== ======= ======= ======= ===================
Figure                      typical slow    fast    Target or budget
=========================== ======= ======= ======= ===================
s11_max_db (dB)             -17.90  -17.34  -17.36  -13 or better
cin_ff at 10.05 GHz (fF)    76.7    83.1    70.3    100 to 120 with pad
follower_ma (mA)            1.29    1.02    1.55    about 1.5
inj_dc_v (V)                0.285   0.130   0.457
inj_amp_0dbm_mv (mV)        140.1   119.2   156.8
gate_amp_0dbm_mv (mV)       94.4    82.1    102.2   50 to 100
gate_amp_m10dbm_mv (mV)     37.5    35.1    37.3    about 20 to 30
ring_pct (%)                2.18    0.56    3.93    no ringing
=========================== ======= ======= ======= ===================

The -10 dBm gate amplitude now sits above the plan's 20 to 30 mV, and the fast corner's 0 dBm
amplitude a little above 100 mV. The stand-in carries the core's present Cc of 410 fF and 15-unit
tail, where the earlier one had 250 fF and 20 units. The block's own sign-off,
``signoff run signoff/ilfd_inbuf.toml``, needs zero DRC errors, an LVS match and S11 at or below
-10 dB at each corner, and the sign-off run that the README's results section names gives its
figures.

Layout
------

The layout script ``layout/ilfd_inbuf.py`` places the kit's PCells and draws every wire. ``make
layout`` writes ``build/layout/ilfd_inbuf.gds``. The block is 38 x 33 um (1254 um2).

.. image:: ../layout/ilfd_inbuf.png

The shunt sits at the RFIN pin in the lower left corner. RFIN arrives on TopMetal1 at the left edge
and drops onto the shunt's upper contact through a via stack as wide as the resistor (10 um). The
lower contact runs on a 10 um wide Metal2 and Metal3 sheet straight into the GND pin below it. At
+3 dBm the shunt carries about 6.5 mA rms, so every line on that path is 10 um wide. The series MIM
stands above the shunt, with RFIN entering its top plate from below. Its bottom plate steps down to
the base line on Metal2, which runs right to the lower end of the bias resistor and on to the
follower's base.

The follower sits above the sink. Its collector rises on Metal3 to the VCC rail along the top edge,
where the upper end of the bias resistor also lands, and its emitter goes right on Metal3, drops to
the sink's drain bus and leaves at the INJ pin on the right edge. The sink is a single 30-finger
device with the same fingers (4 um by 0.2 um), orientation and straps as the core's tail, so both
copy the mirror reference in ``ilfd_bias`` alike. The block has no matched pair of its own. The
sources join on a Metal2 bus that continues left to the shunt's ground, and VBN enters from the
bottom edge onto the gate strap along the sink's lower edge. Two ptap1 columns stand on either side
of the sink and the follower, on the source bus, so every N+ area lies within 10 um of a tie.

The table gives the wiring capacitance of each net, measured by ``signoff extract signoff/ilfd.toml
ilfd_inbuf``. Each figure is the sum of every capacitor in the extracted netlist between that net and
any other net. The estimates are the wire loads that the schematic carried before the block was
drawn. The 60 fF pad is in neither column.

=========  ==============  ===============
Net        Extracted (fF)  Estimate (fF)
=========  ==============  ===============
RFIN       8.24            5
base       5.76            5
INJ        19.63           10
VBN        10.51           5
=========  ==============  ===============

Of RFIN's 8.2 fF, 5.9 fF go to GND and 1.6 fF to the base, in parallel with the series MIM. Of INJ's
19.6 fF, 16.3 fF go to GND and 2.1 fF to VBN. The base node carries 3.4 fF to GND. The wiring lowers
the gate amplitude at 0 dBm from 97.3 mV on the schematic, which no longer carries wire loads, to
87.3 mV on the extracted block, and S11 from -18.96 to -17.92 dB (``inbuf`` bench, typical, with
the earlier 300 fF Cc in the stand-in).

On the whole divider, with the extracted buffer and the extracted core, the s11 bench reads
-17.89 dB (``signoff sim signoff/ilfd.toml s11 --corner typical``). The function bench
(``signoff sim signoff/ilfd.toml function --corner typical``) locks with a drift of 0.070 deg and
draws 8.555 mW. The tail gate swings 89.96 mV, the output 525.0 mV peak differential, and the tail
carries 1.88 mA. The same two runs with the schematic buffer (and the pad inside it) gave -17.96 dB,
0.062 deg, 8.563 mW, 94.00 mV, 532.0 mV and 1.905 mA. The drawn buffer thus costs 4.3% of the gate
swing, and the injection ratio falls with it. With all four blocks drawn, the lock range fell
to 486.7 MHz, and Cc was raised to 410 fF to recover it (design failure notes).
