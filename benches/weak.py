"""Weak bench: free-running set to 5.000 GHz plus 2 MHz, then locked at 10.0 GHz and -10 dBm."""

from ilfd import divider, lock, spicerun, tuning

FIN_HZ = 10.0e9
PIN_DBM = -10.0

# 2 MHz off half the input, so that a run whose injection does nothing drifts by about
# 14 degrees over the judged window; set within 0.02% (1 MHz).
F_FREE_HZ = 5.002e9
TOLERANCE = 0.0002

# The phase pulls in with a time constant of 1.4 to 1.6 ns after the kick at every corner
# and mismatch sample (weak bench). A run settles 20 ns, the window before the judged one
# that every lock run reads.
SETTLE_NS = 20.0

# pull-in fitted from here on, after the 0.4 ns kick
FIT_START_NS = 1.0


def main():
    corner = spicerun.Corner()
    runs = tuning.FreeRuns(corner, corner.folder)
    band, vtune, f_free = tuning.set_free_running(runs, F_FREE_HZ, TOLERANCE)
    run = divider.lock_run("weak", FIN_HZ, PIN_DBM, vtune, band, SETTLE_NS)
    figures, = divider.measure_locks(corner, [run])
    wave = divider.read(corner.folder / run.name, run)
    pull_in = lock.settling(wave["time"], wave["v(outp)"] - wave["v(outn)"], FIN_HZ,
                            FIT_START_NS * 1e-9)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.6g}")
    print(f"ffree_ghz = {f_free / 1e9:.6g}")
    print(f"tau_ns = {pull_in.tau_s * 1e9:.6g}")
    print(f"settled_tau = {(SETTLE_NS - FIT_START_NS) * 1e-9 / pull_in.tau_s:.6g}")
    divider.print_figures(figures)


if __name__ == "__main__":
    spicerun.command("weak", main)
