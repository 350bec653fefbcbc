"""Band and VTUNE selection from free-running runs, as a user calibrates a die.

With the input off, the band nearest the target at mid tuning is found from the nominal
band and the known step between codes, and VTUNE is read off that band's tuning curve
between the two grid points that bracket the target.
"""

import math

import numpy as np

from ilfd import divider, spicerun

BANDS = range(16)
NOMINAL_BAND = 8
VTUNE_MID = 0.6
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
F_GUESS_HZ = divider.DIVIDER.f_guess_hz

# Each code lowers the frequency by about 1.4% (1.0 to 1.9% between neighbours, band
# bench curves, slow and fast, extracted), which places the first guess of a band; the
# search does not depend on it being right.
BAND_STEP = 0.014


class TuningError(RuntimeError):
    pass


def log_step(run):
    """Mean fall of ln f a code over the codes run so far, or BAND_STEP's for one code."""
    if len(run) < 2:
        return -math.log(1 - BAND_STEP)
    (first, f_first), (last, f_last) = run[0], run[-1]
    return math.log(f_first / f_last) / (last - first)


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

    def nearest_band(self, f_target, vtune=VTUNE_MID):
        return self.nearest_bands([f_target], vtune)[f_target]

    def nearest_bands(self, targets, vtune=VTUNE_MID):
        """Band whose frequency at vtune lies nearest each target.

        The search starts from the nominal band. A target on one side of every code run
        so far gets the two codes around a guess from the mean step of those codes; one
        between two codes that are not neighbours gets the code interpolated in log f
        between them, because each code lowers the frequency by a near-constant ratio.
        Every target's runs of a round go together.
        """
        self.measure([(NOMINAL_BAND, vtune)])
        found = {}
        for _ in range(len(BANDS)):
            wanted = set()
            for target in targets:
                if target in found:
                    continue
                answer, codes = self._band_step(target, vtune)
                if answer is None:
                    wanted.update((code, vtune) for code in codes)
                else:
                    found[target] = answer
            if not wanted:
                return found
            self.measure(sorted(wanted))
        raise TuningError("the band search did not close")

    def _band_step(self, target, vtune):
        """(band, ()) once the target is placed, else (None, codes to run next)."""
        run = sorted((band, f) for (band, v), f in self.known.items() if v == vtune)
        for (band, f), (next_band, next_f) in zip(run, run[1:]):
            if f <= next_f:
                raise TuningError(f"band {band} runs at {f / 1e9:.4f} GHz, not above band "
                                  f"{next_band} at {next_f / 1e9:.4f} GHz")
        above = [(band, f) for band, f in run if f > target]
        below = [(band, f) for band, f in run if f <= target]

        if above and below:
            (low, f_low), (high, f_high) = above[-1], below[0]
            if high - low == 1:
                return (low if f_low - target <= target - f_high else high), ()
            share = np.log(f_low / target) / np.log(f_low / f_high)
            middle = min(max(int(round(low + share * (high - low))), low + 1), high - 1)
            return None, (middle,)

        # every code run so far lies on one side of the target
        if above:
            band, f = above[-1]
            if band == BANDS[-1]:
                return band, ()
            first, last = band + 1, BANDS[-1]
        else:
            band, f = below[0]
            if band == BANDS[0]:
                return band, ()
            first, last = BANDS[0], band - 1
        guess = math.floor(band + math.log(f / target) / log_step(run))
        codes = {min(max(code, first), last) for code in (guess, guess + 1)}
        return None, tuple(sorted(codes))

    def bracket(self, requests):
        """Walk each (band, target) along the VTUNE grid from mid tuning towards its target.

        Returns, for each request, the band's points run so far, in order of VTUNE, once two
        neighbouring points bracket the target or the walk has reached the end of the grid.
        The walks of every request go together, one grid step a round.
        """
        self.measure([(band, VTUNE_MID) for band, _ in requests])
        done = {}
        for _ in range(len(VTUNE_POINTS)):
            wanted = set()
            for band, target in requests:
                if (band, target) in done:
                    continue
                curve = self.points(band)
                step = next_vtune(curve, target)
                if step is None:
                    done[(band, target)] = curve
                else:
                    wanted.add((band, step))
            if not wanted:
                return {request: done[request] for request in requests}
            self.measure(sorted(wanted))
        raise TuningError("the VTUNE walk did not close")

    def points(self, band):
        """Grid points of one band run so far, in order of VTUNE."""
        return sorted((vtune, f) for (code, vtune), f in self.known.items()
                      if code == band and vtune in VTUNE_POINTS)


def next_vtune(curve, target):
    """The next grid VTUNE of a walk towards target on curve, or None when it is done."""
    check_rising(curve)
    vtunes = [vtune for vtune, _ in curve]
    frequencies = [f for _, f in curve]
    if frequencies[0] <= target <= frequencies[-1]:
        return None
    if target > frequencies[-1]:
        index = VTUNE_POINTS.index(vtunes[-1]) + 1
    else:
        index = VTUNE_POINTS.index(vtunes[0]) - 1
    if not 0 <= index < len(VTUNE_POINTS):
        return None
    return VTUNE_POINTS[index]


def check_rising(curve):
    frequencies = np.array([point[1] for point in curve])
    if np.any(np.diff(frequencies) <= 0):
        raise TuningError("tuning curve is not rising with VTUNE: "
                          + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve))


def vtune_on_curve(curve, f_target):
    """VTUNE that puts the band on the target, or None where the curve does not reach it."""
    check_rising(curve)
    vtunes = np.array([point[0] for point in curve])
    frequencies = np.array([point[1] for point in curve])
    if not frequencies[0] <= f_target <= frequencies[-1]:
        return None
    return float(np.interp(f_target, frequencies, vtunes))


def choose(runs, targets):
    """Band and VTUNE for each target output frequency, and the curve points used."""
    picks = runs.nearest_bands(targets)
    walked = runs.bracket([(band, target) for target, band in picks.items()])

    # A target beyond its band's curve moves one band towards it.
    beyond = [target for target, band in picks.items()
              if vtune_on_curve(walked[(band, target)], target) is None]
    neighbours = {}
    for target in beyond:
        band = picks[target]
        neighbour = band + (1 if target < walked[(band, target)][0][1] else -1)
        if neighbour in BANDS:
            neighbours[target] = neighbour
    walked.update(runs.bracket([(band, target) for target, band in neighbours.items()]))
    for target, neighbour in neighbours.items():
        if vtune_on_curve(walked[(neighbour, target)], target) is not None:
            picks[target] = neighbour

    choices = {}
    for target, band in picks.items():
        curve = walked[(band, target)]
        vtune = vtune_on_curve(curve, target)
        if vtune is None:
            # off every curve: the nearer end of the nearest band
            vtune = curve[0][0] if target < curve[0][1] else curve[-1][0]
        choices[target] = (band, vtune)
    curves = {band: runs.points(band) for band in sorted({band for band, _ in walked})}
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
