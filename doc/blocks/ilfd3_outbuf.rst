ilfd3_outbuf
============

The output buffer of the divide-by-three variant, ``ilfd3_outbuf``, carries one half's
differential 3.35 GHz signal to the receiver. The variant has two, one for I and one for Q. It
is the divider's output buffer resized for the lower frequency: each side is an npn13G2 emitter
follower (Nx=1) with its base on a tank collector and its collector on VCC, and a 10-unit NMOS
sink of about 1 mA on VBN. A series MIM couples each emitter to its output pin, because the
receiver biases its own input. The divider's ``ilfd_outbuf`` is not changed.

Ports
-----

=====  =========  ===========================================================
Port   Direction  Function
=====  =========  ===========================================================
VCC    supply     1.08 to 1.32 V, also the follower collectors
GND    supply
INP    input      tank collector C1 of a half, at VCC in DC
INN    input      tank collector C2 of a half, at VCC in DC
OUTP   output     AC coupled, biased by the receiver, 100 fF per side
OUTN   output     AC coupled, biased by the receiver, 100 fF per side
VBN    input      mirror gate from ``ilfd_bias``
=====  =========  ===========================================================

Devices
-------

========== ================================== ===============================
Device     Size                               Role
========== ================================== ===============================
XQp, XQn   npn13G2 Nx=1                       followers
XMp, XMn   sg13_lv_nmos w=80u l=0.2u ng=20    sinks, 10 units, about 1 mA
XCcp, XCcn cap_cmim 18 x 18 um (0.5 pF)       output coupling
========== ================================== ===============================

