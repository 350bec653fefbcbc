Design review
=============

The plan was reviewed before any design work by reading and hand calculation,
and a second reading of the plan followed. Each line below is a failing case
that the reviews showed, how severe it is, what the design does about it and
what covers it now. Row figures come from the ``signoff run`` of 2026-12-24
that the README's results section names, with all four blocks extracted from
their layouts, and block figures from ``signoff sim`` runs of the named block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At 0 dBm the follower overdrives the tail gate, the tail rectifies and
       its mean current rises 1.3 to 1.7 times, taking power past 12 mW and the
       pair out of soft saturation.
     - serious
     - Cc is 410 fF against the tail's Cgg, so the gate sees under 0.1 V at
       0 dBm (94.2 mV, function bench, typical). The tail is 15 mirror units.
       Locked at 0 dBm its mean current is 1.90 mA against about 1.50 mA that
       the mirror sets (1.27 times) and the supply power is 8.64 mW (function
       bench, typical).
     - ``power`` row; tail current and Vbc,pk printed by the function and band
       benches
   * - R2
     - With K near 0.5 to 0.9 a weak-injection Adler model errs by 15 to 36%,
       and a signed error fails a lone maximum whatever its size.
     - serious
     - The Adler model integrates the strong-injection phase equation, with
       K read from a locked large-signal transient at each input power, and
       the lockrange bench prints the magnitude of its error. At 0 dBm and
       VTUNE 0.6 V the model gives 517.4 MHz against 507.4 MHz on the
       transistors, an error of 1.97% (lockrange bench, typical, all four
       blocks extracted, CI run of 2026-12-24 15:54).
     - ``model_agreement`` row; model tests with a known Adler answer
       (weak injection) and with the strong-injection slip rate
   * - R3
     - Near the lock edges, and at -10 dBm, a short settle misreads many start
       phases as unlocked.
     - serious
     - Each lock run starts with a 0.4 ns burst into the tank in phase with
       half the input. Runs settle 20 ns, the weak runs at -10 dBm too, 12.9
       to 14.0 of their pull-in time constants of 1.36 to 1.59 ns (weak bench,
       every corner and sample). The lock-edge search also requires the 20 ns
       window before the judged one to be locked.
     - ``weak_corners``, ``weak_mismatch``, ``lockrange``; lock test with a
       slowly settling phase
   * - R4
     - A dead core passes the input's feedthrough with a steady phase, and a
       free-running output within 0.7 MHz of f_in/2 drifts under 5 degrees.
     - moderate
     - Phase from OUTP - OUTN cycle by cycle, unwrapped by counting cycles.
       The weak bench sets the free-running output to 5.002 GHz within 0.02%.
     - lock tests (feedthrough, 1 MHz off, locked); the planted reversed
       secondary fails ``startup`` (under 0.01 mV against 200 mV)
   * - R5
     - At the fast corner and VTUNE 0 the varactor is biased forward far enough
       to conduct and load the tank.
     - moderate
     - VREF is VCC/4 (0.33 V at the fast corner). Free-running at VTUNE 0
       the forty junctions draw 0.37 uA in all (core block bench, fast), and
       the fast corner's 9.80 GHz run locks in band 15 at VTUNE 0.92 V (band
       bench).
     - ``band_9g80`` at the fast corner; varactor current printed by the core
       block bench
   * - R6
     - Three bits with 2.5% steps cover the corners with too little overlap.
     - moderate
     - Four binary bits of MIM, 41 to 329 fF a side. The nominal band moves
       by 1.6 to 1.8% a step against 2.8 to 3.2% of VTUNE range (band bench,
       typical).
     - band rows at every corner; curves printed by the band bench
   * - R7
     - A slow tail gate (26 ns) leaves the tail off at 40 ns, and a symmetric
       core in a noiseless transient may never start.
     - moderate
     - Rg(Cc + Cgg) is about 0.7 ns. The startup deck ramps the supply from
       zero and adds a seeded 10 nA imbalance. It reaches 255.5 mV at the slow
       corner.
     - ``startup`` row
   * - R8
     - Sinks that work from 0.1 V are wide, and 1.5 mA followers slew too
       slowly for the 100 fF load.
     - moderate
     - Output followers at 2 mA (20 units) with Nx=2, AC coupled. The block
       bench gives 338 to 414 mV, and the band bench 390.7 mV or more
       locked.
     - ``swing`` row at every corner
   * - R9
     - One point per band is not a tuning curve, and the lock edges take 12 to
       14 runs.
     - moderate
     - The band bench surveys all sixteen bands at mid tuning and runs
       five-point curves of the bands it picks. The lockrange bench bisects
       each edge to 10 MHz in its own worker.
     - CI wall time of each landing
   * - R10
     - Worst S11 with the follower's negative input conductance is within
       3 dB of the limit.
     - moderate
     - The shunt is 46 ohm and the follower Nx=1, which keeps its input
       capacitance near 80 fF (input buffer bench). Worst S11 is -17.3 dB (s11
       bench, slow).
     - ``s11`` row at every corner
   * - R11
     - With a larger Rp the slow corner's swing takes Vbc,pk past 0.4 V.
     - moderate
     - Tail set from the measured Rp and the turns ratio held at 0.4.
       Vbc,pk (0.55 V slow, 0.57 V typical, 0.59 V fast, band bench) turned
       out to be the wrong measure. Judged by the pair's own base current, as
       in F4, the pair stays at most in soft saturation at every corner.
     - ``ib_saturation_pct`` printed by the band bench (F4)
   * - S1
     - The followers' outputs idle at 0.18 to 0.56 V, which cannot bias the
       next CML divider's clock pair, and a 100 fF bench load accepts any DC
       level.
     - serious
     - Each output is AC coupled through 0.79 pF of MIM, and the receiver
       biases its own input. Every bench loads each output with 100 fF and
       5 kohm to a 1.0 V source standing for that bias. The outputs sit at
       1.00 V at every corner (output buffer bench).
     - ``swing`` row; output buffer bench
   * - S2
     - Nothing tells the user of a die how to choose BAND. A slow die in the
       nominal band cannot reach 10.3 GHz at any VTUNE.
     - moderate
     - The interface defines a calibration with the input off (README,
       section on choosing the band). The band, weak and lock benches follow
       the same procedure.
     - band rows at every corner

