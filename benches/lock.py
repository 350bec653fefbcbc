"""Lock bench behind make lock: one input, picking the band unless ILFD_BAND is given."""

import os

from ilfd import divider, spicerun, tuning


def main():
    corner = spicerun.Corner()
    fin = float(os.environ["ILFD_FIN"])
    pin = float(os.environ["ILFD_PIN"])
    vtune = float(os.environ["ILFD_VTUNE"])
    band = os.environ.get("ILFD_BAND", "")
    if band == "":
        band = tuning.FreeRuns(corner, corner.folder).nearest_band(fin / 2, vtune)
    band = int(band)

    settle = divider.SETTLE_0DBM_NS if pin >= 0 else divider.SETTLE_WEAK_NS
    run = divider.lock_run("lock", fin, pin, vtune, band, settle)
    figures, = divider.measure_locks(corner, [run])
    print(f"band = {band}")
    print(f"locked = {1 if figures['drift_deg'] < 5 else 0}")
    divider.print_figures(figures)


if __name__ == "__main__":
    spicerun.command("lock", main)
