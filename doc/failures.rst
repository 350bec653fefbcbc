Design failures
===============

Each note gives what went wrong while the divider was built, its cause and the fix.

Tank too high and too loud
--------------------------

The first core, with Lp = 1.0 nH, twelve Nx=10 varactor junctions a side and a
bank of 32 to 256 fF, ran free at 5.93 GHz in the nominal band with 0.46 V of
collector swing and Vbc,pk of 0.68 V (core block bench, typical). The fixed
capacitance of the pair, followers and wires was far below the plan's estimate,
so the tank was short of capacitance, and the winding Q at 5.9 GHz put Rp near
390 ohm. We grew the varactor to twenty junctions a side behind 2.6 pF, scaled
the bank by 1.3, lowered Lp to 0.95 nH with the turns ratio held at 0.4, and set
the tail to 14 mirror units from the measured Rp of about 270 ohm. The nominal
band then runs at 5.05 GHz with 0.21 V of swing at VTUNE 0.6 V.

Operating point lost at the fast corner
---------------------------------------

The band bench stopped at the fast corner in band 10 at VTUNE 0: gmin and source
stepping failed and ngspice reported that the temperature limiting function
received NaN. The varactor junctions carry no current, and the npn13G2 model's
self-heating node is ill-conditioned there. Self-heating is now off
(``selft=0``) in the forty varactor devices only. The operating point then
converges, and the switching pair and followers keep their self-heating. The
extracted netlist cannot carry ``selft=0``, so once the core was drawn the
varactors got their self-heating back in the schematic too. The tail, bank and
bias had changed in the meantime, and every bench now converges at every corner
and crossing with it, after the same warning and gmin stepping at the operating
point.

Self-cascode mirror reference
-----------------------------

The mirror copies work at VCC - Vbe (0.18 to 0.56 V), well below a diode's VGS,
so a self-cascode reference was tried to pull the reference drain down. In the
bias block bench its drain sat at 0.06 to 0.17 V for every width ratio from 1 to
16, which made the copies about 24% high at typical. The reference is now a
diode whose drain hangs 1.2 kohm below the gate, which puts the drain at 0.37 V
at typical. The copies then read 80, 100 and 119 uA at the slow, typical and fast
emitter levels (bias block bench). The remaining error needs an amplifier, which
the bias does not have by design. The resistor was replaced later by a drain
shifter (next note).

Thin start-up margin at the slow corner
---------------------------------------

With the resistor shifter the mirror copies ran about 20% low at the slow corner,
where they sit lowest, so the tail there gave the least current exactly where the
pair has the least gain. The start-up deck settled at 242 mV by 60 ns (235 mV at
40 ns) against the 200 mV row, and a guard load of 40 fF on each collector and
10 fF on each base cost another 5 mV (start-up deck, slow, schematic). A shifter
whose drain voltage followed the copies' level was needed, so Rshift became a
unit NMOS (Mshift) with its gate on the 3/4 VCC tap of the VREF divider. It works
as a follower at the slow corner and holds the reference drain at 0.21 V, and a
copy there carries 96.0 uA instead of 80.2 uA (bias block bench, slow). The tail
went from 14 to 15 units as well. The start-up deck now reads 259.8 mV at 40 ns
(slow, extracted core), and the guarded schematic run reads 268.2 mV against
273.3 mV unguarded.

Lock rule charged a locked output with a lost cycle
---------------------------------------------------

The first reading of the lock rule charged 360 degrees for every crossing short
of f_in/2 times the window. A locked output whose phase creeps by a fraction of
a degree can show one crossing fewer than that product, so it would read as
unlocked. The measurement now charges whole cycles only where a gap between
crossings exceeds 1.5 output periods or no crossing is found; a gap at a window
edge is charged from the neighbouring crossings. The lock tests hold both cases.

Deck runner took a warning for a failure
----------------------------------------

The first band bench stopped at typical on a free run whose log held "singular
matrix: check node iref". That line is a warning printed during gmin stepping,
which then converged, but the runner's failure pattern included it. The runner now
fails a run on ngspice's exit status, on its Error lines, on "timestep too small"
and on a missing waveform file, and no longer on that warning.

make lockrange failed on a row not yet built
--------------------------------------------

The first ``make lockrange VTUNE=0.6`` measured every edge (197, 334, 492 and
563 MHz at -10, -5, 0 and +3 dBm, lockrange bench, typical, schematic) and then
stopped with "the bench failed at typical". ``signoff sim`` exits 1 when any row
of the bench has no value, and the Adler model's row (``model_agreement``) has
none until the model is built, but the make entry point took that exit status
for a failed simulation. The same run printed nothing for about 25 minutes. The
entry point now reads the rows that ``signoff sim`` reports. A row whose figure
the bench never prints is a note where the pending list gives it as not built,
and a failed run, a missing edge or any other row without a value still fails.
It also follows the bench's log while the bench runs and prints a line as each
lock run finishes.

Extracted tank ran 4.5% low
---------------------------

Once the core was drawn and its estimated wire loads removed, the function bench
no longer locked at typical (drift 1183 deg, output at 4.859 GHz, extracted core).
In the core block bench the nominal band ran free at 4.831 GHz at VTUNE 0.6 V
against 5.051 GHz on the schematic. Extraction gives the varactor plates (VA1,
VA2) 108.5 fF each and the collectors 35.4 fF each, where the schematic had
estimated 15 and 20 fF, because the plate wires run the length of two columns of
ten varactors and sit over the ground bus. We lowered Lp from 0.95 to 0.87 nH with
the turns ratio held at 0.4. The nominal band then runs at 5.048 GHz (core block
bench, typical, extracted) and the function bench locks again (drift 0.043 deg,
506 mV of output swing, typical, extracted).

Base current read as saturation
-------------------------------

The first soft-saturation figure compared the pair's mean base current with its
mean collector current over the DC beta at that mean. It read 6.0 to 6.1% at the
slow corner and 8.6 to 9.4% at the fast corner (band bench, extracted), although a
DC grid of one half put the forward base-collector current at 0.37% of the base
current at most. Beta falls over the pair's current pulses, so the mean of Ic/beta
over a pulse lies above the mean Ic over beta at the mean. The bench now also reads
the base current that the run's own Vbe waveforms draw at Vbc = 0. The first cut of
that reference swept a self-heating device, which heated itself at each DC point
far more than the pair does on average, and it read -13.1% at the slow corner. The
reference device now runs without self-heating, and the pair's heating enters as
the one Vbe offset that gives the run's mean collector current. It reads 0.9 to
1.0% at the slow corner and -2.6 to -2.1% at the fast corner (band bench,
extracted).

