"""Band bench: tuning curves, band and VTUNE for three inputs, then three lock runs at 0 dBm."""

from ilfd import divider, lock, spicerun, tuning

TARGETS = {"9g80": 9.80e9, "10g05": 10.05e9, "10g30": 10.30e9}
PIN_DBM = 0.0


def calibrated_locks(corner, circuit=divider.DIVIDER):
    """Each input locked at the band and VTUNE that the corner's free runs give it, and
    those settings."""
    folder = corner.folder
    runs = tuning.FreeRuns(corner, folder, circuit)
    choices, curves = tuning.choose(runs, [fin / circuit.divide for fin in TARGETS.values()])

    # curves, and every free run made on the way
    tuning.write_curves(folder / "curves.csv", runs)
    for band, curve in sorted(curves.items()):
        for vtune, frequency in curve:
            print(f"ffree_b{band:02d}_v{round(vtune * 100):03d}_ghz = {frequency / 1e9:.6g}")

    # lock runs
    runs = []
    settings = {}
    for label, fin in TARGETS.items():
        band, vtune = settings[label] = choices[fin / circuit.divide]
        print(f"band_{label} = {band}")
        print(f"vtune_{label}_v = {vtune:.4f}")
        runs.append(divider.lock_run(f"lock_{label}", fin, PIN_DBM, vtune, band,
                                     circuit.settle_ns, circuit))
    return dict(zip(TARGETS, divider.measure_locks(corner, runs))), settings


def main():
    corner = spicerun.Corner()
    figures, _ = calibrated_locks(corner)
    base = dict(zip(TARGETS, divider.measure_base_excess(corner, list(figures.values()))))
    for label in TARGETS:
        print(f"drift_{label}_deg = {figures[label]['drift_deg']:.6g}")
        print(f"swing_{label}_mvpd = {figures[label]['swing_mvpd']:.6g}")
        print(f"tail_{label}_ma = {figures[label]['tail_ma']:.6g}")
        print(f"ib_excess_{label}_pct = {base[label]['ib_excess_pct']:.6g}")
        print(f"ib_saturation_{label}_pct = {base[label]['ib_saturation_pct']:.6g}")
    print(f"vce_peak_v = {lock.worst([f['vce_peak_v'] for f in figures.values()], 'max'):.6g}")
    print(f"vbc_peak_v = {lock.worst([f['vbc_peak_v'] for f in figures.values()], 'max'):.6g}")
    for name in ("ib_excess_pct", "ib_saturation_pct"):
        print(f"{name} = {lock.worst([b[name] for b in base.values()], 'max'):.6g}")
    print(f"swing_mvpd = {lock.worst([f['swing_mvpd'] for f in figures.values()], 'min'):.6g}")


if __name__ == "__main__":
    spicerun.command("band", main)
