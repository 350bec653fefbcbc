ilfd_outbuf
===========

The output buffer carries the tank's differential 5 GHz signal to the next CML
divider. Each side is an npn13G2 emitter follower (Nx=2) with its base on a tank
collector and its collector on VCC, and a 20-unit NMOS sink of about 2 mA on
VBN. A series MIM couples each emitter to its output pin.

Operation
---------

INP and INN sit at VCC in DC and swing about 0.25 V peak each, so the emitters
idle one Vbe below VCC. That is 0.32 V at typical and only 0.17 V at the slow
corner (``emitter_v`` below). The sinks are wide (w=160u) to carry their
current from such a low drain voltage, and they clip the bottom of the swing at
the slow corner.

The receiver is an npn CML pair that needs its base near 1.0 V, far above the
emitters, so the outputs are AC coupled and the receiver biases its own input.
Each coupling cap is a 23 x 23 um MIM (0.79 pF). Against the 100 fF receiver
input and 10 fF of wire it keeps 88% of the emitter swing. Its bottom plate
faces the emitter, where the plate's 8 fF to substrate costs no swing.

Sizing
------

On a falling edge the emitter load is discharged by the sink alone, so the sink
current must cover C w A. Each emitter carries:

=======================================  ========
Load                                     fF
=======================================  ========
Sink drain (``sink_cd_ff``, typical)     98
MIM bottom plate and wire                12
0.79 pF in series with 110 fF            97
Total                                    207
=======================================  ========

At 5.025 GHz and 0.25 V that needs 1.63 mA peak, against an idle sink current of
1.92 mA at typical. At the slow corner the mirror gives the sinks 21% less
(1.57 mA) and the emitter has only 0.17 V of room, so the negative half clips,
and the swing is still 344 mV peak differential.

Nx=2 is a compromise. Nx=1 raises Vbe, which leaves less room for the sink at
the slow corner, and Nx=3 or more adds input capacitance to the tank and
ringing on a step. The followers present about 10 fF to the tank with a slightly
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
schematic with estimated wire loads. Each input is driven through 200 ohm (the
tank) by a 0.25 V sine at 5.025 GHz centred on VCC, in antiphase. Each output is
loaded by 100 fF to GND and 5 kohm to a 1.0 V source that stands for the
receiver's bias. VBN comes from an ilfd_bias instance fed by 100 uA.

==================  =======  =======  =======
Figure              slow     typical  fast
==================  =======  =======  =======
swing_mvpd          344      406      413
sink_ma             1.57     1.92     2.29
emitter_v (V)       0.165    0.324    0.496
out_dc_v (V)        1.00     1.00     1.00
cin_ff              11.7     10.5     9.4
gin_ms              -0.065   -0.063   -0.059
ring_pct            0.4      1.4      2.5
sink_cd_ff          103      98       94
==================  =======  =======  =======

``swing_mvpd`` is half the peak-to-peak of OUTP - OUTN over 4 to 8 ns, and
must be at least 200 mV at every corner. ``sink_ma`` is the idle current of one
side, from the transient before the step. ``cin_ff`` and ``gin_ms`` are the
input admittance at 5 GHz from an AC run at the idle point. ``ring_pct`` is the
overshoot at the emitter after a 20 mV step (10 ps edge) on one input. Even at
the fast corner the emitter settles after a single small undershoot.
