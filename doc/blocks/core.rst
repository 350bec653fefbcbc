ilfd_core
=========

The core is the divider's oscillator. A cross-coupled npn13G2 pair drives a
tank made of two lumped transformers, npn13G2 base-emitter varactors and a
four-bit switched MIM bank. An NMOS tail carries the input's 10 GHz component
into E, the pair's common emitter. The pair mixes that component down, and the
oscillation locks at exactly half the input frequency.

Pair and transformers
---------------------

Each transistor of the pair is split into two npn13G2 halves (Nx=2), Q1A and
Q1B on C1, Q2A and Q2B on C2, so that the layout can place them in common
centroid. Each collector feeds the primary of its transformer (Lp = 0.87 nH)
and the secondary (Ls = 0.2175 nH, k = 0.8) drives the opposite base. Both
centre taps sit at VCC. The base then swings n = k sqrt(Ls/Lp) = 0.4 times the
collector. The windings are the lumped transformer model, with Q = 10 at 5 GHz
in each winding at every corner, and they stay outside the drawn block.

With the bases at VCC in DC, a collector swing Ac gives a peak collector-emitter
voltage of (1 - n) Ac + Vbe and a peak forward base-collector voltage of
(1 + n) Ac. The turns ratio trades one against the other. At 0.4, Vce,pk
stays at or below 1.12 V locked at 0 dBm against the 1.5 V limit (band bench,
slow and fast, extracted).

The amplitude is current limited, Ac = (2/pi) Itail Rp. In the core block bench
at typical, 1.60 mA of tail gives 0.236 V, so Rp is about 233 ohm at 5.05 GHz.
The winding loss sets most of Rp. Its series resistance is fixed, so Rp grows
with the square of the frequency and the high bands swing more. At the fast
corner band 0 at VTUNE 1.2 V swings 0.378 V and band 15 at VTUNE 0 swings
0.224 V (core block bench, fast, extracted).

Lp was 0.95 nH until the extracted wiring put the tank 4.5% low (Design
failures, "Extracted tank ran 4.5% low").

Tail and injection
------------------

The tail MT is 15 units of the shared mirror (sg13_lv_nmos w=120u l=0.2u ng=30)
with its drain on E and its gate on G. Free-running, it carries what the mirror
gives at E's own level. E sits at 0.25, 0.43 and 0.62 V in the core block bench
(slow, typical, fast), and the tail carries 1.55, 1.60 and 1.75 mA there. Locked
at 0 dBm, the tail rectifies part of its gate swing and its mean current rises
to 1.84 to 1.85 mA at the slow corner, 1.90 mA at typical and 2.03 mA at the
fast corner (band bench, extracted).

Cc, a 410 fF MIM (15 x 18.2 um), couples INJ from the input follower to G, and
Rg (about 1.2 kohm of rppd) feeds VBN to G. Cc and the tail's own gate
capacitance divide INJ's swing, so the gate sees just under 0.1 V at 0 dBm (94.2 mV,
function bench, typical, all four blocks extracted). We sized it for the
specification's stretch lock range of 500 MHz. With 300 fF the gate saw 88.6 mV
and the lock range was 486.7 MHz once every block was drawn. A larger Cc drives
the tail further into rectification, so the power and the amplitude rise with
it. Rg(Cc + Cgg) is near 0.7 ns, so the gate settles soon after power-up. The
design failure notes give each step from the first 150 fF.

Varactors
---------

Each side carries twenty npn13G2 devices (Nx=10) used as base-emitter junctions
behind a 2.6 pF series MIM (42 x 42 um). The MIM is about four times the
junction, so it keeps most of the junction's tuning. The bases of one side sit on
VA1 (or VA2), which an 8 kohm rppd ties to VREF. Every emitter and collector sits
on the common node VT, which is fed from VTUNE through 2 kohm and held at AC
ground by a 1 pF MIM.