Lock range short of the stretch once extracted
----------------------------------------------

On the schematic the lock range at 0 dBm and VTUNE 0.6 V was 492 MHz, 8 MHz
short of the specification's stretch of 500 MHz. With the core extracted it fell
to 432.0 MHz (9.8896 to 10.3220 GHz, lockrange bench, typical), because the
extracted plate and collector wiring lowers the tank's L/C ratio. The gate swing
at 0 dBm was 77.5 mV (function bench, typical, extracted). Each attempt below
changed the schematic and the layout script together and passed the core's own
sign-off (DRC, LVS and its span rows) before its benches were run.

1. Cc from 150 to 300 fF (14.1 x 14.1 um) and the input follower's sink from 15
   to 20 units, so the follower can pull INJ down into the larger load at 0 dBm.
   The lock range rose to 552.3 MHz (9.8313 to 10.3844 GHz), but the gate swing
   reached 98.2 mV, the power 9.06 mW (from 8.49) and the start-up deck fell from
   259.8 to 249.0 mV at 40 ns (slow). Runs with the sink back at 15 units and
   with 60 ns of start-up showed why: the free-running swing at the slow corner is
   still growing at 40 ns (251.4 mV there, 268.6 mV at 60 ns), and the larger
   Cc, with Rg at 4 kohm, slows the tail gate after power-up (Rg(Cc + Cgg) near
   2 ns) and costs part of that growth.
2. Cc at 300 fF, the sink back at 15 units, and Rg from 4 kohm to 2.9 kohm
   (rppd 5.4 um), which returns Rg(Cc + Cgg) to 1.4 ns. Lock range 519.5 MHz
   (9.8480 to 10.3675 GHz), gate swing 94.6 mV, power 8.57 mW, start-up 254.8 mV.
   The start-up still sat 5 mV below the drawn core's figure.
3. As attempt 2 with Rg at about 1.2 kohm (rppd 2.0 um), chosen from hand runs of
   the start-up deck at the slow corner with Rg at 2.0 and 1.2 kohm (256.9 and
   258.7 mV). At 10 GHz the gate node is still set by Cc and Cgg, so the lock
   range stays at 519.5 MHz (9.8482 to 10.3678 GHz). The gate swing is 94.0 mV,
   the power 8.56 mW and the start-up deck 258.7 mV (slow).

The third attempt stands. It meets the stretch with 19.5 MHz to spare, and costs
the start-up row 1.1 mV and the power row 0.08 mW against the drawn core with the
150 fF Cc. Locked at 0 dBm the tail's mean current rises from 1.82 to 1.90 mA,
so the collector swing and Vce,pk rise a little (1.098 V at typical, from
1.073 V). Every figure above is from ``signoff sim`` of the named bench on the
extracted core, with the other three blocks as schematics.

Lock range short of the stretch again with every block drawn
------------------------------------------------------------

With the input buffer, the bias block and the output buffer drawn as well, and
the top level carrying estimated wires between the blocks, the lock range at
0 dBm fell from 519.5 to 486.7 MHz (9.8600 to 10.3468 GHz, lockrange bench,
typical, the earlier bench that bisects from the centre). The tail gate swing
fell from 94.0 to 88.6 mV (function bench, typical). The drawn input buffer
alone took 4.3% of it, because INJ now carries 19.7 fF of its own wiring and the
sink's straps against the 10 fF that the schematic estimated. We kept the
buffer's layout and raised Cc, so that the attempts below continue the three
above.

4. Cc from 300 to 340 fF (15 x 15 um). The gate swing rose only to 91.0 mV
   (function bench, typical), which by the earlier scaling leaves the lock range
   near 500 MHz with no margin, so the lockrange bench was not run.
5. Cc at 410 fF (15 x 18.2 um, longer in y because a 16.5 um square broke
   Metal5 spacing to the varactor plates). The gate swing is 94.2 mV and the
   power 8.64 mW (function bench, typical), and the start-up deck reads
   255.5 mV at 40 ns (slow). The lock range is 507.4 MHz (9.8523 to
   10.3597 GHz, lockrange bench, typical, bracketed from the model).

The fifth attempt stands and meets the stretch with 7 MHz to spare. Every
figure here is from ``signoff sim`` of the named bench with all four blocks
extracted.


Sign-off run past half an hour
------------------------------

With all four blocks extracted, ``.ci/run`` took 31.4 minutes (1883 s, CI run
of 2026-12-24 09:24). signoff starts the bench runs in the order of the
specification's rows (read from the start times of the run folders), so the
lockrange bench, the longest single bench at 11.4 minutes, started 12 minutes
into the run, once every band and weak run had started, and ran on alone at the
end. The Cc fault then reran it for 6.5 minutes, one lock run after another.
``make lockrange`` also passed the bench's 30-minute time-out, because it
measured all four powers in one bench run.

Each edge of the lockrange bench now starts with four lock runs together (20
and 10 MHz inside the prediction, the prediction and 10 MHz outside), which
settle both the nominal edges and the Cc fault's in one round and reach the
same edges as one run at a time (lockrange bracket tests). The band survey
interpolates the next code in log f instead of halving the bracket, which
gives the same band with fewer free runs (band bench, slow: 8 surveyed codes
against 10, the same figures; weak bench, typical: the same figures). ``make
lockrange`` runs one bench a power, 21 minutes in all. Its first version failed
at -10 dBm, because a run at one power other than 0 dBm leaves the rows that read
the 0 dBm figures unmeasured, and make took that for a failed run; such a row is
now a note where another of the command's runs prints its figure, and a crash
still fails (make entry point tests). In the CI run of
2026-12-24 15:54 the lockrange bench took 5.2 minutes, the Cc fault's run 4.3
minutes, and ``.ci/run`` 22.0 minutes (1322 s) with every figure as before.


Divide-by-three input path
--------------------------

The notes below were met while the variant's input buffer and split were sized.

