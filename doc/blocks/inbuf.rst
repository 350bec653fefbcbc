ilfd_inbuf
==========

The input buffer ``ilfd_inbuf`` matches RFIN to 50 ohm and drives the tail gate of the core through
an emitter follower. The pad is modelled as 60 fF of ``cparasitic`` until it is drawn. A 46 ohm rppd
shunt from RFIN to GND sets the match and holds the pin at 0 V DC, so a DC-grounded source is safe.
A 96 fF MIM couples the pad to the base of an npn13G2 follower (Nx=1), which is biased from VCC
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
Cc (13 x 13 um, about 250 fF) in series with the tail's gate capacitance, which roughly halves the
swing again at the gate. At 0 dBm the follower slews on the falling edge, because the sink current
charges about 250 fF of load, so the gate amplitude at 0 dBm is only 2.4 to 2.8 times the one at
-10 dBm rather than 3.2 times. Cc is a placeholder here, and its final value is set in the core.

INJ idles at VCC minus Vbe minus the small drop across the base resistor. At the slow corner that
leaves only 0.13 V across the sink, which then sits in its knee and carries about 1.0 mA instead of
the 1.5 mA it would carry in saturation. The drive targets are still met at that corner. The bench
feeds VBN from a plain diode-connected unit, whereas ``ilfd_bias`` holds its reference drain near
the copies' level, so in the full divider the sink carries somewhat more than the table shows.

An emitter follower into a capacitive load can ring. The bench applies a 20 mV step with a 20 ps
edge behind 50 ohm and compares INJ against its plateau, which droops slowly because the step is
AC coupled through the MIM. A value of ``ring_pct`` at or below zero means that INJ never rises
above the plateau.

Testbench
---------

The ``inbuf`` bench loads INJ with a stand-in for the core: Cc as a 13 x 13 um MIM into the gate of
the tail device (w=160u l=0.2u ng=40), whose drain is held at VCC - 0.83 V, and a 3.9 kohm rppd
from VBN to the gate. Each copy of the block gets its own VBN from a diode-connected unit NMOS fed
with 100 uA from VCC. S11 comes from an AC run behind a 50 ohm port. The amplitudes are half the
peak-to-peak swing over 13 to 15 ns of a transient at 10.05 GHz, with 0.632 V (0 dBm) and 0.2 V
(-10 dBm) open-circuit behind 50 ohm. The idle current and INJ level are taken from the same
transient before the step.

Run it with ``signoff sim signoff/ilfd.toml inbuf --corner typical`` (or ``slow``, ``fast``).

Results
-------

All figures below are from the ``inbuf`` bench at the corner named in each column.

=========================== ======= ======= ======= ===================
Figure                      typical slow    fast    Target or budget
=========================== ======= ======= ======= ===================
s11_max_db (dB)             -17.97  -17.31  -17.47  -13 or better
cin_ff at 10.05 GHz (fF)    76.1    83.4    68.7    100 to 120 with pad
follower_ma (mA)            1.29    1.02    1.55    about 1.5
inj_dc_v (V)                0.285   0.130   0.457
inj_amp_0dbm_mv (mV)        147.8   124.3   166.0
gate_amp_0dbm_mv (mV)       72.5    63.2    77.3    50 to 100
gate_amp_m10dbm_mv (mV)     28.2    26.4    27.6    about 20 to 30
ring_pct (%)                -0.12   -0.24   0.05    no ringing
=========================== ======= ======= ======= ===================
