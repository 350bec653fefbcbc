# abide-lock: divide-by-two injection-locked frequency divider on IHP SG13G2

abide-lock is hard IP for the first prescaler of a 10 GHz synthesizer. It divides a
9.8 to 10.3 GHz input by two with an injection-locked LC oscillator and delivers a
differential 4.9 to 5.15 GHz output to the next CML divider. It runs from 1.08 to
1.32 V over -20 to 85 C. Its divide-by-three variant with quadrature outputs has a
section of its own below.

A cross-coupled npn13G2 pair oscillates near 5 GHz in a tank made of two lumped
transformers, npn13G2 base-emitter varactors and a four-bit switched MIM bank. Each
transformer feeds one collector back to the opposite base, with a turns ratio of 0.4,
so the bases swing less than the collectors and the pair stays out of saturation and
below breakdown. The input drives the gate of the NMOS tail through an emitter follower
and a small coupling capacitor, so the tail current carries a 10 GHz component that
pulls the oscillation into lock at half the input frequency.

```
RFIN --+-- 96 fF --+-- follower --+-- INJ --[Cc 410 fF]--+-- tail NMOS gate (Rg 1.2 k to VBN)
  pad  |           |              |                      |
  60f  rppd 46     rppd 10 k      NMOS sink              tail drain = E = pair emitters
       to GND      to VCC

Q1, Q2 collectors C1, C2 -> transformer primaries (0.87 nH) -> VCC
Q1, Q2 bases B1, B2     <- transformer secondaries (crossed, n = 0.4) <- VCC
C1, C2 also carry: varactors (2.6 pF MIM, junction bias VREF - VTUNE), MIM bank BAND3..0
C1, C2 -> ilfd_outbuf (npn followers, NMOS sinks, 0.79 pF coupling) -> OUTP, OUTN
IREF -> ilfd_bias -> VBN (mirror gate of tail and sinks), VREF (VCC/4)
```

## Results

Every figure below comes from one `signoff run signoff/ilfd.toml` (SIGNOFF PASS), run by
`.ci/run` in a clean clone on 2026-12-25 at 08:18, with
all four blocks extracted from their layouts (capacitance only) and the transformers and
the wires between the blocks as their models. Corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C, resistors, capacitors and HBTs wcs) and fast (ff, 1.32 V, 85 C,
bcs). The datasheet (`doc/datasheet.rst`) gives the same rows with the blocks' own
configurations.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lock at 10.05 GHz, 0 dBm, VTUNE 0.6 V, nominal band (drift) | at most 5 deg | 0.114 | | | function |
| Lock at 9.80 GHz, 0 dBm (drift) | at most 5 deg | 0.112 | 0.185 | 0.067 | band |
| Lock at 10.05 GHz, 0 dBm (drift) | at most 5 deg | 0.114 | 0.190 | 0.070 | band |
| Lock at 10.30 GHz, 0 dBm (drift) | at most 5 deg | 0.127 | 0.201 | 0.075 | band |
| Lock at 10.0 GHz, -10 dBm, free-running at 5.0 GHz (drift) | at most 5 deg | 0.020 | 0.036 | 0.016 | weak |
| The same, worst of 8 mismatch samples | at most 5 deg | 0.022 | | | weak |
| Lock range at 0 dBm, VTUNE 0.6 V | at least 300 MHz | 507.4 | | | lockrange |
| Lock range, stretch | at least 500 MHz | 507.4 | | | lockrange |
| Adler model against the transistors (517.4 MHz) | at most 15% | 1.97 | | | lockrange |
| Worst S11, 9.5 to 10.5 GHz | at most -10 dB | -17.9 | -17.3 | -17.4 | s11 |
| Peak core collector-emitter voltage, locked at 0 dBm | at most 1.5 V, fast | | | 1.049 | band |
| Output swing, locked at 0 dBm | at least 200 mV | 498.4 | 390.7 | 552.8 | band |
| Supply power, locked at 0 dBm | at most 12 mW | 8.64 | | | function |
| Free-running swing 40 ns after power-up | at least 200 mV, slow | | 255.5 | | startup |