Collectors off antiphase. The first input buffer put its collectors 158.6 degrees apart
instead of 180 (hand run of the input path at 0 dBm, typical, with 290 ohm loads and no wire
loads). With one base driven, the shared emitter follows the higher base, and the tail's
capacitance draws a current at the input frequency that the pair passes to both collectors in
phase. A 45 fF MIM from the driven base to the tail now supplies that current (38 fF before
the wire loads were added), and the antiphase error at 0 dBm is within 0.8 degrees at every
corner (inbuf bench). The cancellation does not hold while the pair saturates, and at +3 dBm
the error is still -4.3 to -7.5 degrees. That part is open.

Split crossover outside the sweep. The split bench first swept 9.5 to 10.5 GHz, and its
crossover measure found nothing at the slow corner (split bench, slow), because R and C both
sit at their worst case there and move the crossover to 8.42 GHz. The sweep now runs from 7 to
13 GHz, which holds the fast corner's 12.12 GHz too. The I/Q amplitude error of about 1.5 dB
at those corners is open.

Drive short of the aim. The whole input path gives 100 to 105 mV on each split output at 0 dBm
and typical (split bench), against an aim of about 0.2 V. The followers' emitters idle one Vbe
below VCC, 0.16 V at the slow corner, and a first-order split passes at most 1/sqrt(2) at
crossover. Raising the collector loads gained 7% and worsened the +3 dBm antiphase error. No
fix within the block is known, and the drive is left for the feasibility run to judge.

Drive at the injection bases. The whole variant locked at 10.05 GHz with a pull-in time
constant near 10 ns (function bench, typical, schematic), which points at an input lock range
near 100 MHz against the variant's row of 150 MHz. With the half's real injection input in the
split bench (200 fF into an Nx=2 base, about 31 fF an output with its wiring), the bases saw
only 76 mV at 0 dBm and 62 mV at -5 dBm (typical), against 0.15 to 0.2 V in the feasibility
bench. Each split output passes about half of INP, because its load is comparable to the split's
own 42 fF, and the followers pass about 0.7 of the collector swing, because their output
impedance at 10 GHz is the 400 ohm collector divided by the current gain there. Every attempt
below is the lock bench at 0 dBm, band 8 and VTUNE 0.6 V, typical, schematic, unless named.

1. Input tail 1.2 to 2.0 mA, followers Nx=2 to Nx=4, sinks 12 to 20 units, split 379 ohm and
   42 fF to 253 ohm and 63 fF. Hand runs of the split bench with these scaled put the bases at
   105 mV at 0 dBm and 84 mV at -5 dBm. The function bench read a time constant of 7.8 ns and
   19.0 mW. Nothing locked at 9.975, 10.10 or 10.125 GHz (drift over the judged window 112,
   108 and 152 degrees on I), so the range stayed near 100 MHz. With that buffer, a
   split of 190 or 379 ohm gave 2 to 4% less at the bases and 632 ohm 17% less. More current
   than this does not fit the 20 mW row.
2. As 1, with the injection base offset lowered from 65 to 40 mV (XROFF about 270 ohm): locked
   at 10.05 GHz with a time constant of 4.4 ns. At 0.2 V of drive the feasibility bench had
   preferred 65 mV, but at half of that drive a smaller offset injects more.
3. As 1, with the offset at 25 mV (XROFF about 170 ohm): 2.3 ns at 10.05 GHz, and both outputs
   lock from 9.95 to 10.1125 GHz (9.95, 9.975, 10.05, 10.075, 10.10 and 10.1125 GHz locked;
   9.90, 9.925 and 10.125 GHz not). The range is therefore between 162.5 and 200 MHz, which
   meets the variant's row. The stretch of 300 MHz is not met. The figures of each point are in
   the half's note.

A larger XCx in the input buffer (52 fF, for the 20-unit tail) brought the antiphase error at
0 dBm to 0.03 degrees at typical (inbuf bench), but the lock bench at 10.1125 GHz then drifted
4.6 degrees against 1.05 with 45 fF, so XCx stays at 45 fF.


The notes below were met while the input path was fitted to base injection (architecture, V9).
The ``split`` and ``inbuf`` benches carry a copy of one side of a half under base injection on
each output (0.5 pF MIM, 2 kohm rppd to VCC, the transformer, two Nx=2 bases at 0.5 mA). Scratch
runs are one chain of the ``split`` bench at 0 dBm and 10.05 GHz unless named, and quote the
smallest of the four bases.

Drive under base injection. The sizes of the first base injection runs gave 96.3 mV at
typical (scratch), the ``split`` bench 96.8 mV once the follower coupling MIM was 400 fF. Each
attempt below kept the power within the variant's budget.

1. Split impedance with a 10.05 GHz crossover: 150, 190 and 320 ohm gave 93.2, 96.8 and 92.5 mV
   against 96.3 mV at 253 ohm. The load is about 40 fF an output, a little above the first
   cut's, which does not move the best impedance.
2. Follower and pair currents traded within about 6 mA (tail 16 to 28 units, sinks 16 to 24,
   Nx=2 to Nx=6, loads 2.0 to 3.2 um): 83.9 to 99.0 mV. The follower's output impedance at
   10 GHz and the slow corner's 0.16 V of emitter headroom set the drive, not the pair.
3. Push-pull sinks, each sink's gate AC coupled from the opposite collector (20 units on
   500 fF, 10 units on 300 fF beside 10 fixed, 6 units on 200 fF beside 14 fixed): 32.2, 47.1
   and 60.3 mV. The sink's gate capacitance loads the collector, and the collectors fell from
   287 to 59 to 143 mV. Coupled from the opposite output instead: 74.3 mV, and the buffer drew
   9.6 mA instead of 6.2 mA.
4. A second-order polyphase split (an all-pass first stage, then a four-phase ring), which
   passes 0.62 to 0.78 of an ideal antiphase source to the bases against 0.45 for the
   first-order split: 67.9 to 97.6 mV, because the ring loads INP several times harder and INP
   fell from 207 mV to 88 to 148 mV. Its I outputs also take their R from the first stage and its
   Q outputs from INP, so at 3.35 GHz they differ by 60 to 140 ohm (design review, VR7).

The 400 fF coupling MIM is kept. A larger drive needs the split ahead of two gain stages, which
gave 165 mV at 3.9 mA in a scratch copy of the chain but needs four buffer outputs and new ports
(``ilfd3_inbuf``, "Operation").

Split balance over corners. The first-order split's crossover follows the rppd and MIM corners
(8.43 GHz slow, 12.14 GHz fast, ``split`` bench), so the I/Q amplitude error at the bases is
1.55 and -1.60 dB at 10.05 GHz, 0 dBm. Attempts, each at typical, slow and fast:

