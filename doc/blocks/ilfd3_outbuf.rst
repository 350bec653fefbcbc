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

Until the block is drawn it carries estimated wire loads (``cparasitic``): 3 fF on each input,
15 fF on each emitter (wiring and the MIM's bottom plate) and 8 fF on each output.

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