The junction bias is VREF - VTUNE. At VTUNE 0 the junctions are forward biased
by VREF (VCC/4, 0.27 to 0.33 V), and at VTUNE 1.2 V they are reverse biased by
up to 0.93 V. Raising VTUNE lowers the junction capacitance and raises the
frequency, by 2.4 to 3.2% over the whole range (band bench curves, slow and
fast, extracted). At the fast corner and VTUNE 0 the forty junctions draw 0.24
to 0.73 uA in all (core block bench, bands 15 and 0), which does not load the
tank.

The varactors keep their self-heating on, as the extraction gives them. The
section on convergence below shows that this changes no figure.

Switched bank
-------------

Four binary-weighted pairs of MIMs hang from C1 and C2, with 41, 82, 165 and
329 fF a side for bits 0 to 3. A differential NMOS switch (l=0.13u, w=12u to
96u) joins the two bottom plates of a bit, and a 20 kohm rppd holds each plate at
ground. The switch gate is fed from BANDn through 10 kohm. With BANDn at VCC the
bit puts its two MIMs in series across the tank. Each step of the code lowers the
frequency by 1.0 to 1.9%, against 2.4 to 3.2% of VTUNE range, so neighbouring
bands overlap (band bench curves, slow and fast, extracted).

Ports
-----

=====  =========  ================================================================
Port   Direction  Function
=====  =========  ================================================================
VCC    supply     1.08 to 1.32 V, transformer centre taps
GND    supply     ground and substrate
C1     tank       collectors of Q1, primary of one transformer, tank side 1
C2     tank       collectors of Q2, primary of the other transformer, tank side 2
B1     input      bases of Q1, from the secondary driven by C2
B2     input      bases of Q2, from the secondary driven by C1
E      output     common emitter and tail drain, a probe for Vce
INJ    input      input follower's emitter, into Cc
VBN    input      mirror gate from ilfd_bias
VTUNE  input      0 to 1.2 V, static
VREF   input      varactor reference, VCC/4 from ilfd_bias
BAND3  input      bank bit 3 (329 fF), 0 or VCC
BAND2  input      bank bit 2 (165 fF), 0 or VCC
BAND1  input      bank bit 1 (82 fF), 0 or VCC
BAND0  input      bank bit 0 (41 fF), 0 or VCC
=====  =========  ================================================================

Results
-------

Bench ``core`` (``signoff sim signoff/ilfd.toml core --corner CORNER``) runs the
core free with ideal bias. A unit reference with its drain shifter on 100 uA
makes VBN, VREF is VCC/4, INJ is held at VCC - 0.83 V and each collector carries
12 fF for the output followers. A 1 mA kick starts the oscillation. Figures are
taken over 10 to 12 ns, in band 8 at VTUNE 0.6 V, on the extracted core.

==================  =======  =======  =======
Figure              slow     typical  fast
==================  =======  =======  =======
f_ghz               4.831    5.048    5.297
ac_v (V)            0.206    0.236    0.286
vce_pk (V)          1.006    0.975    0.947
vbc_pk (V)          0.294    0.337    0.408
e_v (V)             0.251    0.426    0.616
tail_ma             1.55     1.60     1.75
varactor_ua         0.013    0.045    0.064
==================  =======  =======  =======

The corners move band 8 from 4.83 to 5.30 GHz, so each corner uses its own band.
The band bench locks 9.80, 10.05 and 10.30 GHz in bands 7, 5 and 4 at the slow
corner and in bands 15, 12 and 10 at the fast corner. Over all bands and VTUNE
the fast corner runs free from 4.777 GHz (band 15, VTUNE 0) to 6.038 GHz (band 0,
VTUNE 1.2 V, core block bench, fast).

Layout
------

The layout script ``layout/ilfd_core.py`` places the kit's PCells and draws every
wire. ``make layout`` writes ``build/layout/ilfd_core.gds``. The block is
262.8 x 140 um (36792 um2) and is laid out about a vertical axis.

The four halves of the pair sit at the centre as a cross-quad, Q1A and Q2A over
Q2B and Q1B. The centroids of Q1 and Q2 then coincide, and the axis maps Q1
onto Q2, which a single row cannot do. The lower row is flipped, so the
collectors face out and the bases face the channel between the rows. The upper
collectors rise straight to the C1 and C2 pins on TopMetal1. The lower ones drop
to two Metal4 tracks that run out to the collector trunks, and each drop crosses
the other net's track once. The base tracks run on Metal2 in the channel. Each
base net has one riser that crosses the other's track, and the trunks are padded
to the same length, so B1 and B2 differ only in which track they use.