The lock range runs from 9.8523 to 10.3597 GHz (lockrange bench, typical), on a 10 MHz
grid anchored at the model's edges, so each edge lies within 10 MHz outside the figure.
The same run prints figures that no row judges. Locked at 0 dBm, the tail gate swings
94.2 mV and the tail's mean current is 1.90 mA (function bench, typical). The tail is 15
mirror units, and locked at 0 dBm its mean current is 1.84 to 1.85 mA at the slow corner
and 2.03 mA at the fast corner. The pair's mean base current exceeds its forward-active
value at the same Vbe waveforms by at most 0.94% at the slow corner and 0.21% at the fast
corner (band bench, `ib_saturation_pct`), so the pair stays at most in soft saturation.
The weak runs settle 20 ns after the kick, 12.9 to 14.0 of their pull-in time
constants. In the CI run of 2026-12-24 15:54 they settled 40 ns and read 0.0016 to
0.0028 degrees. Every other figure of this table is the same in both runs. In the CI run
of 2026-12-26 20:01, on the present drawing, the fast corner reads 0.065 degrees of drift
at 9.80 GHz and 552.7 mV of output swing, and every other figure of this table is the
same. The crossings of the specification's ranges are in `doc/crossings.rst`. The
divider's open items, a script that the project does not write and why, and the run time
of CI, are in `signoff/pending`, which `make test` prints with the variant's open items.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic,
netgen, Python 3 and the sign-off command `signoff`, which judges every row of the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Two commands do all the set-up on a fresh machine. Each installs the Python packages
it needs from the pinned list in `requirements.txt` into `build/venv`.

```
make lock FIN=10.0G PIN=-10dBm VTUNE=0.6 CORNER=slow        # lock or no lock, output frequency
make test                                                   # tests, signoff run on every configuration, run times
```

`make lock` also takes `BAND=0..15`; without it the band is chosen from free-running
runs as described below. Other targets:

| Target | What it does |
|---|---|
| `make lockrange VTUNE=0.6` | both lock edges at -10, -5, 0 and +3 dBm, in the nominal band at typical (or `CORNER`, `BAND`), beside the Adler model's lock range and its error; one lockrange bench run a power, with a line as each lock run finishes (21 minutes on 2026-12-24), and the figures saved for `make model-png` |
| `make s11` | the s11 bench at the three corners |
| `make layout` | runs every drawn block's layout script, the divider's four and the variant's four, and writes `build/layout/BLOCK.gds` |
| `make merged` | extracts the variant's half, input buffer and output buffer with `signoff extract` and writes their netlists with each MOS device's fingers joined into one device to `build/merged/BLOCK.spice`, which the variant's benches simulate |
| `make layout-png` | renders the layout plots in `doc/layout/` |
| `make crossings` | the block benches, the start-up deck and one lock at the crossings of the specification's ranges (about 30 minutes, never run by CI); `DIVIDE=3` runs the variant's |
| `make model` | the Adler model's block simulations at `CORNER` (typical by default), then its lock range against input power and VTUNE and its phase-noise estimate, with plots in the run folder |
| `make model-png` | the model's plots in `doc/model/`, from the last `make model` run, with the transistor points of the last `make lockrange VTUNE=0.6` at the same corner where they exist |

A malformed frequency, power, a VTUNE outside 0 to 1.2 V, an unknown corner or a band
outside 0 to 15 is refused with one line before anything is installed or run.

## Interface

| Pin | Direction | Range |
|---|---|---|
| VCC, GND | supply | 1.08 to 1.32 V |
| RFIN | input | 9.8 to 10.3 GHz, -10 to +3 dBm from 50 ohm; held at 0 V DC by the shunt |
| VTUNE | input | 0 to 1.2 V, static |
| BAND3..0 | input | static, 0 or VCC; code 8 is nominal at typical |
| IREF | input | 100 uA sunk into the IP from a source referred to VCC |
| OUTP, OUTN | output | 4.9 to 5.15 GHz, AC coupled through 0.79 pF, at least 200 mV peak differential into 100 fF per side |

The outputs are AC coupled, so the next divider biases its own input. Its clock pair
needs its bases near 1.0 V at the slow corner, far above the followers' emitters (0.17
to 0.5 V). The benches load each output with 100 fF and with 5 kohm to a 1.0 V source
that stands for that bias.

### Choosing the band

A locked output hides the free-running frequency, so each die is calibrated with the
input off:

1. Turn RFIN off, set VTUNE to 0.6 V and measure the output frequency of the nominal
   band, code 8. After power-up the free-running frequency moves until VREF has
   settled (bias note, "Varactor reference"), so measure it once it has stopped moving.
2. The frequency falls as the code rises, by about 1.4% a code (1.0 to 1.9% between
   neighbouring codes, band bench curves, slow and fast, extracted). Estimate the
   code of the wanted output frequency from that step, measure the two codes either
   side of the estimate, and refine it from the measured step until two neighbouring
   codes bracket the target. The nearer of the two is the band. Two or three
   measurements usually do.
3. In that band, step VTUNE from 0.6 V towards the target by 0.3 V until two
   neighbouring points bracket it, and read VTUNE off the straight line between them.
   Where the target lies beyond 0 or 1.2 V, take the next band towards it.
