import math

import pytest

from ilfd import tuning


class TableRuns(tuning.FreeRuns):
    """Free runs answered from a formula: 5.4 GHz in band 0, 1.6% lower each band,
    rising 3% over VTUNE."""

    def __init__(self, step=0.016, slope=0.025):
        super().__init__(corner=None, folder=None)
        self.step = step
        self.slope = slope
        self.calls = 0

    def frequency(self, band, vtune):
        return 5.4e9 * (1 - self.step) ** band * (1 + self.slope * (vtune - 0.6))

    def measure(self, points):
        for point in points:
            if point not in self.known:
                self.calls += 1
                self.known[point] = self.frequency(*point)
        return [self.known[point] for point in points]


def test_nearest_band_matches_a_full_search():
    runs = TableRuns()
    for target in (4.60e9, 4.90e9, 5.025e9, 5.15e9, 5.39e9):
        full = min(range(16), key=lambda band: abs(runs.frequency(band, 0.6) - target))
        assert runs.nearest_band(target) == full


def test_nearest_band_uses_few_runs():
    runs = TableRuns()
    runs.nearest_band(5.025e9)
    assert runs.calls <= 4


def full_curve_choice(runs, target):
    """Band and VTUNE from every band at mid tuning and the whole curve of the chosen band."""
    band = min(tuning.BANDS, key=lambda code: abs(runs.frequency(code, 0.6) - target))
    curve = [(vtune, runs.frequency(band, vtune)) for vtune in tuning.VTUNE_POINTS]
    vtune = tuning.vtune_on_curve(curve, target)
    if vtune is None:
        neighbour = band + (1 if target < curve[0][1] else -1)
        other = [(v, runs.frequency(neighbour, v)) for v in tuning.VTUNE_POINTS]
        if neighbour in tuning.BANDS and tuning.vtune_on_curve(other, target) is not None:
            return neighbour, tuning.vtune_on_curve(other, target)
        return band, (curve[0][0] if target < curve[0][1] else curve[-1][0])
    return band, vtune


@pytest.mark.parametrize("slope", [0.004, 0.025])
@pytest.mark.parametrize("step", [0.012, 0.016, 0.022])
def test_choose_matches_whole_curves(step, slope):
    targets = [4.90e9, 5.025e9, 5.15e9, 4.62e9, 5.39e9]
    runs = TableRuns(step=step, slope=slope)
    choices, _ = tuning.choose(runs, targets)
    for target in targets:
        band, vtune = full_curve_choice(TableRuns(step=step, slope=slope), target)
        assert choices[target][0] == band
        assert choices[target][1] == pytest.approx(vtune, abs=1e-12)


def test_choose_runs_fewer_points_than_whole_curves():
    runs = TableRuns()
    choices, curves = tuning.choose(runs, [4.90e9, 5.025e9, 5.15e9])
    assert runs.calls <= 10
    for band, curve in curves.items():
        assert len(curve) < len(tuning.VTUNE_POINTS)


def test_walk_brackets_the_target_between_neighbouring_points():
    runs = TableRuns()
    band = runs.nearest_band(5.10e9)
    (curve,) = runs.bracket([(band, 5.10e9)]).values()
    below = [point for point in curve if point[1] <= 5.10e9]
    above = [point for point in curve if point[1] >= 5.10e9]
    assert below and above
    assert tuning.VTUNE_POINTS.index(above[0][0]) - tuning.VTUNE_POINTS.index(below[-1][0]) == 1


def test_walk_stops_at_the_end_of_the_grid():
    # a target far above band 0 walks to 1.2 V and no further
    runs = TableRuns()
    (curve,) = runs.bracket([(0, 6.0e9)]).values()
    assert [vtune for vtune, _ in curve] == [0.6, 0.9, 1.2]


def test_walk_refuses_a_falling_curve():
    runs = TableRuns(slope=-0.025)
    with pytest.raises(tuning.TuningError):
        runs.bracket([(8, runs.frequency(8, 0.0))])


class UnevenRuns(TableRuns):
    """Steps of 0.5 to 3.5% a code, so that interpolation in log f misses."""

    def frequency(self, band, vtune):
        ratio = math.prod(1 - (0.005 + 0.03 * ((code * 7) % 11) / 10) for code in range(band))
        return 5.4e9 * ratio * (1 + self.slope * (vtune - 0.6))


def test_nearest_band_matches_a_full_search_with_uneven_steps():
    runs = UnevenRuns()
    for target in [runs.frequency(15, 0.6) * 1.001 ** k for k in range(0, 400, 7)]:
        full = min(range(16), key=lambda band: abs(runs.frequency(band, 0.6) - target))
        assert UnevenRuns().nearest_band(target) == full


def test_nearest_band_ends():
    runs = TableRuns()
    assert runs.nearest_band(6.0e9) == 0
    assert runs.nearest_band(3.0e9) == 15


def test_nearest_band_refuses_rising_bands():
    runs = TableRuns(step=-0.016)
    with pytest.raises(tuning.TuningError):
        runs.nearest_band(5.6e9)


def test_vtune_on_curve_interpolates_and_stops_at_the_ends():
    curve = [(0.0, 4.90e9), (0.6, 5.00e9), (1.2, 5.06e9)]
    assert tuning.vtune_on_curve(curve, 4.95e9) == pytest.approx(0.3)
    assert tuning.vtune_on_curve(curve, 5.03e9) == pytest.approx(0.9)
    assert tuning.vtune_on_curve(curve, 4.89e9) is None
    assert tuning.vtune_on_curve(curve, 5.07e9) is None


def test_vtune_on_curve_refuses_a_falling_curve():
    with pytest.raises(tuning.TuningError):
        tuning.vtune_on_curve([(0.0, 5.0e9), (0.6, 4.9e9), (1.2, 5.1e9)], 4.95e9)


def test_choose_moves_to_the_neighbour_band_off_the_curve():
    # VTUNE range of 0.5% per band, smaller than the 1.6% step: some targets fall between
    runs = TableRuns(slope=0.004)
    choices, curves = tuning.choose(runs, [5.0e9])
    band, vtune = choices[5.0e9]
    assert band in curves
    assert 0.0 <= vtune <= 1.2


def test_set_free_running_lands_within_tolerance():
    runs = TableRuns()
    band, vtune, found = tuning.set_free_running(runs, 5.002e9, 0.0005)
    assert abs(found - 5.002e9) <= 0.0005 * 5.002e9
    assert math.isclose(runs.frequency(band, vtune), found)
