"""Lock bench behind make lock and make crossings: one input at one corner."""

import os
import sys

from ilfd import divider, spicerun, tuning


def divider_report(corner, figures):
    base, = divider.measure_base_excess(corner, [figures])
    figures.update(base)
    print(f"locked = {1 if figures['drift_deg'] < 5 else 0}")
    divider.print_figures(figures)


def main(circuit=divider.DIVIDER, report=divider_report):
    corner = spicerun.Corner()
    fin = float(os.environ["ILFD_FIN"])
    pin = float(os.environ["ILFD_PIN"])
    vtune = os.environ.get("ILFD_VTUNE", "")
    band = os.environ.get("ILFD_BAND", "")
    runs = tuning.FreeRuns(corner, corner.folder, circuit)
    target = fin / circuit.divide

    # Without VTUNE, band and VTUNE both come from the free-running curves, as the band
    # bench takes them; with VTUNE alone, the band is the nearest at that VTUNE.
    if vtune == "":
        if band != "":
            raise ValueError("ILFD_BAND needs ILFD_VTUNE")
        choices, _ = tuning.choose(runs, [target])
        band, vtune = choices[target]
    else:
        vtune = float(vtune)
        if band == "":
            band = runs.nearest_band(target, vtune)
    band = int(band)
    print(f"# band {band}, VTUNE {vtune:.4f} V", file=sys.stderr)

    settle = circuit.settle_ns if pin >= 0 else circuit.settle_weak_ns
    run = divider.lock_run("lock", fin, pin, vtune, band, settle, circuit)
    figures, = divider.measure_locks(corner, [run])
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.6g}")
    report(corner, figures)


if __name__ == "__main__":
    spicerun.command("lock", main)
