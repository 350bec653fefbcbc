"""Band and VTUNE selection from free-running runs, as a user calibrates a die.

With the input off, the output frequency is measured for each band at mid tuning, the
band nearest the target is taken, and VTUNE is read off that band's tuning curve.
"""

import numpy as np

from ilfd import divider, spicerun

BANDS = range(16)
NOMINAL_BAND = 8
VTUNE_MID = 0.6
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
F_GUESS_HZ = 5.025e9


class TuningError(RuntimeError):
    pass


def _free(corner, folder, runs):
    works = spicerun.run_all([run.job(corner, folder) for run in runs])
    return [divider.free_figures(divider.read(work, run))["fout_ghz"] * 1e9
            for work, run in zip(works, runs)]


def survey(corner, folder, bands=BANDS, vtune=VTUNE_MID):
    """Free-running frequency of each band at one VTUNE."""
    runs = [divider.free_run(f"free_b{band:02d}_v{vtune:.3f}", F_GUESS_HZ, vtune, band)
            for band in bands]
    return dict(zip(bands, _free(corner, folder, runs)))


def curves(corner, folder, bands, known=None, vtunes=VTUNE_POINTS):
    """Tuning curve (VTUNE, Hz) of each band; known holds points already measured."""
    known = dict(known or {})
    wanted = [(band, vtune) for band in bands for vtune in vtunes if (band, vtune) not in known]
    runs = [divider.free_run(f"free_b{band:02d}_v{vtune:.3f}", F_GUESS_HZ, vtune, band)
            for band, vtune in wanted]
    known.update(zip(wanted, _free(corner, folder, runs)))
    return {band: [(vtune, known[(band, vtune)]) for vtune in vtunes] for band in bands}


def nearest_band(frequencies, f_target):
    """The band whose mid-tuning frequency lies nearest the target."""
    if not frequencies:
        raise TuningError("no band was measured")
    return min(frequencies, key=lambda band: (abs(frequencies[band] - f_target), band))


def vtune_on_curve(curve, f_target):
    """VTUNE that puts the band on the target, or None where the curve does not reach it."""
    vtunes = np.array([point[0] for point in curve])
    frequencies = np.array([point[1] for point in curve])
    if np.any(np.diff(frequencies) <= 0):
        raise TuningError("tuning curve is not rising with VTUNE: "
                          + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve))
    if not frequencies[0] <= f_target <= frequencies[-1]:
        return None
    return float(np.interp(f_target, frequencies, vtunes))


def choose(corner, folder, targets):
    """Band and VTUNE for each target output frequency, with the curves used."""
    mid = survey(corner, folder)
    known = {(band, VTUNE_MID): f for band, f in mid.items()}
    picks = {target: nearest_band(mid, target) for target in targets}
    measured = curves(corner, folder, sorted(set(picks.values())), known)

    # A target beyond its band's curve moves one band towards it.
    for target, band in list(picks.items()):
        if vtune_on_curve(measured[band], target) is not None:
            continue
        step = 1 if target < measured[band][0][1] else -1
        neighbour = band + step
        if neighbour in BANDS:
            measured.update(curves(corner, folder, [neighbour], known))
            if vtune_on_curve(measured[neighbour], target) is not None:
                picks[target] = neighbour

    choices = {}
    for target, band in picks.items():
        vtune = vtune_on_curve(measured[band], target)
        if vtune is None:
            # off every curve: the nearer end of the nearest band
            curve = measured[band]
            vtune = curve[0][0] if target < curve[0][1] else curve[-1][0]
        choices[target] = (band, vtune)
    return choices, mid, measured


def set_free_running(corner, folder, f_target, tolerance, steps=6):
    """Band and VTUNE that put the free-running output within tolerance of f_target.

    The band comes from the survey at mid tuning, VTUNE from regula falsi on that band's
    curve, with at most steps runs after the bracket.
    """
    choices, _, measured = choose(corner, folder, [f_target])
    band, vtune = choices[f_target]
    curve = measured[band]
    low = max((p for p in curve if p[1] <= f_target), key=lambda p: p[1], default=None)
    high = min((p for p in curve if p[1] >= f_target), key=lambda p: p[1], default=None)
    if low is None or high is None:
        raise TuningError(f"band {band} does not reach {f_target / 1e9:.4f} GHz")

    f_found = None
    for step in range(steps):
        if high[1] == low[1]:
            vtune, f_found = low
            break
        vtune = low[0] + (f_target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
        run = divider.free_run(f"set_b{band:02d}_{step}", F_GUESS_HZ, vtune, band)
        f_found = _free(corner, folder, [run])[0]
        if abs(f_found - f_target) <= tolerance * f_target:
            return band, vtune, f_found
        if f_found < f_target:
            low = (vtune, f_found)
        else:
            high = (vtune, f_found)
    raise TuningError(f"VTUNE search ended at {vtune:.4f} V, {f_found / 1e9:.5f} GHz, "
                      f"short of {f_target / 1e9:.5f} GHz within {tolerance * 100:g}%")
