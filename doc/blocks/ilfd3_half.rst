ilfd3_half
==========

The half is one of the two oscillators of the divide-by-three variant. It keeps
the divider core's technique: a cross-coupled npn13G2 pair on two lumped
transformers, npn13G2 base-emitter varactors behind series MIMs, a four-bit MIM
bank and an NMOS tail from the shared mirror. The input reaches the pair's bases
through the cold ends of the two secondaries, in antiphase, and the pair mixes
it with its own switching to lock at one third of the input. A coupling pair
driven from the other half's bases holds the two halves in quadrature. The
variant places the half twice, as I and Q.

The block is now drawn (see Layout), and its own configuration
``signoff/ilfd3_half.toml`` signs off its DRC, LVS and free-running span. Every
figure outside the Layout section comes from ``signoff sim signoff/ilfd3.toml
BENCH`` on the schematic as it stood before the drawing, with its estimated
wire loads, and with the configuration's extracted ``ilfd_bias`` where a bench
uses it, unless a run is named a scratch copy. Figures marked "first cut" were taken
with the earlier injection devices QI1 and QI2 and have not been run again. The
tank shunt and the 23-unit tail are the latest change. Figures taken with them
are marked so, and the others were taken before it (20-unit tail, no shunt) and
have not been run again. The CI run of 2026-12-25 15:26 ran every row of the
variant on the half as committed.

Pair, tank and tail
-------------------

The pair is four npn13G2 halves (Nx=2) for the common centroid, as in the
divider core. Each collector feeds a transformer primary (Lp = 1.87 nH) whose
secondary (Ls = 0.4675 nH) drives the opposite base, so the bases swing n = 0.4
times the collectors. The windings are the divider's transformer model and stay
outside the block, four instances for the two halves. The secondaries' cold
ends come back into the half as COLD1 and COLD2 (see Injection).