4. Turn RFIN on.

The free-running frequency moves by about -0.2 MHz per kelvin (5.060, 5.051 and
5.037 GHz at -20, 27 and 85 C, core block bench, typical process), so a 40 K change moves
the output by about 9 MHz. We recalibrate after power-up and after the die temperature
has moved by more than 40 K. The band, weak and lock benches choose their band and VTUNE
by exactly this procedure.

## Divide-by-three quadrature variant (ilfd3)

The variant divides the same 9.8 to 10.3 GHz input by three and delivers I and Q
outputs at 3.267 to 3.433 GHz, a quadrature local oscillator for a receiver in the 3.3
to 3.4 GHz band. It keeps the divider's technique: transformer-coupled npn13G2 pairs,
npn13G2 base-emitter varactors, a four-bit MIM bank, NMOS tails from the shared mirror
and the same lock rule, judged against one third of the input. Its four blocks
(`ilfd3_inbuf`, `ilfd3_split`, `ilfd3_half`, drawn once and placed twice, and
`ilfd3_outbuf`) are drawn and extracted, and only the wires between them are
estimates in the schematic top level.

A tail current cannot lock a divide-by-three, because a circuit that is symmetric
under C1 and C2 exchanged and driven in common mode has no locking term at an odd
ratio. The input therefore reaches each half's bases in antiphase. The cold end of
each transformer secondary, which would otherwise sit on VCC, is held at VCC through
500 ohm and driven from the split through 1 pF, so the pair mixes the input at 3 f0
with its own switching and the product at f0 locks the half. A 4 kohm rppd across
each tank lowers its loaded Q from about 7 to about 6, which widens the lock range
for the same drive. More drive would not help, because from rest the input alone
switches the pair at 3 f0 and the halves no longer start. Two such halves, I and Q,
are coupled through a coupling pair in each half, driven from the other half's
bases. The coupling lags by about 50 degrees (1 kohm into 60 fF), so only the sense
with Q lagging I can grow. The input is split into four phases by a first-order
polyphase network, and the leading (CR) outputs drive the Q half, because Q's third
harmonic must lead I's by 90 degrees.

```
RFIN --+-- ilfd3_inbuf -- INP, INN --> ilfd3_split --+-- IP, IN (RC, lagging) --> XI INJP, INJN
  pad  |  (50 ohm shunt, pair,                       +-- QP, QN (CR, leading) --> XQ INJP, INJN
  60f     followers)                         INJP, INJN -- 1 pF --> COLD1, COLD2 (500 ohm to VCC)

XI: CI1, CI2 <- transformers (1.87 nH, n = 0.4) -> BI2, BI1     coupling bases from BQ2, BQ1 (crossed)
XQ: CQ1, CQ2 <- transformers (1.87 nH, n = 0.4) -> BQ2, BQ1     coupling bases from BI1, BI2 (straight)
the secondary into B1 ends on COLD1 and the one into B2 on COLD2, in each half
CI1, CI2 -> ilfd3_outbuf -> OUTIP, OUTIN        CQ1, CQ2 -> ilfd3_outbuf -> OUTQP, OUTQN
IREF -> ilfd_bias (the divider's drawn block) -> VBN, VREF
```

### Results

