"""Lockrange bench: the model's block runs, its predicted edges, then each transistor edge
bracketed from the prediction and bisected in its own worker.

ILFD_VTUNE, ILFD_BAND and ILFD_PINS (dBm, space separated) change the tuning voltage, band
and input powers for make lockrange; a sign-off run leaves them unset and measures 0 dBm at
0.6 V in the nominal band.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ilfd import divider, spicerun, tuning
from model import blocks, predict

# An edge is bracketed to this width, and reported at its locked end.
RESOLUTION_HZ = 10e6

# The first bracket is the predicted edge plus and minus one resolution, so one bisection
# closes it. A wrong prediction moves it by a step that doubles at each move, and past
# MAX_MOVES inwards the bracket starts from the centre.
MARGIN_HZ = RESOLUTION_HZ
MAX_MOVES = 8
MAX_BISECTIONS = 8
GUESSED_RUNS = 4

# The preceding window must agree, so each edge run settles for the circuit's own
# settling time before it.
SETTLE_NS = divider.SETTLE_0DBM_NS + divider.JUDGED_NS


class EdgeError(RuntimeError):
    pass


def is_locked(corner, name, fin_hz, pin_dbm, vtune, band, circuit=None):
    circuit = circuit or divider.DIVIDER
    settle = circuit.settle_ns + divider.JUDGED_NS
    run = divider.lock_run(name, fin_hz, pin_dbm, vtune, band, settle, circuit)
    figures, = divider.measure_locks(corner, [run])
    locked = figures["drift_deg"] < 5 and figures["drift_before_deg"] < 5
    print(f"# {name}: {fin_hz / 1e9:.4f} GHz, drift {figures['drift_deg']:.3f} deg, "
          f"before {figures['drift_before_deg']:.3f} deg, {'lock' if locked else 'no lock'}",
          file=sys.stderr, flush=True)
    return locked


def first_runs(centre_hz, predicted_hz, direction, guessed=False):
    """The runs that the search below starts with, by name, on the edge's side of the centre.

    From a model's prediction they are both ends of the first bracket, its middle (the
    prediction) and the next inner end, which settle an edge from two resolutions inside
    the prediction to one outside, the Cc fault's edges among them. From a guess, which
    lies outside the lock range, they are the first four inner ends that the search moves
    through on its way in.
    """
    if guessed:
        runs, inner = {}, predicted_hz - direction * MARGIN_HZ
        for move in range(GUESSED_RUNS):
            runs[f"in{move}"] = inner
            inner -= direction * MARGIN_HZ * 2 ** move
    else:
        runs = {"in0": predicted_hz - direction * MARGIN_HZ,
                "out0": predicted_hz + direction * MARGIN_HZ,
                "mid": predicted_hz,
                "in1": predicted_hz - direction * 2 * MARGIN_HZ}
    return {name: frequency for name, frequency in runs.items()
            if direction * (frequency - centre_hz) > 0}


def edge(corner, label, centre_hz, predicted_hz, direction, pin_dbm, vtune, band,
         circuit=None, guessed=False):
    """Frequency of the last locked input on one side of centre_hz, bracketed from the
    predicted edge.

    The first runs go together; the search then reads them as it reaches them, and
    reaches the same edge as one run at a time would.
    """
    known = {}

    def key(frequency):
        return round(frequency)

    def locked(name, frequency):
        if key(frequency) not in known:
            known[key(frequency)] = is_locked(corner, f"{label}_{name}", frequency, pin_dbm,
                                              vtune, band, circuit)
        return known[key(frequency)]

    first = first_runs(centre_hz, predicted_hz, direction, guessed)
    with ThreadPoolExecutor(max_workers=len(first) or 1) as pool:
        started = [pool.submit(locked, name, frequency) for name, frequency in first.items()]
        for run in started:
            run.result()

    # Inner end: locked, between the centre and the edge. A run that does not lock on the
    # way in is an outer end already; past MAX_MOVES the centre, known to lock, is used.
    inner, outer = predicted_hz - direction * MARGIN_HZ, None
    for move in range(MAX_MOVES + 1):
        if direction * (inner - centre_hz) <= 0 or move == MAX_MOVES:
            inner = centre_hz
            break
        if locked(f"in{move}", inner):
            break
        inner, outer = inner - direction * MARGIN_HZ * 2 ** move, inner

    # outer end: not locked
    if outer is None:
        outer = max(predicted_hz + direction * MARGIN_HZ, inner + direction * MARGIN_HZ,
                    key=lambda frequency: direction * frequency)
        for move in range(MAX_MOVES + 1):
            if not locked(f"out{move}", outer):
                break
            if move == MAX_MOVES:
                raise EdgeError(f"{label}: still locked at {outer / 1e9:.4f} GHz")
            inner, outer = outer, outer + direction * MARGIN_HZ * 2 ** move

    for step in range(MAX_BISECTIONS):
        if abs(outer - inner) <= RESOLUTION_HZ:
            return inner
        middle = (inner + outer) / 2
        if locked(f"bis{step}", middle):
            inner = middle
        else:
            outer = middle
    raise EdgeError(f"{label}: bisection did not close within {MAX_BISECTIONS} runs")


def model_point(corner, band, vtune, powers):
    """The model's parameters at one band and VTUNE, and its lock range at each power.

    The injection runs sit at twice the free-running frequency and settle as the edge runs
    do, so they also show that the centre locks.
    """
    figures, injections = blocks.measure(corner, band, powers, [vtune], vtune,
                                         settle_ns=SETTLE_NS)
    tag = predict.vtune_tag(vtune)
    ranges = predict.lock_ranges(figures, powers, [vtune])
    for result in injections:
        if not result["drift_before_deg"] < 5:
            raise EdgeError(f"{result['run'].name}: the window before the judged one drifts "
                            f"{result['drift_before_deg']:.2f} deg, so the centre is not locked")
    return figures[f"f0_{tag}_hz"], figures[f"q_{tag}"], ranges


def suffix_of(pin_dbm):
    return "" if pin_dbm == 0 else f"_{pin_dbm:+g}dbm".replace("+", "p").replace("-", "m")


def main():
    corner = spicerun.Corner()
    vtune = float(os.environ.get("ILFD_VTUNE", tuning.VTUNE_MID))
    powers = [float(p) for p in os.environ.get("ILFD_PINS", "0").split()]
    band = int(os.environ.get("ILFD_BAND") or tuning.NOMINAL_BAND)

    f_free, q, ranges = model_point(corner, band, vtune, powers)
    print(f"ffree_ghz = {f_free / 1e9:.6g}")
    print(f"# free-running {f_free / 1e9:.4f} GHz in band {band} at VTUNE {vtune:g} V, "
          f"open-loop Q {q:.3f}", file=sys.stderr, flush=True)

    centre = 2 * f_free
    for pin_dbm in powers:
        model_range = ranges[(pin_dbm, vtune)]
        tag = f"{predict.power_tag(pin_dbm)}"
        print(f"# model at {pin_dbm:+g} dBm: {model_range / 1e6:.1f} MHz, edges "
              f"{(centre - model_range / 2) / 1e9:.4f} and {(centre + model_range / 2) / 1e9:.4f} GHz",
              file=sys.stderr, flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            low = pool.submit(edge, corner, f"{tag}_low", centre, centre - model_range / 2, -1,
                              pin_dbm, vtune, band)
            high = pool.submit(edge, corner, f"{tag}_high", centre, centre + model_range / 2, +1,
                               pin_dbm, vtune, band)
            low, high = low.result(), high.result()
        span = high - low
        suffix = suffix_of(pin_dbm)
        print(f"low_edge{suffix}_ghz = {low / 1e9:.6g}")
        print(f"high_edge{suffix}_ghz = {high / 1e9:.6g}")
        print(f"lockrange{suffix}_mhz = {span / 1e6:.6g}")
        print(f"model_lockrange{suffix}_mhz = {model_range / 1e6:.6g}")
        print(f"model_error{suffix}_pct = {100 * abs(model_range - span) / span:.4g}")


if __name__ == "__main__":
    spicerun.command("lockrange", main)