The tank is the divider core's varactors and bank (twenty Nx=10 junctions a
side, bits of 41 to 329 fF a side), with the varactors behind 1.2 pF instead of
the core's 2.6 pF and a fixed 214 fF MIM from each collector to ground. The
smaller series MIM passes about 58% of the junctions' draw to the tank, so the
mismatch samples hold quadrature on the extracted halves (see Varactors). With
the drawn halves band 8 at VTUNE 0.6 V runs free at 3.3374 GHz (mismatch bench,
typical, extracted). On the schematic the fixed MIMs were 53 fF behind 2.6 pF,
which put band 8 at 3.349 GHz in the half bench (3.352 GHz before the shunt). With the first cut's 87 fF the new
injection network ran at 3.301 GHz, because the cold ends' impedance at f0 sits
in series with the bases (Design failures, "Base injection pulled the half
low").

The transformer winding alone would leave Rp near 290 ohm a side and a loaded Q
near 7. A 4 kohm rppd (XRSH, w=0.5u l=7.7u) across C1 and C2 brings the
differential Rp from about 580 to 507 ohm, so the loaded Q falls by about 13%,
to near 6. The lock range at a given K goes as 1/Q, and K itself cannot grow
past the bound that start-up sets (see Injection, "Lock range against
start-up"). The shunt is the half's only deliberate loss.

The core tail MT is 23 mirror units (sg13_lv_nmos w=184u l=0.2u ng=46). It was
raised from 20 units to give back the swing that the shunt takes, and the pair
carries about 2.47 mA locked at typical (lock bench). MT is fed from VBN
through about 1 kohm so that E's 2 f0 stays off the shared VBN line. With the
shunt the collectors swing about 0.43 V a side free-running at typical (858 and
863 mV peak differential, against 866 and 871 mV with 20 units and no shunt),
so the base swing and the start-up margin stay where they were. Vce,pk is
1.140 V and Vbc,pk 0.583 V (half bench, typical, band 8, VTUNE 0.6 V, input
path idle).

Varactors
---------

Each side's varactor is twenty npn13G2 Nx=10 base-emitter junctions in
parallel, their bases on VA1 (or VA2) behind the 1.2 pF series MIM and 8 kohm
to VREF, their emitters and collectors on the common point VT, as in the divider
core. The kit draws every npn13G2 instance's area, and with it every
capacitance, with a 10% sigma whatever its Nx. A side of n instances therefore
spreads by about 10%/sqrt(n), and the number of instances, not their size, sets
how far two tanks differ. The varactors carry most of this draw, and the
difference between the two halves' own frequencies sets the quadrature error of
the mismatch samples (see Mismatch samples).

Finer arrays with the same emitter area were tried. Each side with 96 Nx=2
junctions (192 emitters, an 8 by 12 array, with the fixed MIM at 60 fF) spreads
by 1.0% instead of 2.2%, and every mismatch sample then locks within 3.53
degrees of quadrature. It keeps the tuning: band 8 at VTUNE 0.6 V runs at
3.354 GHz at typical, band 0 at 1.2 V reaches 3.729 GHz at the slow corner and
band 15 at 0 V 3.155 GHz at the fast corner (half bench, scratch copy), and the
startup bench at the slow corner reads 359.0 mV. It costs simulation time,
though. Each half then holds 198 npn13G2 instances instead of 46, and the
function bench took 363 CPU seconds a run against 98 with twenty Nx=10 (nominal
run and eight samples, typical), 3.7 times as much. Every run of the whole
variant grows by about as much, which would take the variant's share of the CI
run from about 120 to about 450 CPU-minutes and its band runs near their
time-outs. The half therefore keeps twenty Nx=10 (Design failures, "Fifty Nx=4
varactors" and "96 Nx=2 varactors ran high on 53 fF").

Once the halves were drawn the samples drew new values, and two of them stood
6.4 and 5.7 degrees from quadrature. Because every junction's area is drawn
with the same sigma, only the share of the junctions that reaches the tank can
lower the spread at a given number of instances. Behind 1.2 pF instead of
2.6 pF a change in the junctions reaches the tank at about 58% of its former
weight, and so do VTUNE's tuning and the draw. VTUNE then spans 71 MHz in
band 0 at typical against 126 MHz, still 1.5 times the mean band step of
45 MHz (span bench, typical, scratch copies), and the samples lock within 3.52
degrees (function bench, typical, extracted). The fixed MIMs went from 53 to
214 fF to keep band 8 in place (Design failures, "Mismatch samples off
quadrature on the extracted variant").

Injection
---------

Each secondary's cold end, which was tied to VCC, is held at VCC through
500 ohm of rppd and driven from the split through a 1 pF MIM. INJP drives
COLD1, the cold end of the secondary that feeds B1, and INJN drives COLD2. Note
the sign: the secondary driven from C1 feeds B2, so INJP acts on the Q1 side
(collector C1), as it did through QI1 in the first cut. The pair then sees the
input at 3 f0 on top of its own base swing at f0. While it switches, the input
moves the edges of its square-wave current, and the current at f0 that this
adds is about v/Vb of the pair's fundamental (design review, VR9). The input
costs the half no current of its own. QI1, QI2, their bias resistors and the
offset unit are gone.

=====  ==========================  ====================================================
Part   Size                        Why
=====  ==========================  ====================================================
XRK1   rppd w=1u l=1.9u, 500 ohm   holds the cold end at VCC, and with 1 kohm or more
                                   the halves did not start from rest at 0 dBm
XCK1   cap_cmim 25.8 um, 1 pF      locks wider than 0.5 pF, and 2 pF is no wider
=====  ==========================  ====================================================

XRK2 and XCK2 match them on COLD2.

Comparison of the schemes
~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``feasibility`` runs one half without coupling: the pair, the 20-unit
tail, the divider's transformer model at 2 nH and a fixed 27 x 27 um MIM a side
in place of the varactors and the bank, with 12 fF a side for the output
followers. Deck parameter ``base`` selects the scheme. With ``base=0`` the
cold ends sit on VCC and the input goes to QI1 and QI2 through 200 fF, with
their offset rppd (``loff``, 1.28 um for the first cut's 25 mV). With
``base=1`` the input goes to the cold ends through ``wcold`` of MIM, each held at
VCC through ``lcold`` of rppd (w=0.5u). Two ideal sources drive in antiphase,
each behind ``rsrc``, which we set to 250 ohm to stand for the split's output.
The defaults are the half's own cold end (500 ohm, 1 pF) and 0.1 V behind 250
ohm. Three more parameters serve the lock range runs (see "Lock range against
start-up"): ``lsec`` is the secondary inductance (0.5 nH), ``iref`` the
reference current that sets the tail (100 uA for 20 units) and ``rshunt`` a
resistor across the tank (none at 0). The half as it now stands corresponds
to ``--at iref=115u --at rshunt=4k``, and the table below was made with the
defaults. Every run starts from its operating point with the input present and no
kick, runs 40 ns and is judged with the lock rule (5 degrees over the last 20
ns) against one third of the input. We bisected each edge to 5 to 10 MHz at
typical. The drive is the input's amplitude at the injection point (the QI1 base
or COLD1), the supply current holds the half and its bias reference, and the
drive power is what the two sources deliver, all read at 9.86 GHz or the nearest
locked input.

============================  ===========  =================  ======  =========  ======  ======
Scheme                        Source       Locked (GHz)       Range   Drive      Supply  Drive
                                                              (MHz)   (mV)       (mA)    (uW)
============================  ===========  =================  ======  =========  ======  ======
QI1, QI2, 25 mV offset        0.1 V, 250   9.935 to 10.090    155     89         2.42    3.1
QI1, QI2, 25 mV offset        0.2 V, 0     9.955 only         < 105   190        2.39    10.3
cold ends, 500 ohm, 1 pF      0.1 V, 250   9.780 to 10.110    330     67         2.27    13.3
cold ends, 2 kohm, 0.5 pF     0.1 V, 250   9.750 to 10.105    355     81         2.27    7.4
cold ends, 2 kohm, 1 pF       0.1 V, 250   9.750 to 10.105    355     82         2.28    7.6
cold ends, 1 kohm, 0.5 pF     0.1 V, 250   9.760 to 10.110    350     75         2.27    9.8
cold ends, 3 kohm, 0.5 pF     0.1 V, 250   9.760 to 10.100    >= 340  83         2.27    6.6
cold ends, 2 kohm, 0.5 pF     0.05 V, 0    9.930 to 10.190    260     48         2.26    1.4
cold ends, 2 kohm, 0.5 pF     0.1 V, 0     no oscillation     --      96         2.21    6.8
cold ends, 2 kohm, 0.5 pF     0.2 V, 250   no oscillation     --      161        2.28    31
============================  ===========  =================  ======  =========  ======  ======

The first unlocked inputs lie 5 to 10 MHz outside every range, except on the
3 kohm row, whose upper edge lies between 10.100 and 10.145 GHz, and the second
row, which did not lock at 9.95 or 10.055 GHz. With 0.2 V the first cut's
offset lets QI1 and QI2 take most of the tail, and the half swings only 230 to
310 mV. Base injection also saves the offset unit's 0.15 mA a half.

At the split's level base injection more than doubles the range. The cold-end
resistor and MIM matter little in this bench, but too much drive stops the
oscillation altogether. With about 0.1 V or more on the cold ends and no source
resistance, the input switches the pair at 3 f0 before any f0 builds up, and the
half never starts, not even with a 100 uA kick. Free-running (``--at amp=0
--at kick=100u``) the half runs at 3.355 GHz with 816 mV peak differential with
``base=1`` (2 kohm, 0.5 pF) and at 3.348 GHz with 822 mV with ``base=0`` and a
65 mV offset (``loff=3.1u``).

Behind the real input path
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the half bench (below) the two halves take their drive from ``ilfd3_inbuf``
and ``ilfd3_split`` at 0 dBm and start from rest (``--at rfon=1 --at seed=0``).
There the margin against that stall is smaller than in the feasibility bench,
presumably because the varactors load the tank and the cold end's impedance at f0 sits in
series with the bases. With 2 kohm and 0.5 pF the halves stayed at rest at
10.05 GHz, even with the seed bursts, with 80 mV at 3 f0 on the cold ends. With
1 kohm they stayed at rest too (78 mV). With 500 ohm they start and lock, with about
75 mV at 3 f0 on the cold ends. The lock range of the two halves then depends on
the MIM:

===============  ==========================  =========================
Cold end         Locked (GHz)                Not locked (GHz)
===============  ==========================  =========================
500 ohm, 0.5 pF  9.95, 10.05, 10.175, 10.19  9.85, 9.90, 10.20 (12.6 deg)
500 ohm, 1 pF    9.925 (3.3 deg), 10.20      9.90, 10.25
500 ohm, 2 pF    --                          9.90, 10.25
700 ohm, 1 pF    --                          9.90, 10.25
===============  ==========================  =========================

Drift is given where it lies within a few degrees of the rule. With 2 pF and
with 700 ohm the drift at 9.90 GHz was 118 and 238 degrees, against 124 degrees
with 1 pF, so neither widens the range. Both started from rest. We kept 500 ohm
and 1 pF.

Lock range of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~

Before the tank shunt, with a 20-unit tail, the lockrange bench bracketed the
range of the whole variant to 10 MHz, with the input path as committed and the
output buffers in place (``signoff sim signoff/ilfd3.toml lockrange --corner
typical``, band 8, VTUNE 0.6 V, 0 dBm). The variant free-ran at 3.3430 GHz
there, and every run starts from rest with the input present. These figures
have not been run again with the shunt.

=============  ======  ===============  ================
Input (GHz)    Locked  Drift (deg)      Drift before
=============  ======  ===============  ================
9.869          no      144.3            207.2
9.879          yes     0.006            0.884
9.889          yes     0.005            0.088
9.959          yes     0.006            0.129
10.099         yes     0.009            0.259
10.169         yes     0.007            0.174
10.179         yes     0.020            0.494
10.189         no      119.1            118.9
=============  ======  ===============  ================

The variant locked from 9.879 to 10.179 GHz, 300 MHz, against 151.25 MHz for the
first cut in the same bench. The range was centred on three times the
free-running frequency (10.029 GHz). The lock bench then found 9.874 and
10.184 GHz unlocked as well (drift 122 and 115 degrees), so the edges lay within
5 MHz of the last locked inputs and the stretch of 300 MHz was met with nothing
to spare.

Lock range against start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

From rest the bases carry only the input, which switches the pair at 3 f0
before any f0 has built up. A pair switched by a drive v at its bases has a mean
transconductance at f0 of about 4 Vt/(pi v) of its small-signal value, so the
loop gain at f0 comes to about Vb/(2 v), where Vb is the base swing that the
half reaches once running. K is about v/Vb (design review, VR9), so a half that
must start from rest cannot have K much above 0.5. The cold end as committed
(500 ohm, 1 pF, about 75 mV at 3 f0) already sits near that bound, which is why
1 kohm or more stalled the start.

The turns ratio, the tail and the cold-end resistor all move v and Vb together
against this bound, so none of them widens the range by itself. What is left is
the loaded Q (see "Pair, tank and tail"). We load the tank with 4 kohm across C1
and C2 and raise the tail from 20 to 23 units, so that the swing, Vb and the
start margin stay where they were and only Q falls. Each step further down in Q
needs a larger tail, so the 20 mW supply row sets how far this goes.

The table lists every attempt at typical and 0 dBm. The feasibility runs
bisect each edge to 10 MHz (``signoff sim signoff/ilfd3.toml feasibility
--corner typical --at lsec=... --at iref=... --at rshunt=...``), with the
reference current standing for the tail (100 uA is 20 units). The lock runs are
the whole variant from rest at band 8 and VTUNE 0.6 V (``ILFD_FIN=...
ILFD_PIN=0 ILFD_VTUNE=0.6 ILFD_BAND=8 signoff sim signoff/ilfd3.toml lock
--corner typical``), on scratch copies of the schematic with the change in
place.

==============================  ===========  ========================  ======
Change                          Bench        Locked (GHz)              Range
                                                                       (MHz)
==============================  ===========  ========================  ======
none                            feasibility  9.776 to 10.113           338
secondaries 0.35 nH (n 0.33)    feasibility  9.769 to 10.107           338
secondaries 0.25 nH (n 0.28)    feasibility  did not start             --
tail 16 units                   feasibility  9.791 to 10.120           328
tail 24 units                   feasibility  9.795 to 10.092           297
4 kohm shunt, tail 23 units     feasibility  9.742 to 10.136           394
2.5 kohm shunt, tail 26 units   feasibility  9.730 to 10.142           412
none                            lockrange    9.879 to 10.179           300
secondaries 0.35 nH             lock         no start at 9.85, 10.25   --
secondaries 0.42 nH (n 0.37)    lock         no lock at 9.85, 10.21    --
4 kohm shunt, tail 23 units     lock         9.86 to 10.19             330
2.6 kohm shunt, tail 25 units   lock         9.84 to 10.20             360
==============================  ===========  ========================  ======

The first unlocked feasibility inputs lie within 10 MHz of each edge, and the
lockrange row is the earlier run above. At 0.42 nH the variant started so late
at 9.85 GHz that it swung only 194 mV at the end of the run. The shunt widens
the range of one half by 56 MHz and that of the whole variant by 30 MHz. The
lock runs of the half as it now stands read:

=============  ======  ====================  =========  ================  ======
Input (GHz)    Locked  Drift I, Q (deg)      tau (ns)   Quadrature error  Power
                                                        (deg)             (mW)
=============  ======  ====================  =========  ================  ======
9.85           no      8.32, 3.88            20.0       7.89              19.32
9.86           yes     0.085, 0.105          1.96       3.10              19.34
10.17          yes     0.082, 0.072          1.16       1.44              19.31
10.19          yes     4.20, 3.72            --         1.85              19.31
10.20          no      116.7, 117.1          8.15       13.44             19.30
=============  ======  ====================  =========  ================  ======

At 10.19 GHz both outputs lie within the 5 degree rule but still pull in at the
end of the run, and the post script read no time constant. The variant
therefore locks from 9.86 to 10.19 GHz, 330 MHz at 10 MHz resolution,
30 MHz above the stretch of 300 MHz. Near the edges the two halves stand up to
3.1 degrees from quadrature. With the start bound on K, the range is now
limited by the 20 mW supply row, since a lower Q needs a larger tail to keep Vb.

A 2.6 kohm shunt (w=0.5u l=5.0u) with a 25-unit tail went further. It locked at
9.84, 9.85 and 10.20 GHz but not at 9.83 or 10.21 GHz, 360 MHz, with 3.4
degrees of quadrature error at 9.84 GHz. The function bench then read 19.86 mW
against the 20 mW row (0.080 degrees of drift, 0.54 degrees of quadrature
error), which leaves no room for a larger coupling tail or for the spread of
the drawn mirror, so we kept 4 kohm and 23 units at 19.36 mW. The aim of
500 MHz, the whole input band at one VTUNE, is not within reach of this scheme
at 20 mW.

Earlier lock bench runs at 0 dBm with 0.5 pF on the cold ends (``ILFD_FIN=...
ILFD_PIN=0 ILFD_VTUNE=0.6 ILFD_BAND=... signoff sim signoff/ilfd3.toml lock``)
read:

- typical, band 8, 10.05 GHz: locked (drift 0.086 and 0.087 degrees on I and
  Q, time constants 3.0 and 3.2 ns), quadrature error 0.26 degrees, Vce,pk 1.222 V,
  18.58 mW
- typical, band 8, 9.80 GHz: not locked (drift 421 degrees)
- slow, band 5, 10.05 GHz: locked (drift 0.133 and 0.124 degrees, time
  constants 2.7 and 2.8 ns), quadrature error 0.20 degrees, 453 mV peak
  differential at the outputs

With 1 pF the same bench reads:

- slow, band 5, 10.05 GHz: locked (drift 0.129 and 0.121 degrees, time
  constants 2.7 and 2.8 ns), quadrature error 0.16 degrees, 456 mV peak
  differential, Vce,pk 1.290 V, 15.33 mW
- fast, band 11, 10.05 GHz: locked (drift 0.033 and 0.003 degrees), quadrature
  error 0.36 degrees, 606 and 616 mV peak differential, Vce,pk 1.142 V against
  the 1.5 V limit, 22.86 mW
- fast, band 8, 10.05 GHz: not locked, free-running near 3.524 GHz

The weak bench sets VTUNE so that the variant free-runs 2 MHz above
3.3333 GHz and locks it at 10.0 GHz and -5 dBm (``signoff sim
signoff/ilfd3.toml weak --corner ...``):

=======  ===========  ==========  ===========  ========  ================
Corner   Band, VTUNE  Free (GHz)  Drift (deg)  tau (ns)  Quadrature (deg)
=======  ===========  ==========  ===========  ========  ================
slow     5, 0.545 V   3.3359      0.009        1.98      0.19
typical  8, 0.493 V   3.3355      0.005        1.78      0.40
fast     12, 0.614 V  3.3355      0.003        1.69      0.76
=======  ===========  ==========  ===========  ========  ================

The drift and the time constant are the worse of I and Q, and every run settled
for 17.7 to 20.7 time constants.

These runs were taken before the tank shunt. With the shunt and the 23-unit
tail the same bench reads:

=======  ===========  ==========  ===========  ========  ================
Corner   Band, VTUNE  Free (GHz)  Drift (deg)  tau (ns)  Quadrature (deg)
=======  ===========  ==========  ===========  ========  ================
slow     5, 0.592 V   3.3354      0.007        1.64      0.09
typical  8, 0.547 V   3.3360      0.004        1.44      0.51
fast     12, 0.663 V  3.3358      0.002        1.34      0.83
=======  ===========  ==========  ===========  ========  ================

Every run settled for 21.3 to 26.0 time constants.

Function and mismatch
~~~~~~~~~~~~~~~~~~~~~

The function bench (``signoff sim signoff/ilfd3.toml function --corner
typical``: 10.05 GHz, 0 dBm, band 8, VTUNE 0.6 V, from rest) locks both
outputs with 0.084 degrees of drift and time constants of 2.7 and 2.8 ns. Q
stands at -89.70 degrees against I (0.31 degrees of quadrature error), the
outputs swing 562 mV peak differential, Vce,pk is 1.224 V and the supply takes
18.60 mW, against 19.0 mW for the first cut. All eight mismatch samples lock:

======  ===========  ======================  ==========
Sample  Drift (deg)  Quadrature error (deg)  Power (mW)
======  ===========  ======================  ==========
1       0.835        3.59                    17.91
2       0.087        1.09                    18.98
3       0.056        2.98                    19.47
4       0.096        7.09                    18.15
5       0.084        3.55                    18.58
6       0.118        0.15                    18.92
7       0.378        5.18                    18.16
8       0.105        1.56                    18.28
======  ===========  ======================  ==========

The drift is the worse of I and Q. Sample 7, which free-ran 21.6 MHz low and did
not lock in the first cut, now locks. Samples 4 and 7 stand 7.09 and 5.18
degrees from quadrature, so the mismatch row (5 degrees) is still missed. In
samples 1 and 7 the post script could not read a pull-in time constant, although
both drift less than one degree over the judged window. Vce,pk lies between
1.210 and 1.247 V on every sample. A coupling tail of 10 units in a scratch copy
brought the worst sample to 6.10 degrees for 0.74 mW more (Design failures,
"Mismatch samples still off quadrature with base injection"). These samples were
taken with twenty Nx=10 varactor junctions a side, as the half now has. With
96 Nx=2 junctions a side every sample stands within 3.53 degrees (see
Varactors and Mismatch samples).

With the shunt and the 23-unit tail the function bench reads 0.087 degrees of
drift on both outputs, time constants of 2.5 and 2.7 ns, Q at -89.57 degrees
against I (0.43 degrees of quadrature error), 560 mV peak differential,
Vce,pk 1.229 V and 19.36 mW (``--samples 0``). In the CI run of 2026-12-25
15:26 (``signoff run signoff/ilfd3.toml``, function bench with its eight samples)
every sample locks within the row's 5 degrees of quadrature:

======  ===========  ========  ======================  ==========
Sample  Drift (deg)  tau (ns)  Quadrature error (deg)  Power (mW)
======  ===========  ========  ======================  ==========
1       0.092        4.67      2.40                    19.40
2       0.137        4.31      1.69                    18.93
3       0.072        2.35      2.58                    20.07
4       0.069        2.67      4.50                    19.72
5       0.082        2.81      4.09                    19.35
6       0.070        22.97     2.03                    19.77
7       0.082        3.64      4.41                    19.97
8       0.077        2.04      0.55                    19.99
======  ===========  ========  ======================  ==========

The lower loaded Q widens each half's lock window, so the same detuning pulls the
halves less far from quadrature than before the shunt (7.09 and 5.18 degrees on
samples 4 and 7). The margin is half a degree. The time constant of sample 6 is
the post script's fit of a pull-in that had a slow start, and its drift over the
judged window is 0.07 degrees. The power row judges the nominal run alone, and
sample 3 draws 0.07 mW above it.

Cold ends at f0
~~~~~~~~~~~~~~~

The pair's f0 base current returns through the cold ends, which see the
split's outputs through the MIMs (design review, VR7). The I half takes the RC
outputs and the Q half the CR outputs. Both look like 253 ohm in parallel with
63 fF as long as the followers are ideal, but the RC outputs reach the
followers through their resistor, so the followers' own output impedance shows
more at the I half. An AC scratch deck (typical, input path biased, cold-end
resistor and MIM in place, halves absent) gives these impedances at 3.35 GHz:

=================  ==================  ==================
Cold end           I half (ohm)        Q half (ohm)
=================  ==================  ==================
2 kohm, 0.5 pF     222 - j160          207 - j151
500 ohm, 1 pF      177 - j73           168 - j69
=================  ==================  ==================

With 500 ohm and 1 pF the difference falls from 6.7% to 5.7% of the
magnitude, and the transimpedance from one half's cold end to the other's is
below 3.2 ohm. In the half bench the f0 amplitude on COLD1 is 47.0 mV for I and
43.6 mV for Q free-running at typical. We did not find an RC network that
makes the four cold ends equal at f0 without giving up the drive at 3 f0,
because any shunt capacitance large enough to dominate at f0 shorts the input
three times as well. The free-running and locked quadrature figures below show
what the difference costs.

Coupling and sense
------------------

The coupling pair QC1 (collector C1) and QC2 (collector C2) are npn13G2 Nx=1 on
their own 7-unit tail (0.71 mA at rest, 0.35 of the core tail). Their bases take
XB1 and XB2, the other half's bases, each through about 1 kohm of rppd into a
60 fF MIM to VCC. The rppd and the MIM alone lag by 52 degrees at 3.35 GHz,
and the base's own capacitance adds to that, so the coupling current runs well
behind the other half's voltage.

Without a phase shift both senses grow with equal amplitude, each on its own
side of resonance, and the sense follows the start. With the lag only the sense
with Q lagging I survives, for this wiring:

- The I half takes the Q half's bases crossed (XI's XB1, XB2 on BQ2, BQ1).
- The Q half takes the I half's bases straight (XQ's XB1, XB2 on BI1, BI2).

With the other wiring the same lag would favour Q leading, so the wiring and the
network must change together.

Bench ``half`` places two halves with their four transformers, the extracted
bias block and 12 fF on every collector, behind the real input path:
``ilfd3_inbuf`` and ``ilfd3_split`` with the pad's 60 fF, a 50 ohm source
(``rfon=1``, ``pin`` dBm at ``fin``) and 10 fF of wire on every split output, as
at the top level. With ``rfon=0`` the input path is biased and idle, so the
cold ends see the real split. A 5 uA differential burst at 3.35 GHz goes into
each tank for 1.2 ns, Q's a quarter period ahead of I's (``lead=1``) or behind
(``lead=-1``), and the halves then run to 40 ns (``seed=0`` turns the bursts
off, and a driven run with ``rfon=1`` has none, so that it starts from rest).
The post script reads the figures over the last 4 ns. ``settled_ns`` is
the end of the last three-cycle window whose phase stands more than 10 degrees
from -90, ``lead_peak_mvpd`` is the largest amplitude of the leading sense seen
in any window, and ``cold_i_f0_mv`` and ``cold_q_f0_mv`` are the f0 amplitudes
on COLD1 of each half. With the input on, the post script adds each half's drift
against one third of the input and the 3 f0 amplitude on COLD1. ``supply_ma``
holds both halves, the input path and the bias block. Band 8, VTUNE 0.6 V.

Free-running at typical, 500 ohm and 1 pF:

==================  ===========  ===========
Figure              lead start   lag start
==================  ===========  ===========
f_ghz               3.3518       3.3518
swing_i_mvpd        866          866
swing_q_mvpd        871          871
phase_deg           -89.12       -89.80
settled_ns          4.65         0.9
lead_peak_mvpd      119.7        15.5
vce_pk (V)          1.137        1.137
vbc_pk (V)          0.588        0.588
vce_coupling_pk     1.217        1.217
vbc_coupling_pk     0.510        0.510
cold_i_f0_mv        47.0         47.0
cold_q_f0_mv        43.6         43.7
supply_ma           11.75        11.75
==================  ===========  ===========

These figures were taken before the tank shunt, with a 20-unit tail. With the
shunt and 23 units the lead start runs at 3.3493 GHz with 858 and 863 mV peak
differential, Q at -89.76 degrees against I, settled by 4.9 ns, a leading
amplitude of at most 148.6 mV, Vce,pk 1.140 V, Vbc,pk 0.583 V, 46.6 and 43.3 mV
at f0 on the cold ends and 12.37 mA of supply (half bench, typical, lead start
only). The lower Q lets the leading sense grow a little further before it turns
over, but the sense is kept.

Q lags I from both starts and lies within 0.9 degrees of quadrature, against the
sense row's 3 degrees. The lead start has not quite settled by 40 ns, which
the 0.7 degree difference between the two starts shows. The first cut, with the
input path replaced by 200 ohm on every injection input, read -89.58 to -91.25
degrees at the three corners, and its leading starts turned over within 3 to
5.5 ns. The half bench has not been run free-running at the slow and fast
corners with base injection.

The sense bench starts the whole variant from three seeded imbalances, one with
Q leading, and reads the quadrature error free-running (``signoff sim
signoff/ilfd3.toml sense --corner ...``). Every start ends with Q lagging I:

=======  ========================  ===========  ==========================
Corner   Quadrature error (deg)    With shunt   First cut (deg)
                                   (deg)
=======  ========================  ===========  ==========================
slow     0.79                      1.01         not run with 25 mV offset
typical  0.86                      1.09         0.065
fast     0.77                      0.99         not run with 25 mV offset
=======  ========================  ===========  ==========================

The column with the shunt holds the 23-unit tail and 4 kohm shunt. Every start
still ends with Q lagging, and the error rises by about 0.22 degrees at every
corner. The three starts agree within 0.001 degrees at each corner. Before the
shunt the error grew from 0.065 to 0.86 degrees at typical, presumably from the
unequal cold ends, for which design review, VR7, expected 1.6 to 3.4 degrees.
It stays within the row's 3 degrees.

As a control in the first cut we ran a scratch copy of the typical decks with
the 60 fF MIMs removed and the series rppd replaced by 1 ohm. The leading start
then stayed leading (+90.5 degrees at 3.221 GHz, 719 mV) and the lagging start
stayed lagging (-91.0 degrees at 3.413 GHz, 697 mV), which is the bimodal
behaviour that the lag removes. With the series rppd halved (about 500 ohm, 32
degrees from the rppd and the MIM) a leading start still turned over, by 4.65 ns
at the slow corner and 4.15 ns at typical (scratch copies of the half bench), so
the lag as drawn had about a factor of two in hand then.

Locked in quadrature
~~~~~~~~~~~~~~~~~~~~

With the input on at 0 dBm and no seed, both halves start from rest and lock
(half bench, typical, 500 ohm and 1 pF):

=============  ================  ==================  ============
Input (GHz)    Drift I, Q (deg)  Q against I (deg)   Swing (mVpd)
=============  ================  ==================  ============
9.925          3.34, 2.42        -92.56              768, 785
10.20          0.127, 0.111      -88.39              816, 825
=============  ================  ==================  ============

Near the edges the two halves stand 1.6 to 2.6 degrees from quadrature. With
0.5 pF, the same bench at 10.05 GHz read 0.07 degrees of drift
on both halves and Q at -90.54 degrees against I.

Start-up
~~~~~~~~

The startup bench at the slow corner (input off, 40 ns after power-up) reads
358.0 mV peak differential on I and 358.8 mV on Q with the shunt and the
23-unit tail, against the row's 200 mV (``signoff sim signoff/ilfd3.toml startup
--corner slow``). Before them it read 356.8 and 357.5 mV, and the first cut
362 mV. With the input present every lock run above starts from rest, which is
the case of design review, VR10, at 0 dBm. The lock bench also starts from rest
and locks at 10.05 GHz at these settings:

==========================  ====================  ========  ================  =====
Corner, input               Drift I, Q (deg)      tau (ns)  Quadrature error  Power
                                                            (deg)             (mW)
==========================  ====================  ========  ================  =====
slow, band 5, 0 dBm         0.157, 0.144          1.69      0.36              16.00
slow, band 5, +3 dBm        0.171, 0.156          1.96      0.36              16.08
typical, band 8, +3 dBm     0.099, 0.102          3.98      0.30              19.42
==========================  ====================  ========  ================  =====

The time constant is the worse of I and Q. At the low edge of the range the
drive at +3 dBm also lets the halves start, and 9.86 GHz locks from rest at
typical with 2.39 and 0.83 degrees of drift (time constant 6.2 ns, 5.49 degrees
of quadrature error, lock bench, band 8). Before the shunt, +3 dBm locked at
the slow corner with a drift of 0.146 degrees and at typical with 0.091 degrees
(not run again). The input path's limiting keeps the drive at +3 dBm below the
stall, and the shunt leaves the start margin unchanged because the larger tail
keeps Vb.

Band coverage
-------------

The corners move band 8 at VTUNE 0.6 V by about plus and minus 5%. The bank and
VTUNE must reach 3.267 to 3.433 GHz at every corner. Free-running in the half
bench with the shunt and the 23-unit tail (``signoff sim signoff/ilfd3.toml
half --corner CORNER --at band=... --at vtune=...``):

===================  ===========  ================  ==============
Corner               Band, VTUNE  f_ghz             Before (GHz)
===================  ===========  ================  ==============
slow                 0, 1.2 V     3.723             3.727
fast                 15, 0 V      3.147             3.150
===================  ===========  ================  ==============

The slow corner reaches 3.723 GHz and the fast corner 3.147 GHz, so the range is
covered at both ends with 290 and 120 MHz to spare. The figures before the
shunt were taken with 0.5 pF on the cold ends, which moves typical band 8 by
0.3 MHz. Band 0 at the slow corner swings 1051 mV with Vbc,pk of 0.697 V
free-running (1062 mV and 0.70 V before), the highest base-collector voltage we
have seen on the half.

In the first cut, VTUNE moved band 8 from 3.287 GHz (0 V) to 3.381 GHz (1.2 V)
at typical, 2.9%. Neighbouring bands overlapped at both ends of the code, the
narrower overlap being 35 MHz between bands 14 and 15 at typical. Neither has
been run again.

DC operating point
------------------

An operating point of the half bench at typical in the first cut (scratch copy
with zero-volt probes in series) gave the core tail at 2.059 mA and the coupling
tail at 0.713 mA, with E at 0.382 V, EC at 0.368 V and VBN at 0.495 V.
Oscillating, the tails rectify part of E's swing and one half drew about
3.06 mA. Base injection takes none of the tail, so each pair half now carries
about a quarter of it at rest. With 2 kohm the cold ends sat 3 mV below VCC
(feasibility bench, typical), and 500 ohm drops a quarter of that. The operating
point has not been read again.

Soft saturation
---------------

The pair's bases swing above its collectors at the peaks, most at the fast
corner, and at 85 C the base-collector junction then carries reverse transport.
We judge it as for the divider core. The band bench reads each half's mean base
current over the judged window of every lock run, and compares it with the base
current that the same Vbe waveforms draw from one device held at Vbc = 0 (no
self-heating), shifted in Vbe until its mean collector current matches the
run's. The excess is ``ib_saturation_pct``. It leaves out the fall of beta over
the current pulses and keeps what the forward base-collector junction and the
reverse transport add. The worse half is printed.

The half needs two changes to the divider's reading, both made by the probe
list alone.

- The primaries also feed the injection and coupling collectors, so the pair's
  collector current is the sum of its four devices' own collector currents
  (XQ1A, XQ1B, XQ2A, XQ2B).
- The secondaries also feed the other half's coupling bases, so those two base
  currents are taken off the winding currents. In a 16 ns scratch lock run at
  the fast corner (band 8, VTUNE 0.6 V, 10.05 GHz) the I half's secondaries
  carried 2.95 uA, the Q half's coupling bases 0.86 uA and the pair's own
  devices 2.10 uA, which the difference matches within 0.5%.

At the fast corner the bench also runs the input near both lock edges of its
10.05 GHz setting. Each side starts at 0.55 of the Adler half range that the
calibrated run's pull-in time constant gives, moves out by a factor of 1.5
while it locks and back while it does not, and then halves its bracket to
20 MHz, at most five runs a side, the two sides together. The last locked
input on each side is kept. The measured half range is 0.36 to 0.64 of the
Adler one at typical and fast, so most sides close in three or four runs. A
first cut started at 0.4 and took five runs a side at the fast corner (edges
at 9.9673 and 10.1327 GHz, within 10.3 MHz, reading 1.74 and 0.12%), which
added about 5.5 minutes to the bench against 2.5 minutes now.

A known-answer test runs one npn13G2 (Nx=2) on the kit's fast models at 85 C
with its base at 0.8 V plus 30 mV at 5 GHz. With the collector held 0.7 V below
the base it reads 821%, and at Vbc = 0 it reads -0.27% (a scratch run of the
deck of ``tests/test_saturation_ngspice.py``, which asserts more than 100% and
within 1% of zero).

We ran the band bench at each corner on the committed schematic
(``signoff sim signoff/ilfd3.toml band --corner CORNER``, 2026-12-25). Its rows
read as in the README's results. The table gives the worse half's
``ib_saturation_pct`` at each calibrated input, and the peak Vbc and Vce of the
three runs.

===========================  =======  =======  =======
Figure                       Typical  Slow     Fast
===========================  =======  =======  =======
ib_saturation_pct, 9.80 GHz  1.20     3.17     7.52
ib_saturation_pct, 10.05     0.44     1.42     6.39
ib_saturation_pct, 10.30     3.86     5.46     9.07
Vbc,pk (V)                   0.653    0.703    0.635
Vce,pk (V)                   1.221    1.309    1.144
===========================  =======  =======  =======

At the fast corner the 10.05 GHz setting is band 12 at VTUNE 0.709 V. The low
edge lies between 9.9552 and 9.9742 GHz and the high edge between 10.1258 and
10.1448 GHz.

==========  ===========  ==================  ===========  ===========
Edge run    Input (GHz)  ib_saturation_pct   Vbc,pk (V)   Vce,pk (V)
==========  ===========  ==================  ===========  ===========
low         9.9742       3.64                0.620        1.137
high        10.1258      1.83                0.605        1.129
==========  ===========  ==================  ===========  ===========

Locked at the calibrated inputs the pair sits in soft saturation at the fast
corner, with 6 to 9% more base current than forward-active operation gives,
against 0.21% for the divider core at the same corner. The slow corner has the
highest Vbc,pk and still reads less than the fast corner. At the lock edges the I output swings 599 and
592 mV against 611 mV at 10.05 GHz (read from the same runs' waveforms), and
Vbc,pk and the excess fall with it. That holds for injection devices beside
the pair. With base injection the drive adds to the bases' peak at the edges
(design review, VR8), and the same runs will show it.

The table above is the first cut's, with QI1 and QI2, and has not been run
again. With base injection the lock bench reads the same figure at the band
bench's fast setting, band 12 at VTUNE 0.709 V (``ILFD_FIN=... ILFD_PIN=0
ILFD_VTUNE=0.709 ILFD_BAND=12 signoff sim signoff/ilfd3.toml lock --corner
fast``), at 10.05 GHz and about 150 MHz to either side of it:

========================  ======  =================  ==========  ==========  =====
Half                      Input   ib_saturation_pct  Vbc,pk (V)  Vce,pk (V)  Power
                          (GHz)                                              (mW)
========================  ======  =================  ==========  ==========  =====
20 units, no shunt        9.90    1.59               0.612       1.132       22.84
20 units, no shunt        10.05   -0.96              0.540       1.186       22.88
20 units, no shunt        10.20   5.39               0.669       1.195       22.84
23 units, 4 kohm shunt    9.90    0.55               0.599       1.130       23.76
23 units, 4 kohm shunt    10.05   -1.10              0.532       1.187       23.78
23 units, 4 kohm shunt    10.20   7.51               0.654       1.173       23.73
========================  ======  =================  ==========  ==========  =====

Every run locked except the one without the shunt at 10.20 GHz (drift 201
degrees), which lies outside that half's range at this setting. Locked at
10.05 GHz the pair reads no excess at the fast corner with base injection,
against 6.39% in the first cut. The band bench's Vbc,pk is the worst of its
three inputs, so it does not compare with a single lock run's. At 10.05 GHz the
shunt moves neither figure much, because the larger tail keeps the swing (629
and 634 mV peak differential at the outputs, against 637 and 640 mV). Vce,pk
stays about 0.3 V inside the 1.5 V limit.

Toward the high side of the range the excess grows, to 7.51% locked at 10.20 GHz
with the shunt, as design review, VR8, expects from the input adding to the
bases' peak, while the low side stays below 1.6%. The wider range thus reaches
further into soft saturation at the fast corner, and the margin that VR8 names
(the turns ratio) is not available without losing start-up. The 9.80 and
10.30 GHz settings of the band bench and the bracketed lock edges at the fast
corner have not been run with base injection.

Mismatch samples
----------------

The quadrature row's eight mismatch samples lock at 10.05 GHz and 0 dBm at band
8 and VTUNE 0.6 V, typical, with no calibration. To see why a sample misses, the
``mismatch`` bench runs each sample free at that band and VTUNE twice in one
deck. The first run is coupled and kicked on the I tank, as a calibration runs.
The second ties each coupling pair's two bases together for AC with 1 nF in the
bench deck and kicks both tanks, so each half runs at its own frequency with its
coupling pair's DC current and load still on the tank. Both runs stop at 12 ns
and are read over the last 4 ns. A sample keeps its draw across the two runs
(``alterparam`` and ``reset``), and sample k is drawn with the same seed as the
function bench's sample k. Detuning is the I half's own frequency minus the Q
half's. In the first cut the detuning spanned -19.6 to +12.0 MHz and followed
the quadrature error of every sample.

With base injection and twenty Nx=10 junctions a side (``signoff sim
signoff/ilfd3.toml mismatch --corner typical --samples 8`` and the function
bench, typical, schematic before the change) the samples read as below. The
nominal run free-runs coupled at 3.3430 GHz with its halves 2.63 MHz apart
(I low) and 0.87 degrees off quadrature. Sample 8's free-running figures were
not kept.

======  ==========  ==========  ==========  =========  ============  ==========
Sample  Coupled     I alone     Q alone     Detuning   Free-running  Locked
        (GHz)       (GHz)       (GHz)       (MHz)      error (deg)   error (deg)
======  ==========  ==========  ==========  =========  ============  ==========
1       3.3269      3.3185      3.3047      +13.77     6.51          3.59
2       3.3417      3.3259      3.3233      +2.61      1.79          1.09
3       3.3395      3.3187      3.3263      -7.60      4.71          2.98
4       3.3419      3.3103      3.3458      -35.47     13.47         7.09
5       3.3372      3.3121      3.3312      -19.12     7.15          3.55
6       3.3243      3.3066      3.3057      +0.96      0.17          0.15
7       3.3326      3.3063      3.3277      -21.37     9.60          5.18
======  ==========  ==========  ==========  =========  ============  ==========

Base injection made the halves more sensitive to their draw than in the first
cut, and the detuning now spans -35.5 to +13.8 MHz. The locked error still
follows it, at roughly 0.2 degrees per MHz away from the nominal detuning, and
about half the free-running error.

To find which devices set the detuning, we ran the same bench on a scratch
copy with the varactors' own draw turned off (``mm_ok=0`` on every varactor
junction). The detuning then spans -11.3 to +1.7 MHz, 4.65 MHz rms about the
nominal -2.63 MHz, against 17.0 MHz rms for samples 1 to 7 with every draw on.
The varactors therefore take about 16.4 MHz rms, and the pair, the coupling pair,
the resistors and the input path together about 4.65 MHz. We then tried finer
varactors, each in a scratch copy of the same bench:

=====================  =======  ========================  =============  ==============
Varactors a side       Samples  Detuning (MHz)            rms about      Worst free-
                                                          nominal (MHz)  running (deg)
=====================  =======  ========================  =============  ==============
20 Nx=10, 53 fF        7        -35.47 to +13.77          17.0           13.47
50 Nx=4, 53 fF         8        -28.53 to -3.19           12.8           12.74
96 Nx=2, 53 fF         4        -15.99 to +2.77           8.6            6.23
=====================  =======  ========================  =============  ==============

The 96 Nx=2 run was stopped after four samples to free the cores for the
function bench, and reads 2.77, -12.12, -15.99 and -2.57 MHz on samples 1, 2, 3
and 5. Fifty Nx=4 was not enough (Design failures, "Fifty Nx=4 varactors").
The spread falls close to sqrt(20/n) on the varactors' share, which predicts
11.4 MHz rms for 50 Nx=4 and 8.9 MHz for 96 Nx=2.

With 96 Nx=2 junctions and 60 fF the function bench (``signoff sim
signoff/ilfd3.toml function --corner typical -j 3`` on a copy of the schematic
with those varactors) locks every
sample. The nominal run reads 0.097 degrees of drift, Q at -89.71 degrees
against I (0.29 degrees of error) and 18.62 mW, against 0.097 degrees, 0.31
degrees and 18.62 mW with twenty Nx=10.

======  ===========  ========  ======================  ==========
Sample  Drift (deg)  tau (ns)  Quadrature error (deg)  Power (mW)
======  ===========  ========  ======================  ==========
1       0.090        3.20      0.29                    18.74
2       0.098        3.50      2.14                    19.01
3       0.129        6.55      2.88                    17.69
4       0.091        3.68      1.24                    18.49
5       0.126        4.76      0.07                    17.79
6       0.072        2.42      1.39                    19.43
7       0.098        4.49      3.53                    18.75
8       0.059        2.15      0.60                    19.74
======  ===========  ========  ======================  ==========

The drift and the pull-in time constant are the worse of I and Q. The worst
sample stands 3.53 degrees from quadrature against the row's 5, and every
sample lies within the 4 degrees we aimed for. Samples 2 and 3 read 2.14 and
2.88 degrees with 12.1 and 16.0 MHz of detuning in the scratch run with 53 fF,
in line with the slope above. Vce,pk lies between 1.198 and 1.254 V. The power
of sample 8 comes within 0.27 mW of 20 mW, although the power row is judged on
the nominal run alone. The remaining spread comes mostly from what is left of
the varactors' draw (about 7.5 MHz rms by the estimate above) and partly from
the other devices (about 4.65 MHz rms). The pair's four Nx=2 devices a half
and the coupling pair's Nx=1 devices are the next candidates, and they have not
been tried.

Forty-eight Nx=4 junctions a side with 60 fF, on the half with the tank shunt
and the 23-unit tail, cost about twice the CPU time of twenty Nx=10 and still
miss (function bench, typical, scratch copy, ``-j 5``). The nominal run reads
0.33 degrees of quadrature error and 19.37 mW.

======  ======================  ==========
Sample  Quadrature error (deg)  Power (mW)
======  ======================  ==========
1       2.11                    20.25
2       1.96                    19.41
3       0.39                    18.52
4       4.85                    19.45
5       3.49                    19.49
6       1.99                    19.31
7       6.68                    18.95
8       4.27                    19.95
======  ======================  ==========

Layout
------

The layout script ``layout/ilfd3_half.py`` places the kit's PCells and draws
every wire, in the manner of the divider core, and ``make layout`` writes
``build/layout/ilfd3_half.gds``. The block is 262.8 x 158 um (41522 um2) and is
laid out about a vertical axis. C1, B2, XB1, INJN and COLD2 sit on the left and
their partners on the right, each drawn as the mirror image of the other.

The variant places the half twice, mirrored about a horizontal line between
them, so the top edge of each half faces the other. B1, B2, XB1 and XB2 are
pins on that edge, where the base cross-connections between I and Q stay short
and equal. C1, C2, COLD1, COLD2, INJP, INJN and VCC leave at the bottom edge,
where the transformers sit, together with BAND3 to BAND0, GND, VBN, VREF and
VTUNE as in the core. E is labelled on its trunk as in the core.

The pair, the tail and the tank keep the core's drawing, and the pair and the
tank are drawn by the same code as the core's (``layout/quad.py`` and
``layout/tank.py``), with only the series MIM's size passed in. The pair is the
core's cross-quad (Q1A and Q2A over Q2B and Q1B) with its base and collector
tracks unchanged, and E runs down the axis on Metal3 to the drain bus of the
tail, now 46 fingers. The collector trunks on TopMetal1 run down the inner
edge of each tank side and carry on to the C1 and C2 pins at the bottom edge.
The varactors (two columns of ten Nx=10 junctions a side behind 28.1 um
MIMs, which keep the top right corner of the core's 42 um ones), XRT and XCT on
VT, and the four-bit bank are the core's drawing. XCF1 and XCF2 sit beside the
tail with their top plates strapped to the trunks, and grow down and to the left
from the corner of the first drawing's 5.9 um MIMs. XRSH lies turned across the axis just above the pair, its two ends
under the two collector risers.

The coupling section sits on the axis between the pair and the top edge.
XQC1 and XQC2 (Nx=1) are flipped so that their collectors face the collector
trunk, and each collector drops straight onto the trunk of its own side. The
coupling emitters join on Metal3 and rise on the axis to the drain bus of XMTC
(14 fingers), whose sources share the substrate ties beside the pair. Each
coupling base goes out on a Metal4 bar to XRC and to the top plate of XCC, and
XRC rises to its XB pin. XRGC stands beside XMTC on the right. VCC comes up the
axis on Metal5 to a bar over the section for the two XCC bottom plates. VBN
rises on Metal5 between the two collector risers, so that it crosses C1 and C2
alike, and an open copy of that line is drawn on the left for the same reason.

The base-injection network is mirrored about the axis in the two lower
corners, below the varactors and next to the COLD and INJ pins, because each
1 pF XCK is a 26 um square and its cold end runs to the transformers anyway.
Each XCK has its top plate on the INJ pin and its bottom plate on COLD,
and XRK sits at its outer edge between COLD and the VCC line that runs along
the bottom edge. Note that the transformers' secondaries land on B1 and B2 at
the top edge, across the block from their cold ends, so the top level must
carry each secondary's hot end past the half.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The table gives the wiring capacitance of each net, measured by ``signoff
extract signoff/ilfd3_half.toml ilfd3_half``. Each figure is the sum of every
capacitor in the extracted netlist between that net and any other net. The
estimates are the wire loads that the schematic carried before the half was
drawn.

=====================  ==============  ===============
Net                    Extracted (fF)  Estimate (fF)
=====================  ==============  ===============
C1                     45.56           35
C2                     45.74           35
B1                     7.33            6
B2                     7.39            6
XB1                    0.94            10
XB2                    0.94            10
COLD1                  11.95           5
COLD2                  12.11           5
INJP                   6.58            none
INJN                   6.58            none
E                      39.42           30
EC                     12.74           10
XC1                    5.17            none
XC2                    5.21            none
VA1                    98.02           none
VA2                    98.02           none
=====================  ==============  ===============

The figures are those of the drawing with the 1.2 pF series MIMs and the 214 fF
fixed MIMs. Every pair agrees within 0.18 fF. Of C1's 45.6 fF, 31.0 fF go to GND
(mostly the trunk, now 45 um longer than the core's), 2.9 fF to VA1, 2.7 fF to
E, 1.6 fF to C2 and 3.7 fF to the four bank plates. The 0.18 fF that C2 carries
above C1 comes from the VBN jog to XRGC and from XRT, which both sit on the
right. VA1 carries 53.2 fF to VT and 41.6 fF to GND, against 50.3 fF to GND
behind the core's larger MIM.
COLD1 and COLD2 differ by 0.15 fF to GND, and each carries 2.0 fF to its INJ
pin beside the 1 pF of its XCK. XB1 and XB2 hold only their short pin lines,
because the wire between the halves belongs to the top level. E carries 25.7 fF
to GND on its trunk.

The extraction moves the quadrature error little. The worst of the three band
inputs reads 0.313, 0.259 and 0.291 degrees at typical, slow and fast on the
extracted variant (band bench, CI run of 2026-12-26 20:01) against 0.419, 0.165
and 0.328 degrees on the schematics with estimated loads (CI run of 2026-12-25
15:26). The sense runs read 0.63 to 0.72 degrees against 0.99 to 1.09. The
mismatch samples drew new values on the extracted netlist, and their worst
error is 3.52 degrees after the series MIMs were changed (see Varactors).

The extraction names the devices as below, and the numbered ones change
whenever the layout changes. The variant's benches therefore read each pair's
collector current in the transformer primaries, less the coupling collectors
and the output followers' bases, which keep their names. ``make merged`` joins
each MOS device's fingers back into one device for the benches.

=====================  ====================================  ===========================
Schematic              Extracted                             Probe in the I half
=====================  ====================================  ===========================
XQ1A, XQ1B             X159, X160 (C1 B1 E, not told apart)  ``@q.xi.x159.qnpn13g2[ic]``
XQ2A, XQ2B             X161, X162 (C2 B2 E, not told apart)  ``@q.xi.x161.qnpn13g2[ic]``
XQC1, XQC2             XQC1, XQC2                            ``@q.xi.xqc1.qnpn13g2[ic]``
XMT (46 fingers)       46 devices, for example X2, X5, X14   none, probe E
XMTC (14 fingers)      14 devices, for example X11, X26      none, probe EC
XSW3 (32 fingers)      32 devices, for example X6, X18       none
=====================  ====================================  ===========================

Free-running span
~~~~~~~~~~~~~~~~~

Bench ``half_span`` couples two extracted halves as the top level does, with
four transformers (lp=1.87n ls=0.4675n) and the secondaries' cold ends on COLD1 and
COLD2, 12 fF a collector for the output followers, INJP and INJN at AC ground,
VBN from a unit diode on 100 uA and VREF at VCC/4. A 1 mA kick goes into the
I tank alone, so that the coupling sets the sense. Each run lasts 15 ns, and
the frequency is read over 15 periods from 9 ns on. The row limits are one
third of the input band, 3.4333 GHz at the top (band 0, VTUNE 1.2 V) and
3.2667 GHz at the bottom (band 15, VTUNE 0).

The figures below come from the half's sign-off run in the CI run of
2026-12-26 20:01 (``signoff run signoff/ilfd3_half.toml``, extracted halves with
the 1.2 pF series MIMs, Lp 1.87 nH, every corner). Phase is that
of Q against I, and the swing is the I half's peak differential collector
voltage over the last 3 ns.

=======  =========  ===========  ============  ============  ===========  ===========
Corner   Top (GHz)  Bottom       Phase top     Phase bottom  Swing top    Swing bottom
                    (GHz)        (deg)         (deg)         (mV)         (mV)
=======  =========  ===========  ============  ============  ===========  ===========
typical  3.8700     3.1051       -89.97        -89.98        947          626
slow     3.7098     2.9631       -89.97        -89.93        789          458
fast     4.0444     3.2609       -89.98        -89.99        926          812
=======  =========  ===========  ============  ============  ===========  ===========

Both rows are met at every corner. The slow corner's top clears its limit by
276 MHz, but the fast corner's bottom by only 6 MHz, because the smaller series
MIM narrowed VTUNE's reach and the tuning sits high. In the whole variant,
whose input path loads the tanks, the band bench still finds band and VTUNE for
9.8 GHz at the fast corner. Q lags I in every run, and the
quadrature error is at most 0.067 degrees, because both halves are the same
extracted netlist with no mismatch drawn. Each corner takes 2 to 3.5 minutes
for its two runs. The first drawing, with 2.6 pF series MIMs and Lp at 2 nH, read
3.7273 and 2.9894 GHz at typical, 3.5728 and 2.8550 GHz at slow and 3.8973 and
3.1322 GHz at fast (the half's own sign-off run before the retune).

The drawn half runs well below its schematic. We ran the same bench on the
schematic as it stood before the drawing, with its estimated wire loads, and on
the committed schematic, which has none (scratch copies of the configuration
with ``--schematic``). The nominal row is a scratch copy of the bench with band
8 at VTUNE 0.6 V, one run at typical.

==============================  =======  ===============  ===============
Run                             Drawn    Schematic,       Schematic,
                                (GHz)    estimates (GHz)  no loads (GHz)
==============================  =======  ===============  ===============
typical, band 8, VTUNE 0.6 V    3.2873   3.4203           not run
slow, band 0, VTUNE 1.2 V       3.5728   3.8013           3.8861
slow, band 15, VTUNE 0          2.8550   2.9101           2.9488
==============================  =======  ===============  ===============

Band 8 at VTUNE 0.6 V thus fell by 3.9% once drawn. Most of it is the
varactor plates, which the schematic never estimated. VA1 and VA2 carry
108.5 fF each (53.2 fF to VT and 50.3 fF to GND) as in the divider core, where
the same drawing moved the core 4.5% low. The collectors add about 10 fF a side
over their estimate. Note that this bench holds INJP and INJN at AC ground, and
with the real input path the schematic ran band 8 at 3.349 GHz (half bench).
In the whole variant band 8 then ran at 3.2321 GHz, and Lp went from 2 to
1.87 nH with Ls at a quarter of it (Design failures, "Drawn half ran 3.9%
low").

Ports
-----

=====  =========  ================================================================
Port   Direction  Function
=====  =========  ================================================================
VCC    supply     1.08 to 1.32 V, transformer centre taps and the cold-end rppd
GND    supply     ground and substrate
C1     tank       collectors of Q1 and QC1, primary of one transformer
C2     tank       collectors of Q2 and QC2, primary of the other transformer
B1     input      bases of Q1, from the secondary driven by C2
B2     input      bases of Q2, from the secondary driven by C1
E      output     common emitter of the pair, a probe
XB1    input      the other half's B1 or B2, into the lag of QC1
XB2    input      the other half's B2 or B1, into the lag of QC2
INJP   input      split output, into COLD1 through 1 pF
INJN   input      split output in antiphase to INJP, into COLD2 through 1 pF
COLD1  tank       cold end of the secondary that feeds B1 (driven by C2)
COLD2  tank       cold end of the secondary that feeds B2 (driven by C1)
VBN    input      mirror gate from ilfd_bias
VTUNE  input      0 to 1.2 V, static
VREF   input      varactor reference, VCC/4 from ilfd_bias
BAND3  input      bank bit 3 (329 fF), 0 or VCC
BAND2  input      bank bit 2 (165 fF), 0 or VCC
BAND1  input      bank bit 1 (82 fF), 0 or VCC
BAND0  input      bank bit 0 (41 fF), 0 or VCC
=====  =========  ================================================================

Open points
-----------

- The worst mismatch sample stands 3.52 degrees from quadrature against the
  row's 5 on the extracted variant (CI run of 2026-12-26 20:01). The 1.2 pF
  series MIMs bought that margin with VTUNE's reach, and the span row's fast
  bottom now clears its limit by 6 MHz.
- The lock range is 330 MHz (9.8557 to 10.1857 GHz, lockrange bench, typical,
  extracted, CI run of 2026-12-26 20:01), 30 MHz above the 300 MHz stretch. On
  the schematic it was the same at +3 dBm (lockrange bench, typical,
  ``ILFD_PINS=3``), which has not been run on the extracted variant. The aim of 500 MHz is not met. K is held
  near 0.5 by start-up from rest, so more range needs a lower loaded Q and a
  larger tail, which the 20 mW row limits (19.26 mW now).
- At the fast corner the pair reads 1.89% of soft saturation locked at
  10.2162 GHz, the upper lock edge, and 3.81% at the slow corner's calibrated
  inputs (band bench, extracted, design review, VR8).
- The I and Q cold ends differ by about 6% at f0 (design review, VR7), and the
  free-running quadrature error is 0.63 to 0.72 degrees (sense bench,
  extracted).
- With 1 kohm or more on the cold ends the halves did not start from rest at 0
  dBm, and 500 ohm leaves about 75 mV at 3 f0 on them. A stronger input path may
  stall them again, so every change of ``ilfd3_inbuf`` or ``ilfd3_split`` needs
  a lock run from rest.
- Band 0 at the slow corner reaches Vbc,pk of 0.70 V free-running. The band
  rows never use that setting, and locked at the slow corner the pairs read
  Vbc,pk of 0.564 V (band bench).
- The tuning sits high. Band 15 at VTUNE 0 clears the span row's fast limit by
  6 MHz while band 0 at 1.2 V clears the slow one by 276 MHz. A little more
  fixed capacitance with band 7 as the nominal band would centre it.
- The secondaries' hot ends must reach B1 and B2 at the top edge from
  transformers at the bottom edge. That wire is the top level's and is not in
  the extracted half.