E runs on Metal3 down the axis to the drain bus of the tail, a single 30-finger
device under the pair. Cc sits below the tail with INJ coming straight up on
TopMetal1 to its top plate, and Rg sits beside it on the way from VBN.

The tank is mirrored left (C1) and right (C2). The collector trunks run on
TopMetal1 down the inner edge of each half and pick up the series MIM and the
bank MIMs of their side. The varactors stand in two columns of ten a side, with
VA and VT each tapped only under its own column line. Running the VA and VT
strips side by side along every device would add about 120 fF across the
varactor. One Metal4 bus joins VT under both arrays. The bank switches sit on
the axis between their two MIMs, and the plate and gate resistors stand in a row
below the bank.

The transformer terminals are pins on the top edge in the order of the lumped
model, with C1 and B2 on the left, VCC in the middle and B1 and C2 on the right.
BAND3 to BAND0, GND, VBN, INJ, VREF and VTUNE enter at the bottom edge. E is
labelled on its trunk so that the benches can probe Vce. Substrate ties stand
beside each varactor column, beside the pair and the tail, and under each bank
switch.

The table gives the wiring capacitance of each net, measured by ``signoff
extract signoff/ilfd.toml ilfd_core``. Each figure is the sum of every capacitor
in the extracted netlist between that net and any other net. The estimates are
the wire loads that the schematic carried before the core was drawn.

=====================  ==============  ===============
Net                    Extracted (fF)  Estimate (fF)
=====================  ==============  ===============
C1                     35.50           20
C2                     35.60           20
B1                     5.68            5
B2                     5.84            5
E                      29.02           10
G (tail gate)          20.57           5
VA1                    108.51          15
VA2                    108.51          15
VT                     256.85          10
=====================  ==============  ===============

C1 and C2 agree within 0.10 fF and B1 and B2 within 0.16 fF, so the tank
offset from the wiring is small. Of C1's 35.4 fF, 22.0 fF go to GND, 4.5 fF to
VA1 (across the series MIM), 3.7 fF to the bank plates, 2.6 fF to E and 1.5 fF
to C2. VA1 and VA2 carry 53.2 fF each to VT, which sits across the junctions and
costs tuning range, and 50.3 fF each to GND, because the plate wires run the
length of two columns over the ground bus. Of VT's 257 fF, 141 fF go to GND,
which does no harm on a node held by 1 pF. E's 29 fF are mostly its Metal3
trunk over the substrate (17.8 fF to GND).

Closing checks
--------------

The checks below were run on the extracted core unless a run is named
schematic. The soft-saturation table comes from the sign-off run with all four
blocks drawn, and the others from runs made while the other three blocks were
still schematics, before Cc was raised to 410 fF.

Soft saturation
~~~~~~~~~~~~~~~

The bases sit at VCC, so the base-collector junction is forward biased for part
of each cycle (Vbc,pk up to 0.55 V at the slow corner and 0.59 V at the fast corner,
band bench, extracted). What matters is whether it conducts. The band bench
judges that from the pair's own mean currents, which the windings carry, in each
of its three lock runs at 0 dBm. It prints two figures.

- ``ib_excess_pct``: the mean base current against the mean collector current
  divided by the DC beta of one half at that mean current and the run's mean Vce.
- ``ib_saturation_pct``: the mean base current against the base current that the
  same Vbe waveforms draw with Vbc held at zero. That reference comes from a DC
  sweep of one half without self-heating, read along both sides' Vbe with one
  offset of Vbe that gives the run's own mean collector current. The offset
  stands for the devices' self-heating, which moves the base current by about 15%
  per kelvin at a fixed Vbe.

