"""Lockrange bench of the variant: each edge of the input lock range bracketed from a first
guess and bisected in its own worker, both outputs locked in both windows.

ILFD_VTUNE, ILFD_BAND and ILFD_PINS (dBm, space separated) change the tuning voltage, band
and input powers for make lockrange DIVIDE=3; a sign-off run leaves them unset and measures
0 dBm at 0.6 V in the nominal band.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import lockrange
from ilfd import spicerun, tuning, variant

# The variant has no model yet, so every edge starts from this guess of the lock range
# and moves outwards or inwards from it.
GUESS_HZ = 300e6


def main():
    corner = spicerun.Corner()
    vtune = float(os.environ.get("ILFD_VTUNE", tuning.VTUNE_MID))
    powers = [float(p) for p in os.environ.get("ILFD_PINS", "0").split()]
    band = int(os.environ.get("ILFD_BAND") or tuning.NOMINAL_BAND)

    runs = tuning.FreeRuns(corner, corner.folder, variant.VARIANT)
    f_free, = runs.measure([(band, vtune)])
    print(f"ffree_ghz = {f_free / 1e9:.6g}")
    print(f"# free-running {f_free / 1e9:.4f} GHz in band {band} at VTUNE {vtune:g} V",
          file=sys.stderr, flush=True)

    centre = variant.DIVIDE * f_free
    for pin_dbm in powers:
        tag = lockrange.suffix_of(pin_dbm).lstrip("_") or "0dbm"
        with ThreadPoolExecutor(max_workers=2) as pool:
            low = pool.submit(lockrange.edge, corner, f"{tag}_low", centre,
                              centre - GUESS_HZ / 2, -1, pin_dbm, vtune, band, variant.VARIANT,
                              guessed=True)
            high = pool.submit(lockrange.edge, corner, f"{tag}_high", centre,
                               centre + GUESS_HZ / 2, +1, pin_dbm, vtune, band, variant.VARIANT,
                               guessed=True)
            low, high = low.result(), high.result()
        suffix = lockrange.suffix_of(pin_dbm)
        print(f"low_edge{suffix}_ghz = {low / 1e9:.6g}")
        print(f"high_edge{suffix}_ghz = {high / 1e9:.6g}")
        print(f"lockrange{suffix}_mhz = {(high - low) / 1e6:.6g}")


if __name__ == "__main__":
    spicerun.command("lockrange", main)
