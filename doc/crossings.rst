Crossings
=========

The sign-off corners move process, supply, temperature and the passives together,
slow with slow and fast with fast. A die can combine them otherwise, and some of
those combinations can be harder on the divider than any sign-off corner. We run
four of them as crossings. They carry no row of the specification, and their
configuration (``crossings/crossings.toml``) sits outside ``signoff/``, so CI
never runs them.

==================  =======  ======  =====  ==========  ====
Crossing            Process  VCC     Temp   rppd, MIM   HBT
==================  =======  ======  =====  ==========  ====
slow_cold_high      ss       1.32 V  -20 C  wcs         wcs
fast_hot_low        ff       1.08 V  85 C   bcs         bcs
slow_passives_fast  ss       1.08 V  -20 C  bcs         wcs
fast_passives_slow  ff       1.32 V  85 C   wcs         bcs
==================  =======  ======  =====  ==========  ====

slow_cold_high is the worst case for breakdown. With the secondaries' centre taps
at VCC the pair's peak Vce is about Ac (1 - n) + Vbe (ILFD architecture, design
decision D3). Cold, slow devices have the largest Vbe, so the emitters sit
furthest below VCC (design review of the ILFD plan, finding F5), and the highest
supply adds tail current and swing. The fast corner, which the
``vce_peak`` row judges, has the smallest Vbe. fast_hot_low puts the fast devices
at the lowest supply, to check the headroom of the tail and the follower sinks,
the start-up and the swing there. The two passives crossings move the MIM and
rppd against the transistors, which the corners never do. They show whether the
band and VTUNE that the free-running curves pick still reach the input, and
whether the bias and the capacitive divider between Cc and the tail gate hold.

Running them
------------

``make crossings`` draws the layout, then runs the benches below at each
crossing with ``signoff sim``, one bench at one crossing at a time.

- The block benches ``bias``, ``inbuf``, ``outbuf`` and ``core``.
- The start-up deck, which ramps the supply from zero with no input and reads the
  output swing at 40 ns.
- One lock at 10.05 GHz and 0 dBm (``lock`` bench), with its band and VTUNE taken
  from the crossing's own free-running curves by the calibration that the band
  bench uses.

The core is simulated from its extracted layout (capacitance only) in the core,
start-up and lock benches. The input buffer, the bias block and the output buffer
are not drawn yet, so they are still schematics with estimated wire loads.

Each bench's log is kept in ``build/crossings/CROSSING/BENCH.log``, and its run
folder, with the decks and ngspice logs but no waveforms, in
``build/crossings/CROSSING/BENCH/``. A failed bench stops the run and keeps its
logs. A single bench at one crossing is run with
``build/venv/bin/python -m crossings.run BENCH --corner CROSSING``.
``build/crossings/figures.csv`` tabulates the latest kept log of each bench at
each crossing, so such a run replaces only its own figures. The whole run takes
about 15 minutes (17 CPU minutes). The lock bench runs two ngspice processes at a
time, the other benches one.

Results
-------

The figures below come from one ``make crossings`` run of 2026-12-24 (core
extracted, the other three blocks schematic), and all benches converged at all
four crossings. The extracted core's forty varactor devices come back without
``selft=0`` (design review of the ILFD plan, finding L1). ngspice printed "The
temperature limiting function received NaN" once during the operating point of
most runs, among them the core bench at each crossing, and the dynamic gmin
stepping that followed completed each time. The same message appears in the
typical lock run below.

