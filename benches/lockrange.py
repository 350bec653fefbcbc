"""Lockrange bench: both lock edges at one VTUNE in the nominal band, each bisected in its own worker.

ILFD_VTUNE, ILFD_BAND and ILFD_PINS (dBm, space separated) change the tuning voltage, band
and input powers for make lockrange; a sign-off run leaves them unset and measures 0 dBm at
0.6 V in the nominal band.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ilfd import divider, spicerun, tuning

# An edge is bracketed to this width, and reported at its locked end.
RESOLUTION_HZ = 10e6
FIRST_STEP_HZ = 700e6
MAX_STEPS_OUT = 3
MAX_BISECTIONS = 12

# The preceding window must agree, so each edge run settles for 20 ns before it.
SETTLE_NS = divider.SETTLE_0DBM_NS + divider.JUDGED_NS


class EdgeError(RuntimeError):
    pass


def is_locked(corner, name, fin_hz, pin_dbm, vtune, band):
    run = divider.lock_run(name, fin_hz, pin_dbm, vtune, band, SETTLE_NS)
    figures, = divider.measure_locks(corner, [run])
    locked = figures["drift_deg"] < 5 and figures["drift_before_deg"] < 5
    print(f"# {name}: {fin_hz / 1e9:.4f} GHz, drift {figures['drift_deg']:.3f} deg, "
          f"before {figures['drift_before_deg']:.3f} deg, {'lock' if locked else 'no lock'}",
          file=sys.stderr)
    return locked


def edge(corner, label, centre_hz, direction, pin_dbm, vtune, band):
    """Frequency of the last locked input on one side of centre_hz."""
    inner = centre_hz
    outer = centre_hz + direction * FIRST_STEP_HZ
    steps = 0
    while is_locked(corner, f"{label}_out{steps}", outer, pin_dbm, vtune, band):
        steps += 1
        if steps > MAX_STEPS_OUT:
            raise EdgeError(f"{label}: still locked at {outer / 1e9:.4f} GHz")
        inner, outer = outer, outer + direction * FIRST_STEP_HZ

    for step in range(MAX_BISECTIONS):
        if abs(outer - inner) <= RESOLUTION_HZ:
            return inner
        middle = (inner + outer) / 2
        if is_locked(corner, f"{label}_bis{step}", middle, pin_dbm, vtune, band):
            inner = middle
        else:
            outer = middle
    raise EdgeError(f"{label}: bisection did not close within {MAX_BISECTIONS} runs")


def lock_range(corner, pin_dbm, vtune, band, f_free_hz):
    tag = f"p{pin_dbm:+g}".replace("+", "p").replace("-", "m").replace(".", "d")
    centre = 2 * f_free_hz
    if not is_locked(corner, f"{tag}_centre", centre, pin_dbm, vtune, band):
        raise EdgeError(f"no lock at twice the free-running frequency, {centre / 1e9:.4f} GHz")
    with ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(edge, corner, f"{tag}_low", centre, -1, pin_dbm, vtune, band)
        high = pool.submit(edge, corner, f"{tag}_high", centre, +1, pin_dbm, vtune, band)
        return low.result(), high.result()


def main():
    corner = spicerun.Corner()
    vtune = float(os.environ.get("ILFD_VTUNE", tuning.VTUNE_MID))
    powers = [float(p) for p in os.environ.get("ILFD_PINS", "0").split()]
    band = int(os.environ.get("ILFD_BAND") or tuning.NOMINAL_BAND)
    f_free, = tuning.FreeRuns(corner, corner.folder).measure([(band, vtune)])
    print(f"ffree_ghz = {f_free / 1e9:.6g}")
    print(f"# free-running {f_free / 1e9:.4f} GHz in band {band} at VTUNE {vtune:g} V",
          file=sys.stderr)
    for pin_dbm in powers:
        low, high = lock_range(corner, pin_dbm, vtune, band, f_free)
        suffix = "" if pin_dbm == 0 else f"_{pin_dbm:+g}dbm".replace("+", "p").replace("-", "m")
        print(f"low_edge{suffix}_ghz = {low / 1e9:.6g}")
        print(f"high_edge{suffix}_ghz = {high / 1e9:.6g}")
        print(f"lockrange{suffix}_mhz = {(high - low) / 1e6:.6g}")


if __name__ == "__main__":
    spicerun.command("lockrange", main)