Before the block was drawn its schematic carried estimated wire loads (``cparasitic``): 3 fF
on each input, 15 fF on each emitter (wiring and the MIM's bottom plate) and 8 fF on each
output. The drawn block's own figures are under Layout.

Sizing
------

The halves' collectors sit at VCC and swing about 0.2 to 0.25 V a side from about 200 ohm, so
the emitters idle one Vbe below VCC, as in the divider. The sink alone pulls an emitter down on
a falling edge, so its current must cover C w A. Each emitter carries about 50 fF of sink drain
(scaled from the divider's sink), 15 fF of estimated wiring and the coupling MIM in series with
the 108 fF output, about 90 fF, so some 155 fF in all. At 3.35 GHz and 0.2 V that needs 0.65 mA,
and 10 units give about 1 mA, in line with the variant's budget of 1.0 to 1.1 mA a follower.

The tank sees each follower's input capacitance, so the followers are the smallest npn13G2.
Nx=1 has a higher Vbe than the divider's Nx=2, which leaves the sink less room at the slow
corner (0.16 V), but the row is still met there with a margin. The coupling MIM is 0.5 pF
rather than the divider's 0.79 pF. It keeps about 80% of the emitter swing across the 108 fF
output and puts less capacitance on the falling edge.

Testbench
---------

The ``outbuf`` bench (``benches/ilfd3/blocks/outbuf.sp``) follows the divider's output buffer
bench. Each input is driven through 200 ohm by a 0.2 V sine at 3.35 GHz centred on VCC, in
antiphase, the low end of the halves' collector swing. Each output carries 100 fF to GND and
5 kohm to a 1.0 V source, which stands for the receiver's bias. Each instance has its own
``ilfd_bias`` on 100 uA. ``swing_mvpd`` is half the peak-to-peak of OUTP - OUTN over 6 to 10 ns.
``sink_ma`` is the idle current of one side and ``buffer_mw`` the power of both sides, from the
transient before the step. ``cin_ff`` and ``gin_ms`` are the input admittance at 3.35 GHz from an
AC run at the idle point. ``ring_pct`` is the overshoot after a 20 mV step with a 10 ps edge on
one input, read through the coupling MIM on an instance whose receiver bias resistors are 5 Mohm,
so that the MIM holds its charge over the window. ``emitter_v`` comes from a DC sweep of a sink
copy on the same VBN, which carries the sinks' current when its drain sits at the emitter level.

Run it with ``signoff sim signoff/ilfd3.toml outbuf --corner typical`` (or ``slow``, ``fast``).

Results
-------

Every figure is from the ``outbuf`` bench (``signoff/ilfd3.toml``) at the corner of its column,
schematic with estimated wire loads.

==================  =======  =======  =======  ========================
Figure              typical  slow     fast     Row
==================  =======  =======  =======  ========================
swing_mvpd          302.4    264.7    303.6    at least 200
sink_ma             0.98     0.93     1.09
buffer_mw           2.36     2.00     2.88
emitter_v (V)       0.323    0.156    0.498
out_dc_v (V)        1.00     1.00     1.00
cin_ff              5.7      6.5      5.2
gin_ms              -0.021   -0.019   -0.020
ring_pct            0.02     0.02     0.01
==================  =======  =======  =======  ========================

``cin_ff`` includes the 3 fF wire estimate on the input, so the follower itself adds 2 to 3.5 fF
to each tank node. The step settles with no visible overshoot at every corner. The slow corner
loses swing because the sink clips the bottom of the emitter's swing from 0.16 V.

Layout
------

The layout script ``layout/ilfd3_outbuf.py`` follows the divider's output buffer and
shares its helpers. ``make layout`` writes ``build/layout/ilfd3_outbuf.gds``. The block is
43.0 x 39.0 um (1677 um2) and is laid out about a vertical axis. The INN and OUTN side is
drawn on the right and mirrored to the left for INP and OUTP.

.. image:: ../layout/ilfd3_outbuf.png

The followers stand at the top and are flipped so that the base faces the top edge, where
the half's collectors arrive. INP and INN rise on Metal3 straight from the bases to their
pins, about 5 um each. An Nx=1 device has an emitter strip only 1.85 um wide, so the emitter
drops on Metal2 from the left part of that strip onto the sink's drain bus, and the collector
takes its vias on the right part and goes out on Metal3 to a VCC riser beside the device. One
Metal4 bar along the top edge joins the two risers and crosses each base riser once.

Below the followers each sink is one 20-finger device with its drains bused on Metal2 along
the top and its sources along the bottom. Both gates are contacted along their lower edge on
one Metal1 line across the axis, and VBN leaves it on Metal3 down the axis to the bottom edge,
between the two MIMs. A substrate tie runs under each sink, and a Metal2 band joins both ties
to the sources at both ends of each sink. The followers' diffusions lie within 14 um of the
ties.

The 18 x 18 um coupling MIMs fill the lower part. At the outer edge a Metal2 to Metal5 stack
takes the drain bus onto the bottom plate, and the top plate runs down on TopMetal1 to OUTP
and OUTN on the bottom edge. VCC, INP and INN enter at the top, OUTP, VBN and OUTN leave at
the bottom, and GND is labelled on the tie band at the right edge.

The table gives each net's wiring capacitance from ``signoff extract
signoff/ilfd3_outbuf.toml ilfd3_outbuf``, as the sum of every capacitor in the extracted
netlist between that net and any other net. The estimates are the schematic's former wire
loads.

==============  ==============  ===============
Net             Extracted (fF)  Estimate (fF)
==============  ==============  ===============
INP, INN        0.98            3
EP, EN          20.54           15
OUTP, OUTN      4.38            8
VBN             17.51
==============  ==============  ===============

The two sides agree to the last digit Magic prints, so the buffer adds no imbalance between
P and N, nor between the I and Q instances of the same cell. Of each emitter's 20.5 fF,
15.9 fF go to GND (the drain bus, the stack and the MIM's bottom plate), 1.8 fF to VBN,
1.5 fF to its own output, 0.5 fF to VCC, 0.4 fF to the other emitter and 0.3 fF to its own
input. The 5.5 fF above the estimate add about 4% to the 155 fF that the sink discharges
on a falling edge (Sizing).

Magic extracts each sink finger as its own device, so the extracted block holds 40 MOS
devices and the two followers, where the schematic has two MOS devices.

Swing on the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~

The block's own configuration (``signoff run signoff/ilfd3_outbuf.toml``, SIGNOFF PASS) runs
DRC, LVS and extraction and holds the extracted block alone to the output swing row with the
``outbuf_swing`` bench (``benches/ilfd3/blocks/outbuf_swing.sp``). Two parallel RLC tanks at
3.35 GHz drive the inputs, each 253 ohm (the half's 507 ohm differential with its shunt),
1.1 pF and the inductance that resonates with it. A differential current gives 0.2 V peak a
side, the same drive as the ``outbuf`` bench. A locked half swings more than that at every
corner. The smallest locked collector swing on record is 768 mV peak differential (half
note, "Locked in quadrature", typical), and the smallest locked output swing of the variant,
432.3 mV at the slow corner (README, "Divide-by-three quadrature variant", Results), lies
well above the 264.7 mV that the same drive gives the schematic buffer there (Results above,
``outbuf`` bench, slow). VBN comes from a unit mirror reference on 100 uA, and each output
carries 100 fF and 5 kohm to 1.0 V as at the top level.

Each column is that corner of the same sign-off run, on the extracted block.

============  =======  =======  =======
Figure        typical  slow     fast
============  =======  =======  =======
swing_mvpd    304.6    276.0    305.4
input_mvpd    402.4    402.1    402.2
============  =======  =======  =======

The row asks for at least 200 mV at every corner. The schematic without wire loads reads
308.3 mV at typical (``signoff sim signoff/ilfd3_outbuf.toml outbuf_swing --corner typical
--schematic``), so the drawn wiring costs about 4 mV there. One corner's ngspice run of the
bench takes 6.1 s on the extracted block against 1.0 s on the schematic (the decks of the
sign-off run and of the schematic run above, rerun by hand one at a time in a scratch
folder).