1. The all-pass and ring split of the note above (250 ohm, 63 fF in both stages), ideal
   antiphase drive: -0.49 and +0.57 dB and 0.58 degrees at 10.05 GHz (slow, fast). It holds the
   balance but not the drive or the impedances at f0.
2. An RC-CR stage followed by a four-phase ring (100 ohm and 158 fF, then 250 ohm and 63 fF),
   whole chain: within 0.19 dB and 0.13 degrees at every corner, but the bases fell to 68.7,
   57.3 and 76.6 mV (typical, slow, fast) against 96.8, 67.2 and 94.3 mV, because the first
   stage loads the followers. With 150 and 200 ohm stages or 200 and 150 ohm, 70.6 and 63.7 mV
   at typical.
3. The split ahead of two limiting pairs (scratch copy of the chain): 1.19 and -1.04 dB at
   0 dBm (slow, fast), because a 300 ohm split at RFIN leaves the pairs short of full switching
   at those corners.

This is open. A second-order split closes the balance at the cost of 15 to 29% of the drive,
and the drive is worth more to the lock range than 1.5 dB of I/Q balance.

Antiphase error of the input buffer. The buffer's P/N error is 7.2 to 7.5 degrees at -5 dBm
and -8.0 degrees at +3 dBm (slow, ``inbuf`` bench). Scratch runs at -5 and +3 dBm, typical and
slow (the present buffer read 7.2 and -3.1 degrees at typical, 7.3 and -8.2 at slow in the same
runs):

1. XCx 35 fF: 9.1 and -1.0 degrees at typical, 9.4 and -5.7 at slow.
2. XCx 55 fF: 5.4 and -5.1 at typical, 5.2 and -10.3 at slow.
3. A neutralizing capacitor from B1 to CP, 4 fF and 8 fF: 8.9 and -3.3, 10.2 and -3.8 at
   typical, 8.8 and -8.9, 9.8 and -10.0 at slow.

XCx moves the error from one end of the power range to the other, and the span between -5 and
+3 dBm stays near 15 degrees at the slow corner. The neutralizing capacitor adds common mode
instead of removing it, because B2 is held at AC ground and no antiphase node exists to feed
it from. This is open. Under base injection the error is common mode at the pair's bases, and
the differential quadrature at the bases stays within 0.3 degrees at every power and corner
(``split`` bench). A second differential stage would reject it, at the cost of its own current.

Split outputs unequal at f0. The four split outputs read 230.9 - j102.7 ohm (IP) and
215.8 - j88.9 ohm (QP) at 3.35 GHz and typical, 20.5 ohm apart (``split`` bench), and 20.2 to
20.3 ohm apart at slow and fast. They are equal with an ideal source (222.9 - j80.7 ohm, scratch),
so the spread comes from the followers' output impedance, about 19 - j15 ohm at f0. Attempts at
typical, scratch: 24-unit sinks 19.0 ohm, 24-unit sinks with Nx=6 followers 16.9 ohm, the
RC-CR and ring split 16.4 ohm, the all-pass and ring split 138.5 ohm. This is open (design
review, VR7). The split ahead of two gain stages makes the I and Q outputs equal by symmetry (IP and QP
both 388.9 - j46.0 ohm, scratch, typical), but needs new ports.

The notes below were met while the input buffer and the split were drawn. Scratch copies of
``signoff/ilfd3.toml`` took the blocks either from their layouts or from the schematics as they
were before drawing, with their estimated wire loads.

Split MIMs too close. The first drawn split had its four MIMs 2 um apart, and its quadrature
error at 3f0 read 0.37 degrees (``split_quadrature`` bench, typical, extracted), against
0.02 degrees on the schematic. Each I MIM's top plate then faced a Q MIM's top plate across
each axis, and those plates are the two inputs, so each I output coupled 0.66 fF to its own
input and 0.42 fF to the other. The Q outputs also carried 0.89 fF more to ground, from their
bottom plates' rims. Scratch runs that deleted one group of these capacitors from the extracted
netlist moved the error from 0.37 to between 0.07 and 1.17 degrees, so the groups partly
cancelled. With the MIMs 4 um apart the couplings fall to 0.36 and 0.23 fF, the outputs' ground
capacitances come within 0.17 fF of each other, and the error is 0.12 degrees at typical (0.13
slow, 0.11 fast).

Collectors unequal under the top band. With the buffer's top band 3.1 um above the follower
MIMs, CN carried 3.09 fF to GND and CP 2.79 fF (``signoff extract``), because the shunt's
ground sheet and the RFIN line sit over CN's MIM only. Raising the band by 3.5 um brought both to
3.16 fF, and 3.02 and 3.06 fF once XCx had moved down (next note).

Antiphase error of the drawn buffer. The first drawn buffer read 11.99, 5.64 and 0.06 degrees
at -5, 0 and +3 dBm (``inbuf`` bench, typical, drawn buffer and split), against 7.18, 1.96 and
-2.86 degrees with the schematics as they were. TAIL carried 33.2 fF of wiring against the 5 fF
that XCx had been sized with, and 21.3 fF of it belong to the 40-finger tail device itself
(scratch extraction of the bare device with its straps). A schematic run with 30 fF on TAIL
gave 11.29, 5.66 and 0.56 degrees (scratch, typical), so the tail explains the change. Attempts:

1. XCx moved down beside the collectors and the tail's drain bus covered on Metal3 only near
   the riser: TAIL 30.5 fF, and 11.77, 5.45 and -0.04 degrees (same bench, typical).
2. XCx grown from 5.4 to 6.6 um (about 66 fF) in the schematic run with 30 fF on TAIL: 7.43, 1.69
   and -3.29 degrees (scratch, typical). This restores the schematic's figures.

The drawn block's XCx was then sized on the extracted buffer, 5.8 um, as the note "Input
buffer's antiphase on the drawn tail" gives.

Divide-by-three half
--------------------

The notes below come from the first cut of the variant's half, ``ilfd3_half``,
and from its injection feasibility bench. Every figure is from ``signoff sim
signoff/ilfd3.toml`` at typical unless a corner is named.

