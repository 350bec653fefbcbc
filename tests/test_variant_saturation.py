import numpy as np
import pytest

from benches.ilfd3 import band
from ilfd import divider, lock, variant

F_IN = 10.05e9
F_OUT = F_IN / 3
STEP = 2e-12

# known means of each half's pair and of the other half's coupling bases
COLLECTOR = {"i": 2.0e-3, "q": 1.9e-3}
BASE = {"i": 2.1e-6, "q": 2.4e-6}
COUPLING_BASE = {"i": 0.9e-6, "q": 0.8e-6}
COUPLING_COLLECTOR = {"i": 0.7e-3, "q": 0.65e-3}
FOLLOWER_BASE = 3.4e-6


def record(stop=40e-9, vbc=0.3):
    """The variant's saved vectors, locked, with large ripple on every current."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * F_OUT * time
    ripple = np.sin(phase)
    wave = {"time": time, "v(vcc)": np.full_like(time, 1.2),
            variant.SUPPLY: np.full_like(time, -10e-3)}
    for half, lag in (("i", 0.0), ("q", np.pi / 2)):
        swing = np.sin(phase - lag)
        plus, minus = variant.OUTPUTS[half]
        wave[plus], wave[minus] = 1.0 + 0.1 * swing, 1.0 - 0.1 * swing
        one, two = variant.COLLECTORS[half]
        wave[one], wave[two] = 1.2 + 0.25 * swing, 1.2 - 0.25 * swing
        wave[variant.EMITTERS[half]] = np.full_like(time, 0.3)
        wave[variant.COUPLING_EMITTERS[half]] = np.full_like(time, 0.4)
        first, second = variant.PAIRS[half].bases
        wave[first] = 1.2 - 0.25 + vbc - 0.1 * swing
        wave[second] = 1.2 - 0.25 + vbc + 0.1 * swing
    for half in variant.HALVES:
        where = variant.PAIRS[half]
        primaries = [name for name, _ in where.collector if name.startswith("l.")]
        own_coupling = [name for name, _ in where.collector if "xqc" in name]
        followers = [name for name, _ in where.collector if "xout" in name]
        feed = COLLECTOR[half] + COUPLING_COLLECTOR[half] + FOLLOWER_BASE
        for sign, name in zip((1, -1), primaries):
            wave[name] = -feed / 2 + sign * 1e-3 * ripple
        for name in own_coupling:
            wave[name] = COUPLING_COLLECTOR[half] / 2 + 0.3e-3 * ripple
        for name in followers:
            wave[name] = FOLLOWER_BASE / 2 + 1e-6 * ripple
        secondaries = [name for name, _ in where.base if name.startswith("l.")]
        coupling = [name for name, _ in where.base if name.startswith("@")]
        feed = BASE[half] + COUPLING_BASE[variant.OTHER[half]]
        wave[secondaries[0]] = -(feed / 2 + 0.5e-3 * ripple)
        wave[secondaries[1]] = -(feed / 2 - 0.5e-3 * ripple)
        for name in coupling:
            wave[name] = COUPLING_BASE[variant.OTHER[half]] / 2 + 1e-6 * ripple
    return wave


def test_every_probe_is_saved():
    wave = record()
    for half in variant.HALVES:
        for name in variant.PAIRS[half].vectors():
            assert name in variant.VECTORS
            assert name in wave


def test_probes_read_the_pair_through_the_transformers():
    names = [name for where in variant.PAIRS.values() for name, _ in where.collector + where.base]
    assert not [name for name in names if "xqi" in name]
    assert sum(".lsec#branch" in name for name in names) == 4
    assert sum(".lpri#branch" in name for name in names) == 4
    assert sum("xqc" in name and "[ic]" in name for name in names) == 4
    assert sum("xout" in name and "[ib]" in name for name in names) == 4
    assert not [name for name in names if "xq1" in name or "xq2" in name]


def test_pair_base_current_leaves_out_the_other_half_coupling_bases():
    figures = variant.lock_figures(record(), F_IN)
    for half in variant.HALVES:
        assert figures[f"ib_{half}_ua"] == pytest.approx(BASE[half] * 1e6, rel=1e-3)
        assert figures[f"ic_{half}_ma"] == pytest.approx(COLLECTOR[half] * 1e3, rel=1e-3)
        assert figures[f"vce_mean_{half}_v"] == pytest.approx(0.9, abs=1e-3)
        weights = figures[f"vbe_weights_{half}"]
        assert weights.sum() == pytest.approx(variant.PAIR_DEVICES, rel=1e-9)


def test_peak_vbc_of_the_pair():
    figures = variant.lock_figures(record(vbc=0.3), F_IN)
    assert figures["vbc_peak_v"] == pytest.approx(0.3 - 0.25 + 0.35, abs=2e-3)


def test_coupling_base_current_above_the_feed_fails():
    wave = record()
    for name, _ in variant.PAIRS["i"].base:
        if name.startswith("@"):
            wave[name] = wave[name] + 5e-6
    with pytest.raises(lock.MeasurementError):
        variant.lock_figures(wave, F_IN)


def test_saturation_of_a_run_is_the_worse_half(monkeypatch):
    seen = {}

    def fake(corner, points, devices, nx):
        seen.update(devices=devices, nx=nx, count=len(points))
        return [{"ib_excess_pct": 0.0, "ib_saturation_pct": value}
                for value in (0.5, 2.5, 3.0, -0.2)]

    monkeypatch.setattr(divider, "measure_base_excess", fake)
    figures = variant.lock_figures(record(), F_IN)
    assert variant.measure_saturation(None, [figures, figures]) == [2.5, 3.0]
    assert seen == {"devices": 4, "nx": 2, "count": 4}


def test_prints_leave_out_the_weights(capsys):
    divider.print_figures(variant.lock_figures(record(), F_IN))
    assert "vbe_weights" not in capsys.readouterr().out


# edge search of the band bench at the fast corner

def search(half_range, first):
    """Runs of one side against a lock range of half_range, as the band bench makes them."""
    inner = outer = None
    runs = []
    for _ in range(band.EDGE_ROUNDS):
        offset = band.next_offset(first, inner, outer)
        if offset is None:
            break
        runs.append(offset)
        if offset <= half_range:
            inner = offset
        else:
            outer = offset
    return inner, outer, runs


@pytest.mark.parametrize("half_range, first", [(75.6e6, 80e6), (75.6e6, 40e6),
                                               (250e6, 220e6)])
def test_edge_search_closes_within_its_runs(half_range, first):
    inner, outer, runs = search(half_range, first)
    assert inner <= half_range < outer
    assert outer - inner <= band.EDGE_RESOLUTION_HZ
    assert len(runs) <= band.EDGE_ROUNDS


def test_first_edge_run_from_the_time_constant():
    assert band.first_offset(2.87) == pytest.approx(band.EDGE_SHARE * 166.4e6, rel=1e-3)