Every figure below comes from one `signoff run signoff/ilfd3.toml`, run by `.ci/run` in a
clean clone on 2026-12-26 at 20:01, on the drawn and extracted blocks (the half, the input
buffer and the output buffer with each MOS device's fingers joined, see `make merged`), the
divider's extracted bias block and the schematic top level with its estimated wires. The
corners are the divider's.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lock at 10.05 GHz, 0 dBm, VTUNE 0.6 V, nominal band, OUTI (drift) | at most 5 deg | 0.067 |  |  | function |
| The same, OUTQ (drift) | at most 5 deg | 0.065 |  |  | function |
| Lock at 9.80 GHz, 0 dBm, worse of I and Q (drift) | at most 5 deg | 0.089 | 0.092 | 0.044 | band |
| Lock at 10.05 GHz, 0 dBm (drift) | at most 5 deg | 0.069 | 0.096 | 0.029 | band |
| Lock at 10.30 GHz, 0 dBm (drift) | at most 5 deg | 0.059 | 0.094 | 0.014 | band |
| Quadrature error, worst of the three band inputs | at most 3 deg | 0.313 | 0.259 | 0.291 | band |
| Quadrature error, 10.05 GHz, worst of 8 mismatch samples | at most 5 deg | 3.52 |  |  | function |
| Amplitude imbalance of I and Q | at most 0.5 dB | 0.029 | 0.037 | 0.118 | band |
| Sense: quadrature error after three seeded free-running starts | at most 3 deg | 0.707 | 0.633 | 0.716 | sense |
| Lock at 10.0 GHz, -5 dBm, free-running 3.3353 GHz (drift) | at most 5 deg | 0.001 | 0.001 | 0.001 | weak |
| Lock range at 0 dBm, VTUNE 0.6 V | at least 150 MHz | 330 |  |  | lockrange |
| Lock range, stretch | at least 300 MHz | 330 |  |  | lockrange |
| Worst S11, 9.5 to 10.5 GHz | at most -10 dB | -16.2 | -15.5 | -16.1 | s11 |
| Peak Vce of the pairs and coupling devices | at most 1.5 V, fast |  |  | 1.175 | band |
| Output swing, smaller of I and Q, locked at 0 dBm | at least 200 mV | 534.5 | 418.6 | 615.3 | band |
| Supply power, locked at 0 dBm | at most 20 mW | 19.26 |  |  | function |
| Swing of both halves 40 ns after power-up | at least 200 mV, slow |  | 373.1 |  | startup |

Every row is met on the extracted variant at every corner it names, the stretch lock
range too. The lock range runs from 9.8557 to 10.1857 GHz (lockrange bench, typical,
free-running at 3.3386 GHz), on a 10 MHz grid, against 151.25 MHz with the first cut's
injection devices. The 500 MHz that would cover the whole input band at one VTUNE is not
reached, because a stronger drive stops the halves from starting and a lower loaded Q
needs more tail current than the power row leaves. The eight mismatch samples lock with
0.43 to 3.52 degrees of quadrature error, the worst on sample 2. Each sample's error
follows the difference between its two halves' own frequencies, which the kit's draw of
every varactor instance sets. Behind their 1.2 pF series MIMs the varactors pass about
58% of that draw to the tank (half note, "Varactors"). Lock runs settle 20 ns from rest
before their judged window. The function run at typical pulls in with a time constant of
3.75 ns, and the weak runs settle for 1.4 to 10 ns. The supply takes 19.26 mW at typical,
and 18.70 to 19.91 mW over the mismatch samples, whose power the row does not judge. The
open items of the variant, its model and datasheet among them, are in `signoff/pending`.

Drawing and extraction moved the variant in three places, each mended and recorded in
the design failure notes. The varactor plates' wiring put band 8 3.2% low, so Lp went
from 2 to 1.87 nH. The extracted netlist draws new mismatch values, under which two
samples stood above 5 degrees, so the series MIMs went from 2.6 to 1.2 pF and the fixed
MIMs from 53 to 214 fF. The drawn input buffer's tail carries 30 fF, so its feed MIM XCx
went from 45 to 51 fF.

The band bench also reads soft saturation of the pairs by the divider's method, with
each half's collector current read in its primaries less the coupling collectors and
the output followers' bases, and the other half's coupling bases taken off its
secondaries' current. At the fast corner it also locks near both lock edges of the
10.05 GHz setting. In the same run the worse half's base current lies -2.86 to -0.38%
from forward-active operation at the three calibrated inputs at the fast corner
(`ib_saturation_pct`, against 0.21% for the divider), at most 2.04% at typical and
3.81% at slow, and -1.15 and 1.89% at the last locked inputs near the edges, 9.9022 and
10.2162 GHz (`ib_saturation_edge_pct`, fast, Vbc,pk 0.629 V at the upper one). The
half's design note gives the method, and for the schematic's eight mismatch samples the
free-running frequency and the detuning of the two halves (`mismatch` bench, typical).

### Use

`make lock` and `make lockrange` take `DIVIDE=3` for the variant, for example
`make lock FIN=10.05G PIN=0dBm VTUNE=0.6 CORNER=typical DIVIDE=3`, which prints lock or
no lock for each of I and Q, the output frequency and the quadrature error. Every lock
run of the variant starts from rest with the input present, because a kick would
choose the quadrature sense. The band is calibrated as for the divider, with the
output frequency read on OUTI. A free
run whose halves end more than 10 degrees from quadrature is refused, because its
frequency belongs to the wrong sense.

| Pin | Direction | Range |
|---|---|---|
| VCC, GND, RFIN, VTUNE, BAND3..0, IREF | as for the divider | one VTUNE and one band code for both halves |
| OUTIP, OUTIN | output | I, 3.267 to 3.433 GHz, AC coupled through 0.5 pF, into 100 fF per side |
| OUTQP, OUTQN | output | Q, lagging I by 90 degrees, the same levels |

## Run time of the sign-off

`make test` runs the two whole dividers' sign-off side by side, each starting all its
bench runs at once, and then the eight drawn blocks' configurations one after another.
Every ngspice that a command bench starts waits at one gate until fewer ngspice
processes run on the machine than it has cores, signoff's own deck runs included. The
lockrange benches are served first and the band benches second, because theirs are the
longest chains of runs that depend on each other. Every command bench of a row has a
time-out of 90 minutes. `make test` ends with the wall time of each configuration and
a table of each bench's CPU time, read from its run folders (`python3 -m ilfd.runtimes`).
A deck bench's run is charged its wall time.

The table below is from the CI run of 2026-12-25 20:53, a clean clone with an empty
HOME on 8 cores, with the variant drawn and extracted. A fault's line is its rerun of
the row that it fails.

| Configuration | Bench | Runs | ngspice runs | CPU min | Longest run, min | Time-out, min |
|---|---|---|---|---|---|---|
| ilfd | band | 3 | 41 | 32.4 | 20.4 | 90 |
| ilfd | function | 1 | 1 | 3.6 (wall) | 3.6 | 30 |
| ilfd | lockrange | 1 | 12 | 29.9 | 15.2 | 90 |
| ilfd | s11 | 3 | 3 | 0.2 (wall) | 0.1 | 30 |
| ilfd | startup | 1 | 1 | 3.6 (wall) | 3.6 | 30 |
| ilfd | weak | 11 | 61 | 46.4 | 29.7 | 90 |
| ilfd | cc_tenth: lockrange | 1 | 12 | 34.4 | 9.4 | 90 |
| ilfd | secondary_reversed: startup | 1 | 1 | 2.3 (wall) | 2.3 | 30 |
| ilfd3 | band | 3 | 59 | 41.4 | 26.3 | 90 |
| ilfd3 | function | 9 | 9 | 23.9 (wall) | 2.8 | 30 |
| ilfd3 | lockrange | 1 | 15 | 31.4 | 17.0 | 90 |
| ilfd3 | s11 | 3 | 3 | 0.1 (wall) | 0.0 | 30 |
| ilfd3 | sense | 3 | 9 | 7.8 | 22.8 | 90 |
| ilfd3 | startup | 1 | 1 | 2.2 (wall) | 2.2 | 30 |
| ilfd3 | weak | 3 | 19 | 15.3 | 30.6 | 90 |
| ilfd3 | split_iq_exchanged: band | 3 | 59 | 38.4 | 13.9 | 90 |

That run took 49.3 minutes and 321 CPU-minutes (GNU time around `.ci/run`), with the
whole dividers' sign-off runs at 39.7 (ilfd) and 44.7 minutes (ilfd3), and the eight
drawn blocks' configurations 3.5 minutes after them. No bench run took more than 31 of
its 90 minutes. The run misses the aims of 30 minutes and 200 CPU-minutes. Each run of
the extracted divider costs about 4.7 times its schematic's, because the extraction
gives every MOS finger a device of its own. A netlist with the fingers merged runs 4.9
times cheaper but moves the divider's signed-off figures. The variant's benches simulate
such merged netlists (`make merged`), so the drawn variant costs about as much as its
schematics did. The design failure notes give the measurements, and the aims stay open
in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block (`ilfd_inbuf`, `ilfd_core`, `ilfd_bias`, `ilfd_outbuf`, and the variant's `ilfd3_inbuf`, `ilfd3_split`, `ilfd3_half`, `ilfd3_outbuf`), the transformer model and both top levels |
| `benches/` | plain ngspice decks, the command benches in Python, the shared fixture and the block benches; the variant's in `benches/ilfd3/` |
| `ilfd/` | lock measurement, band and VTUNE choice, deck runner with its gate on the machine's cores, run-time report, make entry points, and the merge of an extracted block's MOS fingers (`fingers.py`) |
| `model/` | the phase-domain Adler model, its block simulations and plots |
| `layout/` | one klayout.db script a drawn block, the drawing helpers they share (`shapes.py`, and `quad.py`, `tank.py` and `sinks.py` for the parts that the divider's and the variant's blocks have in common), and the script that renders the plots |
| `crossings/` | the crossings' corners, the divider's and the variant's configurations, and the runner behind `make crossings` |
| `signoff/` | `ilfd.toml` (every row of the specification on the whole divider), `ilfd3.toml` and `ilfd3.limits.toml` (the variant's rows), one configuration for each drawn block (DRC, LVS, extraction and one row of its own), the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | datasheet, design review, design failures, block notes, the model's note, and `plots.py`, which makes the datasheet's curves |