Injection lock range below the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expected an input lock range of 340 to 450 MHz in antiphase and about
190 MHz with the drive on QI1 alone, from K near 0.16 to 0.21 (0.09 on QI1) at a
loaded Q of 4.7. The feasibility bench locked 9.92 to 10.12 GHz in antiphase
(200 MHz) and 9.98 to 10.08 GHz on QI1 alone (100 MHz), at 0.2 V on each
injection base. The tank's loaded Q is near 7, not 4.7, because the winding is
the only loss of consequence (its own Q is 6.7 at 3.35 GHz), and K is near 0.14
in antiphase and 0.07 on QI1 alone. The ratio of two between the drives is as
the plan expected.

We then tried to widen the range. Each attempt is the feasibility bench in
antiphase at 0.2 V on a 20 MHz grid from 9.76 to 10.30 GHz, with ``--at`` for
the device size (``nxi``) and the offset rppd (``loff``), or a copy of the deck
for the tail and the shunt.

1. QI1 and QI2 at Nx=4, offset 65 mV: 9.92 to 10.04 GHz with 10.02 GHz unlocked.
   The injection devices take too much of the tail and the locked swing falls
   to 467 mV.
2. Offset 35 mV at Nx=2: 9.96 to 10.06 GHz with holes. Offset 94 mV: 9.94 to
   10.12 GHz. Offset 123 mV: 9.96 to 10.10 GHz.
3. Nx=1 at 65 mV and at 34 mV: 9.96 to 10.12 and 9.94 to 10.12 GHz.
4. Nx=4 at 95 mV and at 123 mV: 9.90 to 10.10 and 9.92 to 10.10 GHz.
5. A tail of 14 units: 9.98 to 10.00 GHz with 244 mV locked, and 9.98 to
   10.04 GHz on QI1 alone.
6. A shunt rppd across the tank to bring the loaded Q down to the plan's value,
   1.2 kohm and 0.9 kohm: 10.00 to 10.06 GHz (237 mV) and 10.04 to 10.06 GHz
   (99 mV).

At 0.2 V the input is several thermal voltages, so at its peaks an injection
device takes the tail whatever E does, and the lock holds only while the
oscillation is strong against it. A smaller tail or a lossier tank therefore
narrows the range instead of widening it. We kept Nx=2 at 65 mV and the 20-unit
tail. The range meets the variant's row of 150 MHz and the stretch of 300 MHz
stays open.

Collector swing above the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan set the 2.0 mA core tail for Rp near 195 ohm and 0.25 V of collector
swing. With Rp near 290 ohm (the loaded Q above) the half swings about 0.44 V a
side free-running, and Vbc,pk of the pair reaches 0.575, 0.629 and 0.647 V at
the slow, typical and fast corners (half bench, band 8, VTUNE 0.6 V). Vce,pk
stays at or below 1.23 V. Lowering the tail or loading the tank would bring the
swing back, but both cost most of the lock range (attempts 5 and 6 above). The
tail stays at 20 units, and whether the base-collector junction conducts at the
fast corner is still to be judged from the base currents.

First half ran 4% high
~~~~~~~~~~~~~~~~~~~~~~

The first half, with the divider core's varactors and bank unchanged at 2 nH,
ran band 8 at 3.485 GHz in quadrature (half bench, VTUNE 0.6 V). The coupling
current is not in phase with the tank voltage, so the two halves settle off the
tank's own resonance by a few percent. The control without the lag shows it, with
its two senses at 3.221 and 3.413 GHz on either side of the resonance. We had
sized the tank from the feasibility bench, which has no coupling. A fixed 87 fF
MIM from each collector to ground put band 8 at 3.351 GHz.

Base injection stalled the halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first base injection followed the plan, with each secondary's cold end held
at VCC through 2 kohm and driven through 0.5 pF. In the feasibility bench it
locked over 355 MHz with 0.1 V behind 250 ohm, but with 0.1 V or 0.2 V straight
from the sources (96 and 192 mV on the cold ends) the half never started, even
with a 100 uA kick, and 0.2 V behind 250 ohm (161 mV) stalled it too (feasibility
bench, typical). Behind the real input path at 0 dBm the two halves stayed at
rest at 10.05 GHz with 80 mV at 3 f0 on the cold ends, even with the seed bursts,
and with 1 kohm as well (half bench, typical). The input switches the pair at
3 f0 before any f0 builds up, which leaves little loop gain, and the cold end's
impedance at f0 (about 270 ohm with 2 kohm, AC scratch deck) sits in series with
the bases and takes more of it. With 500 ohm the impedance falls to about 190 ohm,
and both halves start from rest and lock with 75 mV on the cold ends. The cold
ends now carry 500 ohm.

Base injection pulled the half low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cold-end network (2 kohm, 0.5 pF) and the first cut's 87 fF fixed MIMs,
band 8 ran at 3.301 GHz at VTUNE 0.6 V instead of 3.351 GHz (half bench,
typical, free-running), and the halves stood 1.2 to 2.0 degrees from quadrature.
The cold end's impedance at f0 is partly capacitive and sits in series with the
secondary, which lowers the frequency. A 53 fF fixed MIM put band 8 at 3.3515 GHz,
and 3.3518 GHz with the final 500 ohm and 1 pF.

Lock range of the halves short of the feasibility bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 500 ohm and 0.5 pF the two halves behind the real input path locked from
9.95 to 10.19 GHz and not at 9.90 or 10.20 GHz (half bench, typical, from rest),
against 355 MHz for one half with ideal sources behind 250 ohm. A 1 pF MIM locked
9.925 to 10.20 GHz. A 2 pF MIM and a 700 ohm resistor locked at neither 9.90 nor
10.25 GHz, with 118 and 238 degrees of drift at 9.90 GHz against 124 degrees for
1 pF, so neither helped. The half bench's halves carry the varactors' loss and
the coupling pair, and the 500 ohm that lets them start also shunts part of the
drive. We kept 1 pF.

Cold ends unequal at f0
~~~~~~~~~~~~~~~~~~~~~~~

The I half's cold ends see the split's RC outputs and the Q half's the CR
outputs. At 3.35 GHz they look like 222 - j160 and 207 - j151 ohm with 2 kohm and
0.5 pF, and 177 - j73 and 168 - j69 ohm with 500 ohm and 1 pF (AC scratch deck,
typical). The followers' output impedance reaches the RC outputs through their
resistor, so it adds more to the I side. In the half bench the cold ends carry
47.0 and 43.6 mV at f0 (typical, free-running). A shunt capacitance large enough
to dominate at f0 would short the input at 3 f0 three times as well, so we left
the difference and measured what it costs in the quadrature figures (half note,
"Cold ends at f0"). Not fixed.