=================  =========  ==========  ==========  =============  ================
Corner and input   VTUNE (V)  Vbc,pk (V)  Vce,pk (V)  ib_excess (%)  ib_saturation (%)
=================  =========  ==========  ==========  =============  ================
slow, 9.80 GHz     0.533      0.494       1.123       7.71           0.94
slow, 10.05 GHz    0.388      0.524       1.136       7.75           0.87
slow, 10.30 GHz    0.896      0.550       1.147       7.77           0.76
fast, 9.80 GHz     0.916      0.550       1.031       11.43          -1.90
fast, 10.05 GHz    0.471      0.569       1.040       12.45          -1.12
fast, 10.30 GHz    0.464      0.587       1.049       14.09          0.21
=================  =========  ==========  ==========  =============  ================

The percentages come from the band bench at the slow and the fast corner, the
hottest of the three, in the sign-off run that the README's results section
names (all four blocks extracted). Vbc,pk and Vce,pk per run were read from the
same runs' waveforms. ``ib_excess`` reads 7 to 14% although nothing conducts.
Each half carries its current in pulses that peak near 1.7 mA around a mean
near 0.5 mA, and beta falls from about 1050 at 0.1 mA to 930 at 1.3 mA at the
fast corner, so the mean base current lies above the mean collector current
over beta at that mean. ``ib_saturation`` takes the pulses into account and
stays within 2% at both corners. At the fast corner it rises from -1.90 to
+0.21% as Vbc,pk rises by 37 mV, so in the 10.30 GHz run the base-collector
junction may carry a few tenths of a percent of the base current. A DC grid of
one half (Vbe against Vbc), run once outside the benches along the waveforms of
the earlier 150 fF injection, put that forward current at 0.06% of the base
current at the slow corner and 0.37% in the fast 10.30 GHz run. The pair
therefore stays at most in soft saturation, at both corners, and the 0.4 V bound
on Vbc,pk is no longer used.

Off bank bits
~~~~~~~~~~~~~

At the fast corner in band 12 (bits 3 and 2 on), the plates of the off bits 1
and 0 swing around their 0 V bias and take the switches' drain junctions below
ground. We compared three versions of the core in a copy of the core block bench
(20 ns, figures over 16 to 20 ns, VTUNE 0.4621 V, the band bench's choice for
10.05 GHz at the fast corner). In the first the off plates are held at 0 V as
drawn. In the second their resistors go to VCC and the switches stay. In the
third the off bits' switches are also removed. An AC run of the same decks with
the tail off gives the differential impedance across C1 and C2.

The schematic runs at 5.26 GHz in band 12, because it carries no wiring and Lp
was lowered for the extracted tank. The same edits were therefore also applied
to the extracted netlist, which runs at 5.02 GHz.

===============================  =============  =============  ================
Figure                           plates at 0 V  plates at VCC  switches removed
===============================  =============  =============  ================
Schematic, f (GHz)               5.2624         5.2725         5.3115
Schematic, peak differential mV  532.3          536.1          537.8
Schematic, tail mA               1.747          1.750          1.743
Schematic, AC Rp (diff., ohm)    497.1          497.7          499.0
Schematic, AC f0 (GHz)           5.2595         5.2693         5.3082
Schematic, AC Q                  8.61           8.60           8.56
Extracted, f (GHz)               5.0209         5.0260         5.0523
Extracted, peak differential mV  500.8          502.0          504.0
Extracted, tail mA               1.745          1.746          1.747
Extracted, AC Rp (diff., ohm)    468.1          468.5          469.9
Extracted, AC f0 (GHz)           5.0129         5.0179         5.0440
Extracted, AC Q                  8.50           8.50           8.48
===============================  =============  =============  ================

Free-running, the off plate of bit 1 swings from -0.229 to +0.202 V on the
schematic and from -0.180 to +0.164 V extracted, and its mean stays within 1 mV
of zero, so the drain junctions do not rectify. The off switch's gate rises at
most 0.21 V (schematic) and 0.17 V (extracted) above its lower plate. We also ran the band
bench's own lock run (10.05 GHz, 0 dBm, band 12, fast, extracted) with the off
plates at 0 V and at VCC. The plate then swings from -0.279 to +0.239 V, and
biasing it high raises the output swing from 553.6 to 557.5 mV (drift 0.025 and
0.026 deg).