Layout and model review
-----------------------

A third reading covered the layout and model plan and the landed first cut. Its
cases are below, with the fixes that went in when the core was drawn. Figures
are from the extracted core unless a run is named schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - signoff rebuilds every extracted npn13G2 with ``nx`` alone, so the
       forty varactors lose ``selft=0`` and the operating point that stalled
       at the fast corner in the first cut may stall again.
     - serious
     - The schematic's varactors now keep their self-heating as well, so both
       netlists agree. Every bench converges at the three corners and the four
       crossings. Most operating points print "The temperature limiting
       function received NaN" once and then converge by gmin stepping, with or
       without ``selft=0`` on the varactors.
     - every row at every corner on the extracted core; ``make crossings``;
       core block bench at the fast corner in bands 0, 10 and 15 at VTUNE 0
       and 1.2 V (core design note)
   * - L2
     - A model fault written as a schematic patch never reaches a bench once
       its block is drawn.
     - serious
     - The fault draws Cc a tenth of its size (l=1.82u for 18.2u) in the
       schematic and the layout script together and rebuilds with ``make
       layout``, so LVS still matches. The INJ wire ends at the MIM's centre,
       so it follows the capacitor's length. The model's lock range falls
       from 517.4 to 233.4 MHz and the transistors' from 507.4 to 193.4 MHz
       (lockrange bench, typical).
     - the fault ``cc_tenth`` (fails ``lockrange``); its first lines give both
       lock ranges
   * - L3
     - Q read from an AC run with the pair biased sees the pair's negative
       conductance, so the model's lock range reads far too wide.
     - serious
     - The model's AC run holds the pair's bases at VCC, and the secondaries
       drive the bases of a second copy of the core whose collectors sit on
       VCC, so the primaries see the same reflected load. Q is 8.58 at
       typical (band 8, VTUNE 0.6 V), and the model's lock range at 0 dBm
       is within 2% of the transistors'.
     - ``model_agreement`` row; model tests with a known parallel tank
   * - L4
     - The extracted netlist renumbers devices, so the tail current and the
       pair's fundamental cannot be probed for K.
     - serious
     - K comes from the gate voltage at f_in (the net ``g`` keeps its name in
       the extracted core), the tail's transconductance from a DC sweep of
       IREF and the windings' mean current. On the schematic it reads 0.416
       from ports against 0.396 from device probes at 0 dBm (model_check
       bench, typical), and the model's note gives the rest of that check.
     - ``model_agreement`` row; ``model_check`` bench (by hand, schematic);
       K tests with a synthetic lock
   * - L5
     - At the slow corner the free-running swing settled at about 240 mV
       against 200 mV, because the mirror gave about 20% less tail current
       there.
     - moderate
     - The reference's drain shifter is a unit NMOS driven from 3/4 VCC,
       which holds the reference drain at 0.21 V at the slow corner, and the
       tail is 15 units. A copy at the slow corner's 0.18 V carries 96.0 uA
       (bias block bench). The start-up deck reads 255.5 mV at 40 ns (slow),
       and the guarded schematic run, made before the other blocks were drawn,
       267.1 mV.
     - ``startup`` row; guarded start-up run (core design note)
   * - L6
     - The model fault reruns the long lockrange bench in CI.
     - moderate
     - The lockrange bench brackets each edge between the model's prediction
       plus and minus 10 MHz, the edge resolution, and moves the bracket by a
       doubling step where the prediction is wrong. The first four runs of
       an edge go together (20 and 10 MHz inside the prediction, the
       prediction, 10 MHz outside), so an edge from 20 MHz inside to 10 MHz
       outside takes one round of lock runs, the Cc fault's edges among
       them, and a wrong prediction costs a few more rounds, never an open
       search. The lockrange runs go first at the gate on the machine's
       cores.
     - CI wall time at each landing (the Cc fault's lockrange run 13.8
       minutes with four busy processes beside CI, CI run of 2026-12-25
       08:18); lockrange bracket tests
   * - L7
     - In a single row Q1A Q2A Q2B Q1B the axis maps C1 onto C2 only by
       construction of unequal wires.
     - moderate
     - The pair is a cross-quad, Q1A and Q2A over Q2B and Q1B. Extracted, C1
       and C2 carry 35.50 and 35.60 fF and B1 and B2 carry 5.68 and 5.84 fF.
     - ``lvs`` in the core's sign-off; extracted capacitance (core design
       note)
   * - F1
     - The README gave a lock range that the run it cited did not print.
     - moderate
     - Every figure in the README comes from the run that its results section
       names, the lock edges included.
     - README results section
   * - F2
     - The pending row ``rule_scripts`` promised a script of our own for
       LU.b and the wide-metal rules, which the kit deck already holds.
     - moderate
     - The row says that no such script is written. The kit deck that
       signoff's drc runs holds LU.b (20 um) and M1.e, M1.f, Mn.e, Mn.f and
       TopMetal2's wide rule, but its Mn.e misses a space between two lines
       that are both wider than 0.39 um (the row gives the scratch run).
     - ``drc`` in the core's sign-off
   * - F3
     - At the fast corner the off bits' plates swing about 0.3 V either side of
       their 0 V bias and may forward-bias the switches' drains.
     - moderate
     - None needed. Against plates biased at VCC, the off bits at 0 V cost
       0.1% of the tank's Rp and 0.25 to 0.7% of the swing, and lower the
       band by 5 to 10 MHz, which the calibration absorbs (fast, band 12,
       copies of the core block bench, schematic and extracted).
     - core design note, off bank bits
   * - F4
     - Soft saturation was judged by a 0.4 V bound on Vbc,pk, which a cold
       junction passes without conducting, while the hot fast corner was not
       judged.
     - moderate
     - The band bench reads the pair's mean base current against the base
       current that its own Vbe waveforms draw at Vbc = 0. Locked at 0 dBm it
       reads at most 0.94% at the slow corner and 0.21% at the fast corner,
       the hottest, so the base-collector junction carries at most a few
       tenths of a percent of the base current (soft saturation at most).
     - ``ib_saturation_pct`` printed by the band bench; base-current tests
   * - F5
     - The worst breakdown case is slow process, -20 C and 1.32 V, not the
       fast corner.
     - moderate
     - Run with the crossings. Locked at 0 dBm, Vce,pk is 1.172 V there
       (lock bench, ``make crossings`` with all four blocks extracted).
     - crossings note
   * - F6
     - ``make lockrange`` failed on the model's row, which has no value until
       the model is built, and printed nothing for 25 minutes.
     - moderate
     - A row that the pending list gives as not built, and whose figure the
       bench never prints, is a note. A line is printed as each lock run
       finishes. The four powers run as one bench run each, because together
       they passed the bench's 30-minute time-out once all four blocks were
       extracted.
     - make entry point tests (fake sign-off runs)