Lower turns ratio stalled the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To widen the lock range we lowered the secondaries from 0.5 nH to 0.35 nH (n from
0.4 to 0.33), so that the same drive is a larger part of the base swing. With
ideal drive (0.1 V behind 250 ohm) one half then locked from 9.769 to 10.107 GHz,
338 MHz, exactly the width it had at 0.5 nH (9.776 to 10.113 GHz), and at
0.25 nH it did not start (feasibility bench, typical, ``--at lsec=...``). The
whole variant at 0.35 nH stayed at rest at 9.85 and 10.25 GHz, with 27 mV at the
outputs. At 0.42 nH it started so late at 9.85 GHz that it swung only 194 mV at
the end of the run, and it did not lock at 10.21 GHz (lock bench, typical, 0 dBm,
band 8, VTUNE 0.6 V, scratch copies).

From rest the input alone switches the pair at 3 f0, and the pair's mean
transconductance at f0 falls to about 4 Vt/(pi v) of its small-signal value (v
the 3 f0 drive at the base). The loop gain at f0 then comes to about Vb/(2 v), so
the halves start only while K, about v/Vb, stays below about 0.5. With 75 mV on
the cold ends the half already sits near that bound, and a lower turns ratio
loses as much start-up as it gains K. The secondaries stay at 0.5 nH.

Tail current alone did not widen the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 16 and 24 mirror units in the tail instead of 20, one half locked from 9.791
to 10.120 GHz (328 MHz) and from 9.795 to 10.092 GHz (297 MHz), against 338 MHz
(feasibility bench, typical, ``--at iref=80u`` and ``120u``). A smaller tail
lowers Vb, but the edge shift that the input gives saturates above v/Vb of about
one third (design review, VR9), and a larger tail lowers K. Because both K and
the start-up margin follow v/Vb, the tail helps only together with a lower
loaded Q (half note, "Lock range against start-up").

Tank shunt at the edge of the power row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower loaded Q did widen the range. A 4 kohm shunt across the tank with a
23-unit tail locks the whole variant from 9.86 to 10.19 GHz, 330 MHz, for
19.36 mW, and the half now carries it. We then tried 2.6 kohm with 25 units,
which locked from 9.84 to 10.20 GHz (9.83 and 10.21 GHz unlocked), 360 MHz, but
took 19.86 mW in the function run against the 20 mW row (lock and function
benches, typical, scratch copy). That margin would not hold a larger coupling
tail, which the mismatch row may still need, nor the spread of a drawn mirror,
so the 25-unit tail was not kept. The range beyond 330 MHz is limited by power.

Fifty Nx=4 varactors
~~~~~~~~~~~~~~~~~~~~

With twenty Nx=10 varactor junctions a side the two halves of a mismatch sample
ran -35.5 to +13.8 MHz apart, 17.0 MHz rms about the nominal -2.63 MHz, and the
varactors took about 16.4 MHz rms of it (mismatch bench, typical, with and
without the varactors' draw in a scratch copy). As a first step we split each
side into fifty Nx=4 junctions, the same 200 emitters. The samples then ran
-28.5 to -3.2 MHz apart, 12.8 MHz rms, and sample 7 free-ran 12.74 degrees off
quadrature (mismatch bench, typical, scratch copy), so its locked error would
still stand near 6 degrees. Band 8 also free-ran 8.7 MHz low (3.3343 against
3.3430 GHz), because the junction's bottom-plate capacitance grows as
Nx^0.975 and fifty Nx=4 carry 2.2% more of it. We then tried 96 Nx=2 junctions
a side, whose zero-bias capacitance lies 1.8% below twenty Nx=10, with the fixed MIM
raised from 53 to 60 fF (next note and the whole variant's mismatch notes).

96 Nx=2 varactors ran high on 53 fF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the fixed MIM was raised, the first four mismatch samples with 96 Nx=2
junctions free-ran coupled at 3.3511 to 3.3575 GHz, 14 to 25 MHz above the same
samples with twenty Nx=10 (mismatch bench, typical, scratch copy). The sidewall
and base-collector terms of the junction scale with Nx, so 96 Nx=2 (192
emitters) carry less of them than twenty Nx=10 (200 emitters). The fixed MIM
went from 53 to 60 fF. With 60 fF the nominal run free-runs coupled at 3.3451 GHz
against 3.3430 GHz with twenty Nx=10 and 53 fF (mismatch bench, typical, scratch
copy).


Divide-by-three whole variant
-----------------------------

Lock runs too short from rest. The first function deck of the variant ran 40 ns from
rest with the input present and read 6.45 degrees of drift on both outputs (function
bench, typical, schematic). The oscillation builds up within 3 ns, but the phase then
pulls in with a time constant near 10 ns, so the judged window from 20 to 40 ns still
held the end of the pull-in. Without a kick nothing shortens that, so the variant's
lock runs now settle 40 ns at 0 dBm and 60 ns below it, and every run reads its own
pull-in time constant. The weak bench makes its run once more, longer, when it has
settled for fewer than three of them.

Lock range far below the feasibility run. With the input path's own drive, about
0.10 V at each split output at 0 dBm, the whole variant locked only from 10.0233 to
10.0671 GHz, 43.75 MHz (lockrange bench, typical, schematic), against 200 MHz for one
half driven by ideal 0.2 V sources (feasibility bench) and the variant's row of 150
MHz. The lock range falls much faster than the drive below about 0.15 V.

Mismatch samples off quadrature. In the first sign-off run of the whole variant, seven
of the eight mismatch samples of the function run locked at 10.05 GHz with 1.29 to 4.52
degrees of quadrature error, and sample 7 did not lock (21.5 degrees of drift on I, 8.73
degrees of quadrature error) against the row's 5 degrees (function bench, typical,
schematic, CI run of 2026-12-25 00:16). The lock range is 151.25 MHz at the input, only
about 25 MHz either side at the output, so a half whose mismatch moves its tank by a few
tenths of a percent is pulled far from its own centre, and the coupling then holds the
two halves off quadrature. The function run also keeps the nominal band and VTUNE 0.6 V
for every sample, where a die would be calibrated. Not fixed yet. A wider lock range, a
stronger coupling pair (a larger coupling current holds the halves closer to quadrature
against a given detuning) and a calibrated mismatch run are the candidates, and the row
stays pending with its figure.

The mismatch bench later ran each sample free with its coupling held off in the
bench deck (typical, schematic). The two halves of a sample differ by -19.6 to
+12.0 MHz, and the quadrature error of every sample follows that detuning.
Sample 7's I half alone runs 30.8 MHz below the nominal half, beyond the output
half lock range of about 25 MHz. A calibration would take out the common offset
but still leave 19.6 MHz between its halves (ilfd3_half, "Mismatch samples").

Mismatch samples still off quadrature with base injection. With the input on the
secondaries' cold ends the lock range grew to 300 MHz (lockrange bench, typical,
schematic), and all eight mismatch samples lock at 10.05 GHz, sample 7 among them.
Their quadrature errors are 0.15 to 7.09 degrees, and samples 4 and 7 read 7.09 and
5.18 degrees against the row's 5 (function bench, typical, schematic). As an attempt
we raised the coupling tail from 7 to 10 mirror units in a scratch copy. Sample 4
then read 6.10 degrees and sample 7 4.32 degrees, the others 0.004 to 3.44 degrees,
with 19.34 mW at the nominal sample and 20.26 mW on sample 3 (function bench,
typical, scratch copy). One sample still misses, the supply rises by about 0.74 mW,
and its lock range and sense were not run, so the coupling tail stays at 7 units.