The off plates at 0 V cost 0.1% of the small-signal Rp and 0.25 to 0.7% of the
swing, and they lower the band by 5 to 10 MHz (0.1 to 0.2%, a tenth to a fifth
of a band step), which the calibration absorbs. The switches' own off capacitance
costs 26 to 39 MHz more, as a fixed capacitance and not as a loss. The off
plates therefore stay at 0 V.

Start-up
~~~~~~~~

The startup bench ramps the supply from zero in 1 ns with no input, in band 8 at
VTUNE 0.6 V, and reads the output swing 40 ns later. A copy of the deck runs to
61 ns and also reads the swing at 60 ns. The guard load adds 40 fF of
``cparasitic`` on C1 and on C2 and 10 fF on B1 and on B2. The schematic no longer
carries wire loads, so the guarded schematic stands close to the extracted tank.

======================================  ==========  ==========
Run, slow corner                        40 ns (mV)  60 ns (mV)
======================================  ==========  ==========
startup bench, extracted                258.7
startup copy to 61 ns, extracted        258.7       269.2
startup copy to 61 ns, schematic        272.1       282.3
guarded copy to 61 ns, schematic        267.1       277.2
======================================  ==========  ==========

The extracted core reaches 258.7 mV at 40 ns against the row's 200 mV, and
the guarded schematic 267.1 mV. Both are above 242 mV, the swing at 60 ns
that the schematic reached with estimated wire loads and a 14-unit tail
(startup deck, slow, before the core was drawn). The swing still grows by
about 10 mV between 40 and 60 ns in every run. The guard costs 5 mV.

The slow corner's tail current comes from the bias block. Bench ``bias``
(schematic) holds unit copies of the mirror at fixed drain voltages.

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

``unit_ua`` is at vdd - 0.83 V. At each corner's own emitter level the copies
carry 96.0 uA (slow, 0.18 V), 102.0 uA (typical, 0.37 V) and 113.2 uA (fast,
0.56 V), so the tail's 15 units are set near 1.44, 1.53 and 1.70 mA.

Convergence
~~~~~~~~~~~

The extracted netlist rebuilds every npn13G2 with nx alone, so the forty
varactors run with self-heating on. Every run in this note converged. Every
run with self-heating npn13G2 devices that starts at full supply printed "The
temperature limiting function received NaN" once at its operating point and then
converged by dynamic gmin stepping. No run needed source stepping, and no
transient stopped on a time step. The start-up decks, which begin at zero supply,
converged directly.

==========================================================  =====  ==================
Runs                                                        Count  Result
==========================================================  =====  ==================
band bench, slow (free runs, lock runs, beta sweep)         26     converged
band bench, fast (free runs, lock runs, beta sweep)         25     converged
core block bench, fast, band 10, VTUNE 0                    1      converged
core block bench, fast, bands 0 and 15, VTUNE 0 and 1.2 V   4      converged
core block bench, band 8, VTUNE 0.6 V, three corners        3      converged
off-bit decks and the selft=0 check, fast                   15     converged
startup bench and its copies, slow                          4      converged
bias block bench, three corners                             3      converged
DC grids of one pair half, slow and fast                    2      converged
==========================================================  =====  ==================

The core block bench runs with ``--at`` (for example ``signoff sim
signoff/ilfd.toml core --corner fast --at b1=1 --at vtune=0`` for band 10). The
NaN message does not come from the varactors. It also appears with ``selft=0``
on all forty of them (schematic, fast, band 12), where frequency, amplitude and
tail current agree with the run with self-heating to six digits, and in the beta
sweep, which holds three pair devices alone.

=============================  ========  =========  =========  ==========
Core block bench, fast         f_ghz     ac_v (V)   tail_ma    varactor_ua
=============================  ========  =========  =========  ==========
band 10, VTUNE 0               5.046     0.257      1.749      0.324
band 0, VTUNE 0                5.789     0.354      1.769      0.731
band 0, VTUNE 1.2 V            6.038     0.378      1.776      0.043
band 15, VTUNE 0               4.777     0.224      1.736      0.238
band 15, VTUNE 1.2 V           4.910     0.237      1.736      0.029
=============================  ========  =========  =========  ==========