Divide-by-three variant review
------------------------------

The variant's plan was read by a reviewer with no part in it, by hand calculation
and without simulation, and each finding was checked before the plan was fixed.
Figures are from the schematic with estimated wire loads, from the ``signoff run
signoff/ilfd3.toml`` of the CI run of 2026-12-25 15:26, unless a bench run is
named. VR6 to VR10 are findings on the second cut of the injection (base
injection).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - VR1
     - The coupling pair and the core pair take their drive from base nodes
       through identical transformers, so both senses (Q lagging and Q
       leading) grow with equal amplitude and the sense follows the start. A
       kicked lock run would choose the sense and hide this.
     - serious
     - Each coupling base takes the other half's base through 1 kohm of rppd
       into 60 fF to VCC, a lag near 52 degrees at 3.35 GHz. With the I half
       taking Q's bases crossed and the Q half taking I's straight, only the
       lagging sense grows. Without the lag both senses held (+90.5 degrees at
       3.221 GHz, -91.0 degrees at 3.413 GHz, scratch copy of the half bench,
       typical). With it a start with Q leading turns over within 3 to 5.5 ns
       (half bench, every corner). Lock runs start from rest with no kick, and
       a calibration free run kicks the I tank alone and is refused if it ends
       more than 10 degrees from quadrature.
     - ``sense`` row at every corner (0.99 to 1.09 degrees of quadrature error, the
       rest being VR7); band and quadrature rows, run from rest
   * - VR2
     - With the input on QI1 alone, K is about half of the antiphase drive's.
     - serious
     - The first cut took the input on QI1 and QI2 in antiphase, and locked
       over 151.25 MHz (lockrange bench, typical). The second cut drives the
       pair's own bases in antiphase through the secondaries' cold ends
       (VR6), which keeps the circuit symmetric under C1 and C2 exchanged,
       and QI1 and QI2 are gone. One half with ideal drive, 0.1 V behind
       250 ohm, locks over 155 MHz on QI1 and QI2 and 330 MHz on its cold ends
       (feasibility bench, typical).
     - feasibility bench (by hand); ``lockrange`` row
   * - VR3
     - A transformer with Q = 10 at 3.35 GHz has less loss than the
       specification's model, and with the specification's loss 1.3 nH
       starves the slow corner of swing.
     - serious
     - The transformer is the divider's model (Q = 10 at 5 GHz, so 6.7 at
       3.35 GHz) at Lp = 2 nH. The winding is the only loss of consequence, so
       Rp is near 290 ohm and the swing is larger than planned. The slow
       corner starts at 358.0 mV at 40 ns (startup deck) and swings 432.3 mV (band bench) locked.
     - ``startup`` and ``swing`` rows at the slow corner
   * - VR4
     - Free-running at 3.3333 GHz is 33 kHz from 10.0 GHz / 3, so a dead
       injection drifts 0.24 degrees in 20 ns and passes the weak row.
     - serious
     - The weak bench sets the free-running frequency to 3.3353 GHz within
       0.02%, and the run settles for at least three of its own pull-in time
       constants. An output 2 MHz above 10.0 GHz / 3 reads 14.25 degrees over
       20 ns in the lock measurement's test and fails.
     - lock measurement test (dead injection); ``weak`` row at every corner
       (at most 0.0075 degrees, settled for 21 to 26 time constants)
   * - VR5
     - The split loads the input followers, and a 1.3 mA follower leaves
       class A at +3 dBm.
     - minor
     - The followers are Nx=4 on 20-unit sinks (2.0 mA each). With base
       injection the variant starts from rest and locks at +3 dBm at
       10.05 GHz at typical and slow, and at 9.86 GHz, the low lock edge at
       typical (lock bench, half note, "Start-up"). The lock range at +3 dBm
       runs from 9.8588 to 10.1888 GHz, 330 MHz, the same edges as at 0 dBm on
       the bench's 10 MHz grid (lockrange bench, typical, ``ILFD_PINS=3``, as
       ``make lockrange DIVIDE=3`` runs each power), so the followers keep
       their drive there.
     - the +3 dBm lockrange run above (by hand); ``make lockrange DIVIDE=3``
   * - VR6
     - With base injection a small cold-end resistor shunts most of the drive,
       so the lock range falls well below the estimate.
     - serious
     - Each cold end is held at VCC through 500 ohm and driven through 1 pF.
       The resistor is below the 1 to 3 kohm of the plan, because with 1 kohm
       or more the input alone switched the pairs at 3 f0 and the halves never
       started from rest (half bench, typical, half note, "Lock range against
       start-up"). Through the real input path with this load the pair's
       bases carry 89.2 mV at 0 dBm and 71.3 mV at -5 dBm (smallest of four,
       10.05 GHz, split bench, typical). A 4 kohm shunt across each tank lowers
       the loaded Q from about 7 to about 6, and the variant locks from
       9.8588 to 10.1888 GHz, 330 MHz.
     - split bench (by hand); ``lockrange`` and ``lockrange_stretch`` rows
   * - VR7
     - The pair's f0 base current returns through the cold ends, which see
       the split's RC outputs on the I half and its CR outputs on the Q half,
       so the halves detune against each other.
     - serious
     - The four cold ends are not made equal. At f0 the I cold end shows
       177 - j73 ohm and the Q cold end 168 - j69 ohm (AC deck, scratch
       copy), because the followers' own output impedance reaches the RC
       outputs through their resistor. A shunt large enough to dominate at f0
       would short the input at 3 f0 as well. The half bench runs with the
       real input path attached (the cold ends carry 47.0 and 43.6 mV at f0,
       typical), and so does every bench of the whole variant. The sense row
       reads 0.99 to 1.09 degrees against 3, and the quadrature row 0.17 to
       0.42 degrees.
     - ``sense`` and ``quadrature`` rows at every corner;
       ``quadrature_mismatch``
   * - VR8
     - With base injection the 3f0 drive adds to the bases' peak at the lock
       edges, so Vbc,pk at the fast corner reaches about 0.665 V at the
       terminals, and at 85 C the model carries 0.13 to 0.25 mA of reverse
       transport. Judged only at the calibrated band centre, this is missed.
     - serious
     - The band bench reads ``ib_saturation_pct`` of both halves at every
       corner with the divider core's method (base current against
       forward-active operation at the same Vbe waveforms and mean collector
       current), and at the fast corner also at the last locked input near
       each lock edge of the 10.05 GHz setting (``ib_saturation_edge_pct``).
       With base injection and the tank shunt it reads -2.15 to 0.89% at the
       three calibrated inputs at the fast corner, at most 2.46% at typical
       and 3.60% at slow, and 0.18% and 5.27% at 9.9012 and 10.2123 GHz (Vbc,pk
       0.603 and 0.642 V, fast). The first cut, with injection devices beside
       the pair, read 6.39 to 9.07% at the calibrated inputs at the fast
       corner (band bench, schematic). The specification sets no number for
       it, and the turns ratio is not lowered, because a lower one stalled the
       start (half note, "Lock range against start-up"). A device held at
       Vbc = 0.7 V at 85 C reads far above 100% and one at Vbc = 0 within 1% of
       zero, so the method sees reverse transport.
     - band bench (``ib_saturation_pct`` at every corner,
       ``ib_saturation_edge_pct`` at fast); ``tests/test_saturation_ngspice.py``
       (known answer on the kit's models), ``tests/test_variant_saturation.py``
       (probes, coupling bases, edge search) and ``tests/test_base_excess.py``
   * - VR9
     - With the pair switching hard the 3f0 drive only moves the edges of its
       current, so K is about v/Vb and not 2v/Vb.
     - minor
     - K was budgeted as about v/Vb. The variant's lock range (330 MHz at a
       loaded Q near 6 with 89 mV at the bases) lies below the 390 to 590 MHz
       of the estimate, because start-up from rest bounds K near 0.5 and the
       cold-end resistor that allows the start takes part of the drive.
     - feasibility bench (by hand); ``lockrange`` row
   * - VR10
     - From rest the bases carry only the 3f0 drive, so the pair's f0 gain
       falls and the build-up slows, worst at the slow corner and +3 dBm.
     - minor
     - Every lock run starts from rest with the input present. At the slow
       corner the band runs lock at all three inputs (drift at most 0.153
       degrees), and the lock bench at the slow corner, band 5 and +3 dBm
       locks from rest (drift 0.171 degrees, time constant 1.96 ns). The
       halves start with 500 ohm on the cold ends and not with 1 kohm or more
       (VR6). The startup row reads 358.0 mV at the slow corner.
     - ``startup`` row; ``band`` rows at the slow corner; the lock run at
       +3 dBm in the half note
