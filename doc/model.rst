Adler model
===========

The model in ``model/`` predicts the divider's lock range against input power
and VTUNE, and its locked phase noise, from four parameters that block
simulations of the same circuit measure at the same corner: the free-running
frequency f0, the loaded tank Q, the injection ratio K and Leeson's noise
factor F. ``make model`` runs the model bench and prints the table below;
the lockrange bench runs the same block simulations before it searches for the
transistor edges.

Phase equation
--------------

The output phase phi against half the input obeys, for strong injection,

.. code-block:: text

   dphi/dt = dw - (w0 / 2Q) K sin(phi) / (1 + K cos(phi)),     dw = w0 - w_in / 2

The pull term peaks at K / sqrt(1 - K^2), where cos(phi) = -K, so the divider
stays locked while

.. code-block:: text

   |dw| <= (w0 / 2Q) K / sqrt(1 - K^2)

For small K this is Adler's (w0 / 2Q) K. The input lock range is twice the
output's full range, 4 (f0 / 2Q) K / sqrt(1 - K^2), centred on 2 f0.

``model/adler.py`` integrates the equation with a fixed-step RK4 in time units
of 2Q / w0, for a grid of detunings at once, and calls a detuning locked when
phi moves less than 0.05 rad over the last fifth of the span. The span holds
ten slip periods at 0.1% past the edge, so the integrated edge is within 0.1%
of the closed form (a test checks both, at K = 0.02 and 0.6). The benches
print the integrated edge. The edge depends on K alone, so it is integrated
once for each input power and scaled by each VTUNE's f0 / 2Q.

Parameters
----------

Each parameter comes from a block simulation of the whole divider through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The core is extracted, so the
decks probe ports and top-level elements only. The tail gate is read as
``v(xdut.xcore.g)``, a net name that the extracted core keeps.

