"""Band bench of the variant: calibrated band and VTUNE for three inputs, locked at 0 dBm."""

import math
import sys

from benches import band
from ilfd import divider, lock, spicerun, variant

# At the fast corner the input also sits near both lock edges of the 10.05 GHz setting,
# where the injection adds most to the bases' peak. Each side starts at EDGE_SHARE of the
# Adler half range that the calibrated run's pull-in time constant gives, moves out by
# EDGE_FACTOR while it locks and in while it does not, then halves its bracket until it
# is at most EDGE_RESOLUTION_HZ wide. The measured half range is 0.36 to 0.64 of the
# Adler one (75.6 MHz against 166 to 208 MHz at typical, lockrange, function and band
# benches, and about 90 MHz against 138 MHz at fast, band bench), so most sides close in
# three or four runs. Both sides run together, and a side that has not closed after
# EDGE_ROUNDS runs keeps its last lock.
EDGE_CORNER = "fast"
EDGE_LABEL = "10g05"
EDGE_SHARE = 0.55
EDGE_FACTOR = 1.5
EDGE_RESOLUTION_HZ = 20e6
EDGE_ROUNDS = 5
SIDES = {"low": -1, "high": +1}


class EdgeError(RuntimeError):
    pass


def first_offset(tau_ns):
    """Distance of the first edge runs from the calibrated input."""
    return EDGE_SHARE * variant.DIVIDE / (2 * math.pi * tau_ns * 1e-9)


def next_offset(first, inner, outer):
    """The next distance from the calibrated input on one side, or None once closed."""
    if inner is None and outer is None:
        return first
    if outer is None:
        return EDGE_FACTOR * inner
    if inner is None:
        return outer / EDGE_FACTOR
    if outer - inner <= EDGE_RESOLUTION_HZ:
        return None
    return (inner + outer) / 2


def edge_locks(corner, fin_hz, band_code, vtune, first):
    """Last locked run on each side of fin_hz: {side: (offset, outer offset, figures)}."""
    inner = {side: None for side in SIDES}
    outer = {side: None for side in SIDES}
    found = {}
    for step in range(EDGE_ROUNDS):
        offsets = {side: next_offset(first, inner[side], outer[side]) for side in SIDES}
        offsets = {side: offset for side, offset in offsets.items() if offset is not None}
        if not offsets:
            break
        runs = [divider.lock_run(f"edge_{side}_{step}", fin_hz + SIDES[side] * offset,
                                 band.PIN_DBM, vtune, band_code, variant.VARIANT.settle_ns,
                                 variant.VARIANT)
                for side, offset in offsets.items()]
        for (side, offset), figures in zip(offsets.items(), divider.measure_locks(corner, runs)):
            locked = figures["drift_deg"] < lock.DRIFT_LIMIT_DEG
            print(f"# edge_{side}_{step}: {(fin_hz + SIDES[side] * offset) / 1e9:.4f} GHz, "
                  f"drift {figures['drift_deg']:.3f} deg, {'lock' if locked else 'no lock'}",
                  file=sys.stderr, flush=True)
            if locked:
                inner[side] = offset
                found[side] = figures
            else:
                outer[side] = offset
    missing = [side for side in SIDES if side not in found]
    if missing:
        raise EdgeError(f"no lock on the {' and '.join(missing)} side of "
                        f"{fin_hz / 1e9:.4f} GHz within {EDGE_ROUNDS} runs")
    return {side: (inner[side], outer[side], found[side]) for side in SIDES}


def main():
    corner = spicerun.Corner()
    figures, settings = band.calibrated_locks(corner, variant.VARIANT)
    for label, found in figures.items():
        for name in ("drift_i_deg", "drift_q_deg", "quadrature_error_deg", "imbalance_db",
                     "swing_i_mvpd", "swing_q_mvpd", "power_mw"):
            quantity, unit = name.rsplit("_", 1)
            print(f"{quantity}_{label}_{unit} = {found[name]:.6g}")
        print(f"drift_{label}_deg = {found['drift_deg']:.6g}")

    # lock edges of the 10.05 GHz setting, fast corner only
    edges = {}
    if corner.name == EDGE_CORNER:
        fin = band.TARGETS[EDGE_LABEL]
        first = first_offset(figures[EDGE_LABEL]["tau_ns"])
        print(f"edge_first_mhz = {first / 1e6:.6g}")
        edges = edge_locks(corner, fin, *settings[EDGE_LABEL], first)

    # soft saturation, every run in one forward-active sweep
    runs = list(figures.values()) + [found for _, _, found in edges.values()]
    saturation = variant.measure_saturation(corner, runs)
    for label, value in zip(figures, saturation):
        print(f"ib_saturation_{label}_pct = {value:.6g}")

    def worst(name, how):
        return lock.worst([found[name] for found in figures.values()], how)

    print(f"quadrature_error_deg = {worst('quadrature_error_deg', 'max'):.6g}")
    imbalance = lock.worst([abs(found["imbalance_db"]) for found in figures.values()], "max")
    print(f"imbalance_db = {imbalance:.6g}")
    print(f"vce_peak_v = {worst('vce_peak_v', 'max'):.6g}")
    print(f"vbc_peak_v = {worst('vbc_peak_v', 'max'):.6g}")
    print(f"ib_saturation_pct = {lock.worst(saturation[:len(figures)], 'max'):.6g}")
    print(f"swing_mvpd = {worst('swing_mvpd', 'min'):.6g}")

    if edges:
        fin = band.TARGETS[EDGE_LABEL]
        for (side, (offset, outer, found)), value in zip(edges.items(),
                                                         saturation[len(figures):]):
            print(f"edge_{side}_ghz = {(fin + SIDES[side] * offset) / 1e9:.6g}")
            if outer is not None:
                print(f"edge_{side}_bracket_mhz = {(outer - offset) / 1e6:.6g}")
            print(f"drift_{side}_edge_deg = {found['drift_deg']:.6g}")
            print(f"vbc_peak_{side}_edge_v = {found['vbc_peak_v']:.6g}")
            print(f"vce_peak_{side}_edge_v = {found['vce_peak_v']:.6g}")
            print(f"ib_saturation_{side}_edge_pct = {value:.6g}")
        edge_runs = [found for _, _, found in edges.values()]
        print(f"vbc_peak_edge_v = {lock.worst([f['vbc_peak_v'] for f in edge_runs], 'max'):.6g}")
        print(f"vce_peak_edge_v = {lock.worst([f['vce_peak_v'] for f in edge_runs], 'max'):.6g}")
        print(f"ib_saturation_edge_pct = "
              f"{lock.worst(saturation[len(figures):], 'max'):.6g}")


if __name__ == "__main__":
    spicerun.command("band", main)
