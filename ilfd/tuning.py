"""Band and VTUNE selection from free-running runs, as a user calibrates a die.

With the input off, the band nearest the target at mid tuning is found by bisection
over the band code (the frequency falls as the code rises), and VTUNE is read off that
band's tuning curve.
"""

import numpy as np

from ilfd import divider, spicerun

BANDS = range(16)
NOMINAL_BAND = 8
VTUNE_MID = 0.6
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
F_GUESS_HZ = divider.DIVIDER.f_guess_hz


class TuningError(RuntimeError):
    pass


class FreeRuns:
    """Free-running frequencies at one corner, each (band, VTUNE) simulated once."""

    def __init__(self, corner, folder, circuit=None):
        self.corner = corner
        self.folder = folder
        self.circuit = circuit or divider.DIVIDER
        self.known = {}
        self.figures = {}

    def measure(self, points):
        wanted = sorted(set(points) - set(self.known))
        runs = [divider.free_run(f"free_b{band:02d}_v{vtune:.4f}", self.circuit.f_guess_hz,
                                 vtune, band, self.circuit)
                for band, vtune in wanted]
        works = spicerun.run_all([run.job(self.corner, self.folder) for run in runs])
        for point, work, run in zip(wanted, works, runs):
            self.figures[point] = self.circuit.free_figures(divider.read(work, run))
            self.known[point] = self.figures[point]["fout_ghz"] * 1e9
        return [self.known[point] for point in points]

    def curve(self, band, vtunes=VTUNE_POINTS):
        return list(zip(vtunes, self.measure([(band, vtune) for vtune in vtunes])))

    def nearest_band(self, f_target, vtune=VTUNE_MID):
        """Band whose frequency at vtune lies nearest the target.

        The bracket of codes narrows at a code interpolated in log f between its ends,
        because each code lowers the frequency by a near-constant ratio, so a few runs
        find the pair of codes on either side of the target.
        """
        low, high = BANDS[0], BANDS[-1]
        f_low, f_high = self.measure([(low, vtune), (high, vtune)])
        if f_low <= f_high:
            raise TuningError(f"band {low} runs at {f_low / 1e9:.4f} GHz, not above band "
                              f"{high} at {f_high / 1e9:.4f} GHz")
        if f_low <= f_target:
            return low
        if f_high >= f_target:
            return high
        # f(low) > target > f(high) holds through the loop
        for _ in range(len(BANDS)):
            if high - low <= 1:
                break
            share = np.log(f_low / f_target) / np.log(f_low / f_high)
            middle = min(max(int(round(low + share * (high - low))), low + 1), high - 1)
            f_middle = self.measure([(middle, vtune)])[0]
            if f_middle > f_target:
                low, f_low = middle, f_middle
            else:
                high, f_high = middle, f_middle
        f_low, f_high = self.measure([(low, vtune), (high, vtune)])
        if not f_low > f_target >= f_high:
            raise TuningError(f"band frequencies do not fall with the code near "
                              f"{f_target / 1e9:.4f} GHz")
        return low if f_low - f_target <= f_target - f_high else high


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


def choose(runs, targets):
    """Band and VTUNE for each target output frequency, and the curves used."""
    picks = {target: runs.nearest_band(target) for target in targets}
    curves = {band: runs.curve(band) for band in sorted(set(picks.values()))}

    # A target beyond its band's curve moves one band towards it.
    for target, band in list(picks.items()):
        if vtune_on_curve(curves[band], target) is not None:
            continue
        neighbour = band + (1 if target < curves[band][0][1] else -1)
        if neighbour in BANDS:
            curves[neighbour] = runs.curve(neighbour)
            if vtune_on_curve(curves[neighbour], target) is not None:
                picks[target] = neighbour

    choices = {}
    for target, band in picks.items():
        vtune = vtune_on_curve(curves[band], target)
        if vtune is None:
            # off every curve: the nearer end of the nearest band
            curve = curves[band]
            vtune = curve[0][0] if target < curve[0][1] else curve[-1][0]
        choices[target] = (band, vtune)
    return choices, curves


def set_free_running(runs, f_target, tolerance, steps=6):
    """Band and VTUNE that put the free-running output within tolerance of f_target.

    VTUNE comes from regula falsi on the chosen band's curve, with at most steps runs
    after the curve's bracket.
    """
    choices, curves = choose(runs, [f_target])
    band, vtune = choices[f_target]
    curve = curves[band]
    low = max((p for p in curve if p[1] <= f_target), key=lambda p: p[1], default=None)
    high = min((p for p in curve if p[1] >= f_target), key=lambda p: p[1], default=None)
    if low is None or high is None:
        raise TuningError(f"band {band} does not reach {f_target / 1e9:.4f} GHz")

    f_found = None
    for _ in range(steps):
        if high[1] == low[1]:
            vtune, f_found = low
            break
        vtune = low[0] + (f_target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
        f_found = runs.measure([(band, round(vtune, 6))])[0]
        if abs(f_found - f_target) <= tolerance * f_target:
            return band, round(vtune, 6), f_found
        if f_found < f_target:
            low = (vtune, f_found)
        else:
            high = (vtune, f_found)
    raise TuningError(f"VTUNE search ended at {vtune:.4f} V, {f_found / 1e9:.5f} GHz, "
                      f"short of {f_target / 1e9:.5f} GHz within {tolerance * 100:g}%")


def write_curves(path, runs):
    """Every free run made at one corner, as a table."""
    with open(path, "w") as table:
        table.write("band,vtune_v,ffree_ghz\n")
        for (band, vtune), frequency in sorted(runs.known.items()):
            table.write(f"{band},{vtune},{frequency / 1e9:.6f}\n")
