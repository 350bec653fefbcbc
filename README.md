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
`.ci/run` in a clean clone on 2026-12-24 at 15:54 (22 minutes for the whole of CI), with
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
| Lock at 10.0 GHz, -10 dBm, free-running at 5.0 GHz (drift) | at most 5 deg | 0.0018 | 0.0021 | 0.0016 | weak |
| The same, worst of 8 mismatch samples | at most 5 deg | 0.0028 | | | weak |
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
The crossings of the specification's ranges are in `doc/crossings.rst`. The divider's one
open item, a script that the project does not write and why, is in `signoff/pending`, which
`make test` prints with the variant's open items. The clean-clone CI run of 2026-12-25
00:16, with the divide-by-three variant added, printed every figure of this table again
unchanged.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic,
netgen, Python 3 and the sign-off command `signoff`, which judges every row of the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Two commands do all the set-up on a fresh machine. Each installs the Python packages
it needs from the pinned list in `requirements.txt` into `build/venv`.

```
make lock FIN=10.0G PIN=-10dBm VTUNE=0.6 CORNER=slow        # lock or no lock, output frequency
make test                                                   # tests, then signoff run on every configuration
```

`make lock` also takes `BAND=0..15`; without it the band is chosen from free-running
runs as described below. Other targets:

| Target | What it does |
|---|---|
| `make lockrange VTUNE=0.6` | both lock edges at -10, -5, 0 and +3 dBm, in the nominal band at typical (or `CORNER`, `BAND`), beside the Adler model's lock range and its error; one lockrange bench run a power, with a line as each lock run finishes (21 minutes on 2026-12-24), and the figures saved for `make model-png` |
| `make s11` | the s11 bench at the three corners |
| `make layout` | runs the four blocks' layout scripts and writes `build/layout/BLOCK.gds` |
| `make layout-png` | renders the layout plots in `doc/layout/` |
| `make crossings` | the block benches, the start-up deck and one lock at the crossings of the specification's ranges (about 30 minutes, never run by CI) |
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

1. Turn RFIN off, set VTUNE to 0.6 V and measure the output frequency of a band.
2. Find the band nearest half the wanted input frequency. The frequency falls as the
   code rises, by 1.6 to 1.8% a step, so a bisection over the code takes four or five
   measurements.
3. In that band, measure at VTUNE 0, 0.3, 0.9 and 1.2 V and read VTUNE off the curve.
   Where the target lies beyond the curve, take the next band towards it.
4. Turn RFIN on.

The free-running frequency moves by about -0.2 MHz per kelvin (5.060, 5.051 and
5.037 GHz at -20, 27 and 85 C, core block bench, typical process), so a 40 K change moves
the output by about 9 MHz. We recalibrate after power-up and after the die temperature
has moved by more than 40 K. The band, weak and lock benches choose their band and VTUNE
by exactly this procedure.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block (`ilfd_inbuf`, `ilfd_core`, `ilfd_bias`, `ilfd_outbuf`, and the variant's `ilfd3_inbuf`, `ilfd3_split`, `ilfd3_half`, `ilfd3_outbuf`), the transformer model and both top levels |
| `benches/` | plain ngspice decks, the command benches in Python, the shared fixture and the block benches; the variant's in `benches/ilfd3/` |
| `ilfd/` | lock measurement, band and VTUNE choice, deck runner and make entry points |
| `model/` | the phase-domain Adler model, its block simulations and plots |
| `layout/` | one klayout.db script a drawn block, and the script that renders its plot |
| `crossings/` | the crossings' configuration and runner behind `make crossings` |
| `signoff/` | `ilfd.toml` (every row of the specification on the whole divider), `ilfd3.toml` and `ilfd3.limits.toml` (the variant's rows), one configuration for each drawn block (DRC, LVS, extraction and one row of its own), the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | datasheet, design review, design failures, block notes, the model's note, and `plots.py`, which makes the datasheet's curves |
