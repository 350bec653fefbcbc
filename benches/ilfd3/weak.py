"""Weak bench of the variant: free-running set to 3.3333 GHz plus 2 MHz, then locked at
10.0 GHz and -5 dBm from rest, settled for at least three time constants of the lock."""

from ilfd import divider, spicerun, tuning, variant

FIN_HZ = 10.0e9
PIN_DBM = -5.0

# 2 MHz off a third of the input, so that a run whose injection does nothing drifts by
# about 14 degrees over the judged window; set within 0.02%
F_FREE_HZ = FIN_HZ / variant.DIVIDE + 2e6
TOLERANCE = 0.0002

# A run that settled for fewer time constants is made once more, this much longer than
# three of the time constant it read.
TIME_CONSTANTS = 3.0
MARGIN = 1.3


def main():
    corner = spicerun.Corner()
    runs = tuning.FreeRuns(corner, corner.folder, variant.VARIANT)
    band, vtune, f_free = tuning.set_free_running(runs, F_FREE_HZ, TOLERANCE)
    settle = variant.VARIANT.settle_weak_ns
    run = divider.lock_run("weak", FIN_HZ, PIN_DBM, vtune, band, settle, variant.VARIANT)
    figures, = divider.measure_locks(corner, [run])
    if figures["settled_tau"] < TIME_CONSTANTS:
        settle = variant.BUILD_UP_NS + MARGIN * TIME_CONSTANTS * figures["tau_ns"]
        run = divider.lock_run("weak_long", FIN_HZ, PIN_DBM, vtune, band, settle,
                               variant.VARIANT)
        figures, = divider.measure_locks(corner, [run])
    if figures["settled_tau"] < TIME_CONSTANTS:
        raise RuntimeError(f"the lock settled for {figures['settled_tau']:.2f} time constants "
                           f"of {figures['tau_ns']:.1f} ns, fewer than {TIME_CONSTANTS:g}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.6g}")
    print(f"ffree_ghz = {f_free / 1e9:.6g}")
    print(f"settle_ns = {settle:.6g}")
    divider.print_figures(figures)


if __name__ == "__main__":
    spicerun.command("weak", main)