The varactors turned out to set most of the detuning (about 16.4 of 17.0 MHz rms,
mismatch bench, typical, scratch copy without their draw). With 96 Nx=2 junctions a
side instead of twenty Nx=10 and the fixed MIM at 60 fF, every sample locks and the
worst reads 3.53 degrees (function bench, typical, a copy of the schematic with
those varactors), at 3.7 times the CPU time of a run (ilfd3_half, "Varactors" and
"Mismatch samples"). That would take the variant's share of the CI run from about
120 to about 450 CPU-minutes, with its band runs near their 90-minute time-outs, so
the half keeps twenty Nx=10. Forty-eight Nx=4 junctions a side, at about twice the
CPU time, read 6.68 degrees on sample 7 (function bench, typical, scratch copy with
the tank shunt). The tank shunt that widened the lock range to 330 MHz then closed
the row with twenty Nx=10. Each half's lock window is wider at the lower loaded Q,
and the worst sample reads 4.50 degrees, sample 4 (CI run of 2026-12-25 15:26,
function bench, typical, schematic). Fixed, with half a degree of margin. The
forty-eight Nx=4 result shows that a given sample's draw, and so its error, moves
with the number of instances, so the finer arrays are no sure gain at a given
count.


Sign-off past its time-outs on a busy machine
---------------------------------------------

The ``.ci/run`` of the variant's first landing failed twice on a clean clone with
8 cores, after 62 and 74 minutes, where it had passed in 42 minutes elsewhere. The
two whole configurations ran side by side with signoff's default cores each, every
command bench added two ngspice workers of its own and each lockrange search eight,
so the load average stayed near 26. The band bench calibrated with about twenty
free runs in a chain, each got a third of a core, and the band benches at typical
passed their 30-minute time-out, which left their rows without a value.

The runs are now counted, and there are fewer of them. Every ngspice that a command
bench starts waits at one gate until fewer ngspice processes run on the machine
than it has cores, signoff's own deck runs included, and the lockrange and band
benches are served first. Both configurations start all their bench runs at once,
and each command bench has a 90-minute time-out. The calibration starts from the
nominal band and the measured step between codes, and walks VTUNE on its 0.3 V
grid only until two points bracket the target. It picks the same bands and VTUNE
as a survey of every band and whole curves (tuning tests), with 8 to 11 free runs
a corner instead of about 20 (band bench). The divider's free runs stop at 5 ns,
whose frequency lies within 20 kHz of the 8 ns run's, and the variant's at 12 ns
(0.06 MHz). The variant's lock runs settle 20 ns, against pull-in time constants of
2.3 to 2.9 ns at the centre of the band (band and function benches, typical), and every run of its lockrange search reads the same lock or no
lock after 20 ns of settling as after 40 (lockrange bench, typical). Its sense runs
stop at 30 ns, and the divider's weak runs settle 20 ns instead of 40, about twelve
of their pull-in time constants. The variant's lockrange bench has no model, so
each edge starts with the four inner ends of its search rather than a bracket round
a prediction.

A first cut let the divider's weak runs settle only 10 ns. Every lock run of the
divider reads the 20 ns window before the judged one too, which such a run does
not hold, so the weak rows gave no value (CI run of 2026-12-25 07:38). They settle
20 ns.

The whole ``.ci/run`` took 42.4 minutes and 288 CPU-minutes on 8 cores with the
first cut of these changes (CI run of 2026-12-25 06:52, GNU time), 54.9 minutes and
278 CPU-minutes with all of them and four busy processes beside it (CI run of 08:18),
and 47.4 minutes and 342 CPU-minutes with all of them alone (CI run of 09:16), against
about 400 CPU-minutes before. The bench run that came nearest its time-out took 37.5
of its 90 minutes. The same simulations cost about a fifth more CPU time with eight of
them on the 8 MB cache than with the busy processes taking some of the cores, so a
gate below the core count may cost little wall time, which is not measured yet. This
is still above the aims of 30 minutes and 200 CPU-minutes. Each run of the extracted divider costs about 4.7 times its
schematic's (15.0 against 3.2 CPU seconds for one 5 ns free run at typical), because
the extraction gives every MOS finger a device of its own, 204 PSP instances against
ten in the schematic. Turning self-heating off in the 40 varactor junctions saves
nothing (17.3 CPU seconds). A netlist of the project's own for the extracted blocks,
with each multi-finger device as one instance, would change every figure of the
divider, its lock range too, so it is left for later and the aims stay open in
``signoff/pending``.

We then measured that lever on a scratch copy of the band bench's extracted
netlists at typical, with every group of parallel fingers merged into one device of
the same total width and summed junction areas (204 PSP instances down to 10). One
5 ns free run in band 10 at VTUNE 0.6 V took 3.7 CPU seconds against 18.1 for
Magic's netlist, 4.9 times less, and ran at 4.9191 GHz against 4.9162 GHz. The
2.9 MHz (0.06%) comes from the finger-by-finger model's larger gate capacitance.
So the merged netlist would bring the divider's runs near its schematic's cost, but
it moves every figure of the divider that is signed off, and the aims stay open.
Three attempts are recorded here: the calibration search with the gate, the shorter
runs, and the merged netlist.