For reference, the same lock was also run at typical
(``signoff sim signoff/ilfd.toml lock --corner typical`` with the same input,
extracted core). It reads a peak Vce of 1.067 V, a peak Vbc of 0.498 V, a base
current excess of 7.4%, 501 mV of output swing and 8.49 mW.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 13 13

   * - Figure (bench)
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - Output swing 40 ns after power-up, mV (startup)
     - at least 200
     - 334
     - 365
     - 292
     - 405
   * - Band and VTUNE (V) chosen for 10.05 GHz (lock)
     -
     - 5, 0.427
     - 12, 0.412
     - 9, 0.905
     - 9, 1.044
   * - Phase drift over the last 20 ns, deg (lock)
     - at most 5
     - 0.050
     - 0.033
     - 0.028
     - 0.057
   * - Output frequency, GHz (lock)
     -
     - 5.025
     - 5.025
     - 5.025
     - 5.025
   * - Peak Vce of the pair, V (lock)
     - at most 1.5
     - 1.146
     - 0.975
     - 1.093
     - 1.023
   * - Peak Vbc of the pair, V (lock)
     -
     - 0.552
     - 0.438
     - 0.448
     - 0.523
   * - Pair base current above Ic/beta, % (lock)
     -
     - 7.6
     - 7.0
     - 5.3
     - 10.1
   * - Output swing, mV peak differential (lock)
     - at least 200
     - 581
     - 418
     - 361
     - 569
   * - Tail mean current, mA (lock)
     -
     - 1.91
     - 1.71
     - 1.71
     - 1.99
   * - Supply power, mW (lock)
     -
     - 9.84
     - 7.27
     - 6.57
     - 10.62
   * - Mirror copy at VCC - 0.83 V, uA (bias)
     -
     - 108.5
     - 94.2
     - 103.5
     - 108.6
   * - VREF, V (bias)
     -
     - 0.330
     - 0.270
     - 0.270
     - 0.330
   * - Worst S11 of the input buffer, dB (inbuf)
     - at most -10
     - -17.3
     - -17.5
     - -17.4
     - -17.4
   * - Follower current, mA (inbuf)
     -
     - 1.30
     - 1.29
     - 1.03
     - 1.55
   * - Tail gate amplitude at 0 dBm, mV (inbuf)
     -
     - 74.6
     - 68.3
     - 56.5
     - 87.5
   * - Output swing, mV peak differential (outbuf)
     - at least 200
     - 415
     - 386
     - 330
     - 422
   * - Sink current, mA (outbuf)
     -
     - 2.04
     - 1.91
     - 1.86
     - 2.18
   * - Follower emitter level, V (outbuf)
     -
     - 0.391
     - 0.265
     - 0.156
     - 0.498
   * - Overshoot after a 20 mV step, % (outbuf)
     -
     - 1.2
     - 1.3
     - 0.6
     - 2.1
   * - Free-running frequency, band 8, VTUNE 0.6 V, GHz (core)
     -
     - 4.825
     - 5.303
     - 5.058
     - 5.061
   * - Collector swing Ac, V (core)
     -
     - 0.225
     - 0.248
     - 0.235
     - 0.252
   * - Free-running peak Vce, V (core)
     -
     - 1.018
     - 0.921
     - 1.023
     - 0.927
   * - Common emitter level, V (core)
     -
     - 0.493
     - 0.371
     - 0.257
     - 0.608
   * - Tail current, mA (core)
     -
     - 1.63
     - 1.57
     - 1.56
     - 1.74

No figure misses a limit of the specification. The start-up row and the
``vce_peak`` row are judged at one corner only, and both hold at all four
crossings as well. Supply power is limited to 12 mW at typical alone, so its
crossing figures are only printed. The highest is 10.62 mW at
fast_passives_slow.

Breakdown is worst at slow_cold_high, as expected. Locked at 0 dBm the pair
reaches 1.146 V there (lock bench), 0.35 V below the limit, against 0.975 to
1.093 V at the other crossings and 1.067 V at typical.

The least headroom is at slow_passives_fast rather than at fast_hot_low. There
the common emitter sits at 0.257 V (core bench) and the output followers'
emitters at 0.156 V (outbuf bench). The same crossing gives the lowest start-up
swing (292 mV, startup deck), the lowest locked output swing (361 mV, lock bench)
and the weakest tail gate drive (56.5 mV, inbuf bench). At fast_hot_low the hot
Vbe keeps the common emitter at 0.371 V (core bench).

Peak Vbc lies above the 0.4 V proxy for soft saturation of ILFD architecture,
design decision D3, at all four crossings (0.438 to 0.552 V), as it does at
typical (0.498 V, lock bench). That decision judges soft saturation from the
pair's base current instead, and the specification gives no number for it, so we
print the excess and judge nothing. It reads 5.3 to 10.1% (lock bench), against
7.4% at typical. The
cold crossing at 0.552 V reads 7.6%, close to typical, so its junction conducts
little. The highest, 10.1%, is at fast_passives_slow, where 85 C meets 0.523 V
forward.

Not run at the crossings: the band edges (9.80 and 10.30 GHz), the -10 dBm lock,
the whole divider's S11, the lock range and any mismatch sample.
