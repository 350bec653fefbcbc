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
Core tail              14         1.4 mA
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

We therefore put a 1.2 kohm rppd (Rshift) between the gate and the drain of the
reference. IREF drops 0.12 V across it, and the drain (DREF) sits 0.12 V below
VBN, at 0.37 V at typical. The gate draws no current, so this is still a plain
mirror with no amplifier and no start-up circuit. A copy at 0.37 V then carries
99.7 uA at typical.

The copies' level follows VCC and Vbe, which the reference cannot follow without
an amplifier. A passive diode connection can also never put the drain above the
gate, so the fast corner, where the copies sit above VBN, keeps a positive error.
The remaining error is about -20% at the slow corner and +19% at the fast
corner, each at that corner's own emitter level (table below). The blocks that
use VBN must be sized for it. The output buffer, for example, keeps its swing
with sinks 21% low at the slow corner.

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
where the varactor's forward limit at 85 C is tightest. The divider's time
constant is about 13 ns, so VREF settles a few tens of ns after a supply ramp.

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

Bench ``bias`` (``signoff sim signoff/ilfd.toml bias --corner CORNER``), schematic
with estimated wire loads. The unit copies are held at fixed drain voltages by
bench sources. ``unit_ua`` is at vdd - 0.83 V, an estimate of the emitter level.
Every figure is an average over 10 to 20 ns of a transient.

================  =======  =======  =======
Figure            slow     typical  fast
================  =======  =======  =======
vbn_v (V)         0.566    0.493    0.415
dref_v (V)        0.435    0.373    0.306
unit_ua           86.5     99.7     114.1
unit_ua_0v18      80.2     82.9     86.8
unit_ua_0v37      95.5     99.7     105.3
unit_ua_0v56      108.0    113.0    118.9
vref_v (V)        0.270    0.300    0.330
bias_ua           13.3     16.2     19.5
================  =======  =======  =======

``bias_ua`` is the block's own VCC current, without IREF. At each corner's own
emitter level the copies carry 80.2 uA (slow, 0.18 V), 99.7 uA (typical,
0.37 V) and 118.9 uA (fast, 0.56 V).