Divide-by-three output buffer
-----------------------------

First drawing off the Metal2 spacing and the via grid. The first ``ilfd3_outbuf`` layout
failed DRC with one M2.e and one V1.a error a side (``signoff run signoff/ilfd3_outbuf.toml
--only drc``). The base's Metal2 landing spanned the whole 1.95 um base strip of the Nx=1
follower and ran 0.23 um from the emitter's Metal2 over more than 1 um, where M2.e asks for
0.24 um. The collector's Via1 row started half a grid step off the 5 nm grid, so one via of
each row rounded to 0.195 um. The landing is now 0.9 um wide around the base riser and the
collector's via row starts on the grid. DRC and LVS then passed with no change to the devices.

Unequal loads on the drawn half
-------------------------------

The first drawing of the variant's half ran VBN to the coupling tail on Metal5
beside the tail, under the C2 trunk. The extraction then gave C2 0.59 fF more
than C1 (45.06 against 44.47 fF, ``signoff extract signoff/ilfd3_half.toml
ilfd3_half``), 0.67 fF of it to VBN. With the line moved between the two
collector risers, where it crosses the tracks of both collectors, the
difference fell to 0.32 fF (44.55 against 44.87 fF), because the line still ran
on the right of the axis. An open copy mirrored on the left brought it to
0.17 fF (44.80 against 44.97 fF). In the same drawing the top plate of XCK1
(INJP) sat 4 um from XCT and carried 0.75 fF to VT, so INJP read 6.74 fF
against 6.58 fF on INJN. Both XCK were moved 5 um outward, and both inputs now
read 6.58 fF.

Via1 spacing in the coupling tail
---------------------------------

The first drawing of the half's coupling tail strapped its drains and sources on
1.0 um bands with a Via1 cut 0.3 um from each end, which leaves 0.21 um between
the two cuts against the 0.22 um rule (15 errors of V1.b in the kit's DRC deck).
The bands are now 1.1 um, as in the core's tail, and DRC is clean.

Drawn half ran 3.9% low
-----------------------

Once drawn and extracted, the variant's half ran band 8 at VTUNE 0.6 V at
3.2873 GHz against 3.4203 GHz for its schematic with estimated wire loads (two
coupled halves with the inputs at AC ground, typical, scratch copy of the span
bench). Band 0 at VTUNE 1.2 V at the slow corner fell from 3.8013 to 3.5728 GHz.
The half keeps the divider core's varactor drawing, whose plate wires give VA1
and VA2 108.5 fF each, and the half's schematic carried no estimate for them.
The span rows of the drawn half are still met at every corner. In the whole
variant, with the drawn half and output buffer and the input path still a
schematic, band 8 ran free at 3.2321 GHz at VTUNE 0.6 V (make lock DIVIDE=3,
typical), against 3.3396 GHz on the schematics, and the calibration moved the
nominal input to band 5. As for the divider's core, we lowered Lp, from 2 to
1.87 nH, with Ls kept at a quarter of it. Band 8 then runs free at 3.3407 GHz and
locks at 10.05 GHz with 0.08 degrees of drift (same run).

Mismatch samples off quadrature on the extracted variant
--------------------------------------------------------

With every block drawn and extracted, the quadrature row's mismatch samples read
0.13 to 7.10 degrees, two of eight above 5, and sample 2 did not lock (drift
18.15 degrees, function bench, typical). The extraction renames and reorders the
devices, so each sample draws a new set of values, and the row had held with
half a degree to spare on the schematic's draw. The halves' detuning spanned
-25.0 to +18.6 MHz (mismatch bench, typical), most of it from the varactors'
draw, as on the schematic (half note, "Mismatch samples"). The lock range had
not moved, 320 MHz or more (lockrange bench, typical, which locked at 9.8572 and
10.1772 GHz). With the input buffer's tail feed resized (next note) sample 2
locked, at 6.36 degrees.

Finer varactors cost CPU time that CI does not have, so we passed less of the
junctions to the tank instead. The kit draws each junction's area with the same
sigma whatever its size, so only the series MIM can lower the share. At 1.2 pF
instead of 2.6 pF about 58% of the junctions' spread reaches the tank. The
fixed MIMs went from 53 to 214 fF to hold band 8 at VTUNE 0.6 V at 3.3374 GHz
(mismatch bench, typical, scratch copy). VTUNE now spans 71 MHz in band 0
against 126 MHz before, still 1.5 times the mean band step of 45 MHz (span
bench, typical, scratch copies). A 1.0 pF MIM would have left 60 MHz. The
samples now read 0.43 to 3.52 degrees, all locked (function bench, typical).
The cost is at the fast corner's bottom, band 15 at VTUNE 0, which the span row
of the half now meets with 6 MHz to spare (3.2609 against 3.2667 GHz, span
bench, fast).

Input buffer's antiphase on the drawn tail
------------------------------------------

XCx feeds the drive's tail current from B1. Drawn, the tail node carries 30.5 fF
of wiring against the 5 fF estimate, most of it in the 40-finger tail device, and
the P/N antiphase error went from 7.2 to 11.8 degrees at -5 dBm (inbuf bench,
typical, extracted). XCx at 6.6 um (66 fF) brought -5 dBm to 1.6 to 3.3 degrees
at every corner but pushed +3 dBm at the slow corner to -13.6 degrees. At 5.8 um
(51 fF) the error is 5.0 to 5.9 degrees at -5 dBm and at most 10.8 degrees at
+3 dBm, slow (inbuf bench, every corner, extracted). The error stays open in the
pending list.

Operating point lost on the extracted variant
---------------------------------------------

The first CI run on the drawn variant (2026-12-25 19:40, stopped) hung in one free run
of the band bench, band 5 at VTUNE 0.6 V at typical. ngspice reported a singular matrix
at VREF, and dynamic gmin, true gmin and source stepping all failed. The transient
operating point that followed had run for 40 minutes with no output when the run was
stopped, with the band bench 70 of its 90 minutes in. The extraction adds nets that
only capacitors and signoff's 1e15 ohm ties hold, such as the open copy of the VBN
line in the half. The same deck with rshunt=1e12 found its operating point by dynamic
gmin stepping and finished in under a minute (scratch copy of the run's deck). The
variant's configuration now sets rshunt=1e12, which draws at most about 1 pA from any
node. Every other bench of that run had finished: lock range 330 MHz, mismatch samples
0.43 to 3.52 degrees.
