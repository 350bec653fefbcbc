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

All four blocks are simulated from their extracted layouts (capacitance only),
with the transformers, the pad and the top-level wires as their models.

Each bench's log is kept in ``build/crossings/CROSSING/BENCH.log``, and its run
folder, with the decks and ngspice logs but no waveforms, in
``build/crossings/CROSSING/BENCH/``. A failed bench stops the run and keeps its
logs. A single bench at one crossing is run with
``build/venv/bin/python -m crossings.run BENCH --corner CROSSING``.
``build/crossings/figures.csv`` tabulates the latest kept log of each bench at
each crossing, so such a run replaces only its own figures. The whole run took
about 30 minutes on 2026-12-24 with all four blocks extracted. The lock bench
runs two ngspice processes at a time, the other benches one.

Results
-------

The figures below come from one ``make crossings`` run of 2026-12-24 with all
four blocks extracted and Cc at 410 fF, and all benches converged at all four
crossings. The extracted core's forty varactor devices come back without
``selft=0`` (design review of the ILFD plan, finding L1). ngspice printed "The
temperature limiting function received NaN" once during the operating point of
the core bench at each crossing and of some of the other block benches, and the
dynamic gmin stepping that followed completed each time.

For reference, the function bench of the sign-off run that the README's results
section names locks at 10.05 GHz and 0 dBm at typical (band 8, VTUNE 0.6 V, all
four blocks extracted). It reads a peak Vce of 1.099 V, a peak Vbc of 0.533 V,
527 mV of output swing and 8.64 mW.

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
     - 328
     - 362
     - 290
     - 402
   * - Band and VTUNE (V) chosen for 10.05 GHz (lock)
     -
     - 5, 0.430
     - 12, 0.423
     - 9, 0.911
     - 9, 1.054
   * - Phase drift over the last 20 ns, deg (lock)
     - at most 5
     - 0.127
     - 0.095
     - 0.082
     - 0.157
   * - Output frequency, GHz (lock)
     -
     - 5.025
     - 5.025
     - 5.025
     - 5.025
   * - Peak Vce of the pair, V (lock)
     - at most 1.5
     - 1.172
     - 0.999
     - 1.119
     - 1.046
   * - Peak Vbc of the pair, V (lock)
     -
     - 0.601
     - 0.481
     - 0.497
     - 0.563
   * - Pair base current above Ic/beta, % (lock)
     -
     - 9.3
     - 8.9
     - 6.9
     - 13.3
   * - Pair base current against forward-active operation, % (lock)
     -
     - 0.73
     - -2.61
     - 0.92
     - -1.34
   * - Output swing, mV peak differential (lock)
     - at least 200
     - 596
     - 435
     - 382
     - 590
   * - Tail mean current, mA (lock)
     -
     - 2.01
     - 1.79
     - 1.80
     - 2.08
   * - Supply power, mW (lock)
     -
     - 10.04
     - 7.41
     - 6.82
     - 10.81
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
     - -17.4
     - -17.3
     - -17.4
   * - Follower current, mA (inbuf)
     -
     - 1.30
     - 1.29
     - 1.03
     - 1.55
   * - Tail gate amplitude at 0 dBm, mV (inbuf)
     -
     - 95.9
     - 90.6
     - 74.8
     - 113.3
   * - Output swing, mV peak differential (outbuf)
     - at least 200
     - 417
     - 386
     - 331
     - 424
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
     - 0.9
     - 1.0
     - 0.3
     - 1.9
   * - Free-running frequency, band 8, VTUNE 0.6 V, GHz (core)
     -
     - 4.826
     - 5.304
     - 5.059
     - 5.061
   * - Collector swing Ac, V (core)
     -
     - 0.223
     - 0.246
     - 0.232
     - 0.250
   * - Free-running peak Vce, V (core)
     -
     - 1.016
     - 0.919
     - 1.021
     - 0.925
   * - Common emitter level, V (core)
     -
     - 0.493
     - 0.371
     - 0.256
     - 0.607
   * - Tail current, mA (core)
     -
     - 1.63
     - 1.57
     - 1.56
     - 1.74

No figure misses a limit of the specification. The start-up row and the
``vce_peak`` row are judged at one corner only, and both hold at all four
crossings as well. Supply power is limited to 12 mW at typical alone, so its
crossing figures are only printed. The highest is 10.81 mW at
fast_passives_slow.

Breakdown is worst at slow_cold_high, as expected. Locked at 0 dBm the pair
reaches 1.172 V there (lock bench), 0.33 V below the limit, against 0.999 to
1.119 V at the other crossings and 1.099 V at typical (function bench).

The least headroom is at slow_passives_fast rather than at fast_hot_low. There
the common emitter sits at 0.256 V (core bench) and the output followers'
emitters at 0.156 V (outbuf bench). The same crossing gives the lowest start-up
swing (290 mV, startup deck), the lowest locked output swing (382 mV, lock bench)
and the weakest tail gate drive (74.8 mV, inbuf bench). At fast_hot_low the hot
Vbe keeps the common emitter at 0.371 V (core bench).

Peak Vbc lies above 0.4 V at all four crossings (0.481 to 0.601 V), as it does
at typical (0.533 V, function bench). ILFD architecture, design decision D3,
judges soft saturation from the pair's base current instead, and the
specification gives no number for it, so the lock bench prints two figures and
judges nothing (the core's design note defines both). The base current lies 6.9
to 13.3% above the mean collector current over beta, which the current pulses
explain with no base-collector conduction, and within -2.6 to +0.9% of the base
current that the same Vbe waveforms draw in forward-active operation. The cold
crossing at 0.601 V reads +0.73%, so its junction conducts little, and the
hottest, fast_passives_slow at 0.563 V, reads -1.34%.

Not run at the crossings: the band edges (9.80 and 10.30 GHz), the -10 dBm lock,
the whole divider's S11, the lock range and any mismatch sample.

Divide-by-three variant
-----------------------

The variant has its own crossing configuration (``crossings/crossings3.toml``)
on the same four crossings, which both configurations take from
``crossings/corners.toml``. ``make crossings DIVIDE=3`` runs its shortest benches
there, one bench at one crossing at a time, and keeps their logs and figures in
``build/crossings3/`` as above.

- The block benches ``inbuf``, ``split``, ``half`` and ``outbuf``. The bias block
  is the divider's and is run by the divider's crossings.
- The start-up deck, which reads the swing of both halves 40 ns after power-up.
- One lock at 10.05 GHz and 0 dBm (``lock`` bench), with band and VTUNE from the
  crossing's free-running curves. It prints lock for I and Q, the quadrature
  error and ``ib_saturation_pct`` of the worse half.

A single bench at one crossing is run with
``build/venv/bin/python -m crossings.run BENCH --corner CROSSING --divide 3``.
The variant's blocks are schematics with estimated wire loads, and the whole
run waits until the circuit has settled.

To show the mechanism we ran the variant's lock alone at fast_hot_low on the
committed schematic on 2026-12-25
(``build/venv/bin/python -m crossings.run lock --corner fast_hot_low --divide 3``).
The calibration chose band 12 and VTUNE 0.639 V, and both outputs locked at
3.35 GHz with 0.136 degrees of drift and 0.103 degrees of quadrature error. The
smaller output swing was 467 mV, the peak Vce 1.101 V, the peak Vbc 0.569 V and
``ib_saturation_pct`` -1.26%, at 16.5 mW. The run settled for 3.3 of its 4.5 ns
pull-in time constants.
