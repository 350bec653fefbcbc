ilfd_bias
=========

The bias block turns the 100 uA reference current into VBN, the gate voltage of
every NMOS current source in the divider, and it also makes VREF, the varactor
reference.

Mirror reference
----------------

IREF flows through a diode-connected unit (sg13_lv_nmos w=8u l=0.2u ng=2), and
every current source in the IP is a copy of that unit with more fingers:

=====================  =========  ==========
Copy                   Units      Current
=====================  =========  ==========
Core tail              15         1.5 mA
Input follower sink    15         1.5 mA
Output follower sinks  2 x 20     2 x 2.0 mA
=====================  =========  ==========

The copies do not sit at the reference's drain voltage. Their drains are the
emitters of npn followers or of the core pair, which idle near VCC - Vbe (about
0.18 V at the slow corner, 0.37 V at typical and 0.56 V at the fast corner). At
l=0.2u the unit's current moves by about 20% for 0.2 V of drain voltage, so the
reference drain must sit near the copies' level. A plain diode holds its drain
at VGS, which is highest at the slow corner, exactly where the copies sit
lowest.

We therefore put a second unit (Mshift) in series above the reference, with its
gate on the 3/4 VCC tap of the VREF divider (VR1). At the slow corner Mshift works
as a source follower and holds the reference drain (DREF) at 0.21 V, near the
copies' 0.18 V. At typical and at the fast corner its gate overdrive is larger,
so it falls into triode and DREF sits 0.15 V and 0.04 V below its gate (0.34 and
0.37 V). The gate draws no current, so this is still a plain mirror with no
amplifier and no start-up circuit, and Mshift is a unit so that it matches the
reference when drawn.

The copies' level follows VCC and Vbe, which the reference can only follow in
part. At each corner's own emitter level a copy carries 96.0 uA at the slow
corner, 102.0 uA at typical and 113.2 uA at the fast corner (table below), so
the error is -4% to +13%. The blocks that use VBN must be sized for it.

VBN leaves the block through a 0.55 kohm rppd into a 2 pF MIM. The filter
resistor carries no DC and sits outside the reference loop, so the cap adds no
pole to that loop. The cap shunts the 5 and 10 GHz that the large sinks couple
onto VBN through their Cgd.

Varactor reference
------------------

VREF comes from four equal rppd segments of 18.6 kohm between VCC and GND,
tapped at one quarter. Equal segments hold the ratio over the resistor corners,
so VREF is 0.25 VCC (0.30 V at 1.2 V). It feeds only the varactors' bias
resistors, and a 1 pF MIM holds it against the RF that leaks back through them.
Note that VREF follows the supply and is highest (0.33 V) at the fast corner,
where the varactor's forward limit at 85 C is tightest. The divider's own time
constant is about 13 ns, but in the whole divider VREF also feeds both varactor
arms through their 8 kohm resistors, and each arm hangs from a collector by its
2.6 pF series MIM. A fast supply ramp steps the collectors and couples that step
onto the arms, and their charge then drains into VREF, more slowly still while
the junctions are forward biased. VREF therefore settles far more slowly than
13 ns after a fast supply ramp, and the free-running frequency moves with it
until it has.

Ports
-----

=====  =========  ===========================================================
Port   Direction  Function
=====  =========  ===========================================================
VCC    supply     1.08 to 1.32 V
GND    supply
IREF   input      100 uA sunk into the block from a source referred to VCC
VBN    output     mirror gate for the tail and the follower sinks
VREF   output     varactor reference, 0.25 VCC, DC load no more than leakage
=====  =========  ===========================================================

Results
-------

Bench ``bias`` (``signoff sim signoff/ilfd.toml bias --corner CORNER``), extracted
block. The unit copies are held at fixed drain voltages by bench sources.
``unit_ua`` is at vdd - 0.83 V, an estimate of the emitter level. Every figure but
``dref_v`` is an average over 10 to 20 ns of a transient.

================  =======  =======  =======
Figure            slow     typical  fast
================  =======  =======  =======
vbn_v (V)         0.580    0.495    0.410
dref_v (V)        0.215    0.344    0.370
unit_ua           103.5    102.0    108.6
unit_ua_0v18      96.0     84.8     82.4
unit_ua_0v37      113.7    102.0    100.0
unit_ua_0v56      127.5    115.5    113.2
vref_v (V)        0.270    0.300    0.330
bias_ua           13.3     16.2     19.5
================  =======  =======  =======

``bias_ua`` is the block's own VCC current, without IREF. At each corner's own
emitter level the copies carry 96.0 uA (slow, 0.18 V), 102.0 uA (typical,
0.37 V) and 113.2 uA (fast, 0.56 V). Every figure agrees with the schematic run
to the last digit shown, because the block carries DC alone and its wiring adds
only a few fF.

The extracted block has no name for DREF, so the bench reads it from outside. A
unit copy with its gate on VBN carries exactly IREF when its drain sits at DREF,
and a DC sweep of that copy's drain gives ``dref_v`` where its current crosses
100 uA.

The block's own configuration (``signoff run signoff/ilfd_bias.toml``) holds it
to the specification's supply power limit of 12 mW, with IREF counted. Bench
``bias_power`` on the extracted block prints 0.122 mW (slow), 0.139 mW (typical)
and 0.158 mW (fast).

Layout
------

The layout script ``layout/ilfd_bias.py`` places the kit's PCells and draws every
wire. ``make layout`` writes ``build/layout/ilfd_bias.gds``. The block is 76.0 x
60.7 um (4613 um2), wider than the 60 um planned for it. The two MIMs alone need
66 um side by side (37 um for VBN and 26 um for VREF), and each divider segment
is a straight 72 um rppd, as the schematic gives it (no bends).

.. image:: ../layout/ilfd_bias.png

The MIMs fill the middle of the block, VBN's on the left and VREF's on the
right, with both bottom plates on GND and joined on Metal5. The four divider
segments lie above them, side by side at a 2.5 um pitch and all turned the same
way, so that they match in length, width, surroundings and current direction.
Their ends alternate, so VCC, VR2 and GND fall on the left and VR1 and VREF on
the right. VR1 runs down the right edge to the gate of Mshift.

Every pin is on the bottom edge, from left to right VCC, VBN, IREF, GND and VREF.
The mirror reference sits at the VBN pin, because VBN feeds the tail, which needs
the best match to it. Mref and Mshift stand side by side 6.5 um from the VBN pin,
with the filter resistor between. VBN leaves on TopMetal1 straight from the top
plate of its MIM, and VREF leaves the same way from its own. A single substrate
tie lies 2 um under the two units, which hold the block's only N+ areas.

The table gives the wiring capacitance of each net, measured by ``signoff
extract signoff/ilfd.toml ilfd_bias``. Each figure is the sum of every capacitor
in the extracted netlist between that net and any other net. The estimates are
the wire loads that the schematic carried before the block was drawn.

=====  ==============  ===============
Net    Extracted (fF)  Estimate (fF)
=====  ==============  ===============
IREF   4.8             20
VBN    11.4            40
VREF   12.3            20
DREF   3.1             2
VR1    8.4
=====  ==============  ===============

Of VBN's 11.4 fF, 10.0 fF go to GND, mostly the TopMetal1 lead over the bottom
plate's rim. Note that the 40 fF estimate also stood for VBN's run at the top
level to the tail and the follower sinks, which is not drawn yet and now carries
no load in the benches. That hardly matters on a node held by 2 pF. Each divider
segment's body carries about 12 fF to GND, which the extraction keeps on a node
of its own and which does not touch VREF's DC.