.. list-table:: Parameters at typical, band 8, VTUNE 0.6 V (model bench, typical, all four blocks extracted)
   :header-rows: 1

   * - Parameter
     - Block simulation
     - Value
   * - f0
     - free run, input off, 8 ns, read over its last 4 ns (longer than a calibration's run)
     - 5.0505 GHz
   * - Q, Rp
     - AC, loop broken at the secondaries
     - 8.584, 481.9 ohm differential
   * - F
     - ``.noise`` on the same open-loop tank
     - 8.58
   * - tail gm
     - DC sweep, IREF 100 uA plus and minus 5 uA
     - 17.48 mS at 1.559 mA
   * - K at 0 dBm
     - lock run at 2 f0, 20 ns settle and 20 ns judged
     - 0.402

Free-running frequency
~~~~~~~~~~~~~~~~~~~~~~

f0 for each VTUNE is the output frequency of the free runs that the band
selection already makes (``ilfd/tuning.py``). These include the pair's
large-signal capacitance and the varactors' swing, so they sit about 28 MHz
above the open-loop resonance at VTUNE 0.6 V.

Loaded Q with the loop broken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An AC run at the collectors with the pair biased and the secondaries driving
its bases sees the tank loss (about 4.2 mS a side) in parallel with the
pair's negative conductance (about -11 mS a side), and reads Q about 0.6 times
too low. We never make that run. The open-loop deck instead holds the pair's
bases at VCC, their DC bias, so the pair adds only its output conductance and
capacitance. The secondaries drive the bases of a second core whose collectors
sit on VCC. They are loaded as in the circuit, so the primaries see the same
reflected loss. A differential AC current of 1 A into C1 and out of C2 makes
v(c1) - v(c2) the tank impedance Z. The resonance is where arg Z falls through
zero, and

.. code-block:: text

   Q = (w0 / 2) |d(arg Z) / dw|

there, from a straight line through the four sweep points around it (5 MHz
apart). Rp is Re Z at resonance. The check on Rp is the free-running
amplitude: with the pair switching, the differential current into the tank is
(2/pi) Itail, and (2/pi) 1.56 mA times 481.9 ohm is 478 mV against the free
run's 486 mV peak differential.

.. list-table:: Open-loop tank, band 8 (model bench, typical, all four blocks extracted)
   :header-rows: 1

   * - VTUNE (V)
     - f0, free run (GHz)
     - resonance, open loop (GHz)
     - Q
     - Rp (ohm)
     - F
   * - 0
     - 4.9633
     - 4.9486
     - 8.479
     - 468.5
     - 8.37
   * - 0.3
     - 5.0177
     - 5.0008
     - 8.554
     - 476.9
     - 8.50
   * - 0.6
     - 5.0505
     - 5.0333
     - 8.584
     - 481.9
     - 8.58
   * - 0.9
     - 5.0744
     - 5.0571
     - 8.613
     - 485.5
     - 8.64
   * - 1.2
     - 5.0934
     - 5.0760
     - 8.634
     - 488.3
     - 8.68

Injection ratio
~~~~~~~~~~~~~~~

An extracted netlist renumbers the MOS devices and names an npn13G2 only where
it stands alone on its nets, so neither the tail current nor the pair's
fundamental can be probed once the core is drawn. K is therefore built from
what the ports give.

A pair that switches hard multiplies its tail current by a square wave s(t),
which is +1 while Q1 conducts and -1 while Q2 does:

.. code-block:: text

   s(t) = (4/pi) [cos(wt) - (1/3) cos(3wt) + (1/5) cos(5wt) - ...]

The tail's mean I0 gives (4/pi) I0 at w, the oscillation current. A tail
component I2 cos(2wt + theta) times the first term gives

.. code-block:: text

   I2 cos(2wt + theta) (4/pi) cos(wt) = (2/pi) I2 [cos(wt + theta) + cos(3wt + theta)]

so (2/pi) I2 reaches the tank at w, and

.. code-block:: text

   K = (2/pi) I2 / ((4/pi) I0) = I2 / (2 I0)

I2 is the tail gate's voltage at f_in, read over the judged window of a lock
run at 2 f0, times the tail's transconductance. The transconductance comes
from a DC sweep of the whole divider, with IREF moved 5 uA either way by a
source beside the fixture's own: the windings' summed DC current against the
gate voltage. I0 is the windings' mean current over the same judged window,
which includes the part that the tail rectifies (1.90 mA at 0 dBm against
1.56 mA quiescent). Every quantity is measured and no factor is fitted. A
fault in the injection path (Cc drawn a tenth, say) lowers the gate voltage
and K with it.

.. list-table:: Injection at typical, 10.1053 GHz, VTUNE 0.6 V (model bench, typical, all four blocks extracted)
   :header-rows: 1

   * - PIN (dBm)
     - gate at f_in (mV)
     - tail mean (mA)
     - K
   * - -10
     - 40.28
     - 1.671
     - 0.211
   * - -5
     - 64.25
     - 1.765
     - 0.318
   * - 0
     - 87.50
     - 1.902
     - 0.402
   * - +3
     - 99.19
     - 1.992
     - 0.435

Check of K against device probes
--------------------------------

On the schematic the tail and the pair halves can be probed. The bench
``model_check`` (``signoff sim signoff/ilfd.toml model_check --corner typical
--schematic``) makes the same lock run at 0 dBm with the tail's drain current
and every pair half's collector and emitter current saved, and a 20 ns free
run with the same probes. The pair's own switching puts a 2w component of
0.188 mA on the tail with no input at all; it is taken from the free run and
removed from the locked one. The schematic runs at 5.336 GHz, so its figures
differ a little from the extracted ones.

.. list-table:: K at 0 dBm, typical, from ports and from device probes (model_check, typical, schematic)
   :header-rows: 1

   * - Quantity
     - Ports, as the model reads them
     - Device probes
   * - tail current at 2w, injected part
     - 1.609 mA (gm times gate voltage)
     - 1.639 mA at the tail's drain, 1.526 mA into the pair's emitters
   * - tail mean current
     - 1.935 mA (windings)
     - 1.926 mA (pair emitters)
   * - oscillation current
     - (4/pi) I0 = 2.452 mA
     - I0 S1 = 2.421 mA (S1 = 1.257 against 4/pi = 1.273)
   * - K, first harmonic
     - 0.416
     - 0.396
   * - normalised edge
     - K / sqrt(1 - K^2) = 0.457
     - Kq / sqrt(1 - Ki^2) = 0.534

The port definition reads the tail's injected current within 2% of the
device. Between the tail and the pair, E's capacitance takes 7% of it, which
the ports cannot see, so the port K is 5% above the first-harmonic K of the
devices.

The measured switching wave is close to a square wave: its harmonics referred
to the oscillation are S1 = 1.257 and S3 = -0.371 (a square wave has 1.273 and
-0.424). The third harmonic also mixes the 2w tail current down to w, with the
opposite phase dependence, (T S1 + conj(T) S3) / 2 for a tail phasor T. The
injection in quadrature with the oscillation, which pulls the phase, then has
Kq = abs(T) (S1 - S3) / (2 I0 S1) = 0.513, and the part in phase has Ki = 0.279.
Taken at face value the devices give an edge 17% beyond the model's. The
extracted transistors' lock range, however, agrees with the first-harmonic
model within 2% (below). So some mechanism that the model does not hold takes
away about as much as the third harmonic adds, and the agreement at typical is
partly a cancellation. We keep the first-harmonic definition, which is the
one the specification's comparison is made with, and list the third harmonic
under what the model leaves out.

Lock range
----------

.. list-table:: Input lock range (MHz) at typical, band 8 (model bench, typical, all four blocks extracted)
   :header-rows: 1

   * - PIN (dBm)
     - K
     - 0 V
     - 0.3 V
     - 0.6 V
     - 0.9 V
     - 1.2 V
   * - -10
     - 0.211
     - 252.3
     - 252.9
     - 253.6
     - 254.0
     - 254.3
   * - -5
     - 0.318
     - 392.8
     - 393.7
     - 394.9
     - 395.4
     - 395.9
   * - 0
     - 0.402
     - 514.2
     - 515.2
     - 516.8
     - 517.5
     - 518.2
   * - +3
     - 0.435
     - 565.8
     - 567.0
     - 568.8
     - 569.5
     - 570.2

K is measured at VTUNE 0.6 V only and held over VTUNE, because neither the
gate voltage nor the tail current depends on the tank. The lock range grows
slightly with VTUNE as f0 and Q rise together.

.. image:: model/model_lockrange.png

The lockrange bench compares the model with the transistors at 0 dBm and
VTUNE 0.6 V. It runs the block simulations first, at VTUNE 0.6 V only, and
predicts both edges about 2 f0. Each edge is then bracketed from its
prediction, plus and minus the bench's 10 MHz resolution, moved out or in by a
step that doubles at each move when a run disagrees, and bisected to 10 MHz in
its own worker. The first four runs of an edge go together: 20 and 10 MHz
inside the prediction, the prediction and 10 MHz outside it. An edge that lies
between 20 MHz inside and 10 MHz outside the prediction is settled by that one
round, and the search reads those runs as it reaches them, so it ends on the
same edge as one run at a time would (lockrange bracket tests). The transistor
edges lie on a 10 MHz grid anchored at the prediction, so the error is resolved
to about 2% at 0 dBm.

.. list-table:: Model and transistors at 0 dBm, VTUNE 0.6 V (lockrange bench in the sign-off run, typical, all four blocks extracted)
   :header-rows: 1

   * -
     - Model
     - Transistors
   * - low edge (GHz)
     - 9.8423
     - 9.8523
   * - high edge (GHz)
     - 10.3597
     - 10.3597
   * - lock range (MHz)
     - 517.4
     - 507.4
   * - error
     - 1.97%
     -

In the sign-off run that the README's results section names, the bench took
5.2 minutes of wall time at typical, with other benches beside it: four block
simulations, one lock run at 2 f0 that gives K and shows that the centre locks,
and one round of eight lock runs, the first four of each edge, which settled
both edges.

``make lockrange VTUNE=0.6`` runs the same bench once for each of four powers,
with K read at each power from its own centre run. Each edge is reported at
its locked end on a 10 MHz grid that starts at the predicted edge, so each
transistor edge lies less than 10 MHz outside the reported one, and the
transistors' range lies between the reported figure and 20 MHz above it. The
model's range lies within that interval at every power: at its top at
-10 dBm (neither predicted edge locks, the runs 10 MHz inside both do), in the
middle at -5 and 0 dBm (one predicted edge locks), and at its bottom at +3 dBm
(both lock, neither run 10 MHz outside does). The row uses the reported,
locked-end figure, so the printed error is the largest that the runs allow.

.. list-table:: Lock range at VTUNE 0.6 V against input power (make lockrange VTUNE=0.6 of 2026-12-24, typical, band 8, all four blocks extracted)
   :header-rows: 1

   * - PIN (dBm)
     - Transistors, low edge (GHz)
     - high edge (GHz)
     - range (MHz)
     - Model (MHz)
     - Error
   * - -10
     - 9.9841
     - 10.2178
     - 233.6
     - 253.6
     - 8.6%
   * - -5
     - 9.9135
     - 10.2984
     - 384.9
     - 394.9
     - 2.6%
   * - 0
     - 9.8523
     - 10.3597
     - 507.4
     - 517.4
     - 2.0%
   * - +3
     - 9.8159
     - 10.3860
     - 570.1
     - 570.1
     - 0.0%

The run took 21 minutes, the four bench runs one after another. The plot above
shows these transistor points beside the model (``make model-png`` after
``make lockrange VTUNE=0.6``).

Locked phase noise (estimate)
-----------------------------

ngspice has no periodic noise analysis, so the locked phase noise is an
estimate. Inside the lock range the output follows the reference divided by
two, 20 log(1/2) = -6.02 dB below it. Outside, it follows the free-running
oscillator, whose Leeson estimate is

.. code-block:: text

   L(df) = 10 log[(2 F k T / Ps) (1 + (f0 / (2 Q df))^2)]

with Ps = Vtank^2 / (2 Rp) from the free run's differential tank amplitude
(485 mV, so 245 uW) and no flicker corner. The two are joined as a first-order
tracking loop whose corner is the output's half lock range (130 MHz at 0 dBm):
the reference's part is weighted by 1 / (1 + (df / fc)^2), the free
oscillator's by the rest.

F is the open-loop tank's total output noise at resonance from ``.noise``,
against 4 k T Re Z, the thermal noise of its loss alone. The pair sits at its
quiescent point in that run, both halves conducting, so its collector shot
noise counts in full. A switching pair adds less, so F = 8.5 is pessimistic.

The reference is an assumed example source, typed into ``model/noise.py``:
-85, -108, -130, -148 and -155 dBc/Hz at 10 kHz, 100 kHz, 1 MHz, 10 MHz and
100 MHz from 10 GHz. It stands for a synthesizer's VCO and is no measurement.

.. list-table:: Phase noise at 5 GHz, 0 dBm, VTUNE 0.6 V, estimate (model bench, typical, all four blocks extracted)
   :header-rows: 1

   * - Offset
     - Free-running (dBc/Hz)
     - Locked (dBc/Hz)
   * - 100 kHz
     - -86.0
     - -114.0
   * - 1 MHz
     - -106.0
     - -135.8
   * - 10 MHz
     - -126.0
     - -147.2

.. image:: model/model_phase_noise.png

What the model leaves out
-------------------------

- Amplitude. The model is a phase equation; the in-phase part of the
  injection changes the amplitude, and with it the pair's switching, and the
  model ignores both.
- The third harmonic of the pair's switching wave, which mixes the 2w tail
  current down as well (see the device check), and E's capacitance, which
  takes about 7% of the 2w tail current before it reaches the pair.
- The asymmetry of the edges. The model centres the range on 2 f0; at
  typical the transistors' edges are symmetric within the search's 10 MHz.
- K over VTUNE and band. It is measured at VTUNE 0.6 V in band 8 only.
- Flicker noise. Leeson's estimate has no 1/f^3 region, and F comes from the
  pair's quiescent point rather than its switching cycle.
