ilfd_outbuf
===========

The output buffer carries the tank's differential 5 GHz signal to the next CML
divider. Each side is an npn13G2 emitter follower (Nx=2) with its base on a tank
collector and its collector on VCC, and a 20-unit NMOS sink of about 2 mA on
VBN. A series MIM couples each emitter to its output pin.

Operation
---------

INP and INN sit at VCC in DC and swing about 0.25 to 0.32 V peak each, so the
emitters idle one Vbe below VCC. That is 0.32 V at typical and only 0.16 V at the
slow corner (``emitter_v`` below). The sinks are wide (w=160u) to carry their
current from such a low drain voltage, and they clip the bottom of the swing at
the slow corner.

The receiver is an npn CML pair that needs its base near 1.0 V, far above the
emitters, so the outputs are AC coupled and the receiver biases its own input.
Each coupling cap is a 23 x 23 um MIM (0.79 pF). Against the 100 fF receiver
input and a few fF of wire it keeps 88% of the emitter swing. Its bottom plate
faces the emitter, where the plate's capacitance to substrate costs no swing.

Sizing
------

On a falling edge the emitter load is discharged by the sink alone, so the sink
current must cover C w A. Each emitter carries:

=======================================  ========
Load                                     fF
=======================================  ========
Sink drain (``sink_cd_ff``, typical)     98
MIM bottom plate and wire, extracted     34
0.79 pF in series with 110 fF            97
Total                                    229
=======================================  ========

At 5.025 GHz and 0.25 V that needs 1.81 mA peak, against an idle sink current of
1.97 mA at typical. At the slow corner the sinks carry 1.86 mA but the emitter
idles at only 0.16 V, which leaves the sink the least room, and the swing is
lowest there (338 mV peak differential in the block bench).

Nx=2 is a compromise. Nx=1 raises Vbe, which leaves less room for the sink at
the slow corner, and Nx=3 or more adds input capacitance to the tank and
ringing on a step. The followers present 6 to 7 fF to the tank with a slightly
negative conductance (``gin_ms``).

Ports
-----

=====  =========  ===========================================================
Port   Direction  Function
=====  =========  ===========================================================
VCC    supply     1.08 to 1.32 V, also the follower collectors
GND    supply
INP    input      tank collector C1, at VCC in DC
INN    input      tank collector C2, at VCC in DC
OUTP   output     AC coupled, biased by the receiver, 100 fF per side
OUTN   output     AC coupled, biased by the receiver, 100 fF per side
VBN    input      mirror gate from ilfd_bias
=====  =========  ===========================================================

Results
-------

Bench ``outbuf`` (``signoff sim signoff/ilfd.toml outbuf --corner CORNER``),
extracted block. Each input is driven through 200 ohm (the tank) by a 0.25 V sine
at 5.025 GHz centred on VCC, in antiphase. Each output is loaded by 100 fF to GND
and 5 kohm to a 1.0 V source that stands for the receiver's bias. VBN comes from
an extracted ilfd_bias fed by 100 uA.

==================  =======  =======  =======
Figure              slow     typical  fast
==================  =======  =======  =======
swing_mvpd          338      407      414
sink_ma             1.86     1.97     2.18
emitter_v (V)       0.156    0.323    0.498
out_dc_v (V)        1.00     1.00     1.00
cin_ff              7.3      6.4      5.8
gin_ms              -0.068   -0.073   -0.070
ring_pct            0.4      1.2      1.9
sink_cd_ff          104      98       94
==================  =======  =======  =======

``swing_mvpd`` is half the peak-to-peak of OUTP - OUTN over 4 to 8 ns, and
must be at least 200 mV at every corner. ``sink_ma`` is the idle current of one
side, from the transient before the step. ``cin_ff`` and ``gin_ms`` are the
input admittance at 5 GHz from an AC run at the idle point. ``ring_pct`` is the
overshoot after a 20 mV step (10 ps edge) on one input, and even at the fast
corner the output settles after a single small undershoot.

The extracted block keeps no name for the emitters, so the bench reads them
through ports and bench elements. ``ring_pct`` is read at the stepped instance's
output, through its coupling capacitor. That instance's receiver bias resistors
are 5 Mohm, so that the capacitor holds its charge over the 1 ns window, which
5 kohm would drain by about a fifth. ``emitter_v`` comes from a DC sweep of a
sink copy on the same VBN: the copy carries the sinks' idle current when its
drain sits at the emitter level. At typical that reads 0.3233 V, as the emitter
probe did on the schematic.

Bench ``outbuf_swing`` in the block's own configuration (``signoff run
signoff/ilfd_outbuf.toml``) holds the extracted block alone to the
specification's output swing. It drives the inputs from two parallel RLC tanks
at 5.025 GHz (233 ohm, 1.1 pF and the inductance that resonates with it), fed by
a differential current that gives 0.318 V peak a side. That is the smallest
collector swing of the divider locked, taken from the slow corner's lock at
9.80 GHz in the core's note (Vbc,pk of 0.445 V with the bases at VCC and n =
0.4). VBN comes from a unit mirror reference on 100 uA, and each output carries
100 fF and 5 kohm to 1.0 V.

==================  =======  =======  =======
Figure              slow     typical  fast
==================  =======  =======  =======
swing_mvpd          402      499      522
input_mvpd          645      647      647
==================  =======  =======  =======

Layout
------

The layout script ``layout/ilfd_outbuf.py`` places the kit's PCells and draws every
wire. ``make layout`` writes ``build/layout/ilfd_outbuf.gds``. The block is 53.0 x
44.0 um (2332 um2) and is laid out about a vertical axis. The INN and OUTN side is
drawn on the right and mirrored to the left for INP and OUTP, so the two sides
match in length, width, layers and crossings by construction.

.. image:: ../layout/ilfd_outbuf.png

The followers stand at the top, one on each side of the axis, and are flipped so
that the base faces the top edge. INP and INN rise on Metal3 straight from the
bases to their pins, 5 um each, to keep the tank's load small. Each collector
goes out on Metal3 to a VCC riser at the top edge, and one Metal4 bar joins the
two risers. That bar crosses each base riser once.

The sinks lie below, one 40-finger device a side with the drains bused on Metal2
along the top and the sources along the bottom. The emitter drops on Metal2
straight onto the drain bus. Both gates are contacted along their lower edge on
one Metal1 line, and VBN leaves it on Metal3 down the axis to the bottom edge,
between the two MIMs. A substrate tie runs under each sink, 1.3 um from its
diffusion, and a Metal2 band joins both ties to the sources at both ends of each
sink. The followers' diffusions lie within 11 um of the ties.

The coupling MIMs fill the lower part. At the outer edge a Metal2 to Metal5
stack takes the drain bus onto the bottom plate, and the top plate runs straight
down on TopMetal1 to the OUTP and OUTN pins on the bottom edge. VCC, INP and INN
enter at the top, and OUTP, VBN and OUTN leave at the bottom. GND is labelled on
the tie band at the right edge.

The table gives the wiring capacitance of each net, measured by ``signoff
extract signoff/ilfd.toml ilfd_outbuf``, as the sum of every capacitor in the
extracted netlist between that net and any other net. The estimates are the wire
loads that the schematic carried before the block was drawn, with the 8 fF MIM
bottom plate counted on the emitters.

==============  ==============  ===============
Net             Extracted (fF)  Estimate (fF)
==============  ==============  ===============
INP, INN        1.16            5
EP, EN          33.80           12
OUTP, OUTN      5.57            10
VBN             32.21           10
==============  ==============  ===============

The two sides agree to the last digit Magic prints. Of each emitter's 33.8 fF,
26.7 fF go to GND (the bottom plate's rim and the drain bus over the tie band),
3.3 fF to VBN, 1.9 fF to its own output across the MIM's edge, 0.9 fF to VCC and
0.4 fF to its own input. The 22 fF above the estimate fall on the sink's
falling edge, and the sizing table above counts them. VBN's 32 fF are mostly the gate line and the trunk over
the substrate, on a node held by 2 pF in the bias block.

With the bias block and the output buffer both extracted, the divider's function
bench at typical (``signoff sim signoff/ilfd.toml function --corner typical``)
locks with a drift of 0.066 deg, a swing of 528.6 mV and 8.62 mW of supply power.
The same bench with both blocks as schematics without wire loads gives 0.058 deg,
543.2 mV and 8.53 mW, so the extracted wiring costs about 15 mV of locked
swing. The startup bench at the slow corner (``signoff sim signoff/ilfd.toml
startup --corner slow``) reads 260.6 mV at 40 ns, against 258.7 mV with both
blocks as schematics with their estimated wire loads. The extracted followers
load each tank node with 1.2 fF of wiring, against the 5 fF estimate.
