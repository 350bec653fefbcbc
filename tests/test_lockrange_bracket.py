import pytest

from benches import lockrange

LOW, HIGH = 9.8541e9, 10.3664e9
CENTRE = 10.1053e9


@pytest.fixture
def transistors(monkeypatch):
    calls = []

    def is_locked(corner, name, fin_hz, pin_dbm, vtune, band, circuit=None):
        calls.append(fin_hz)
        return LOW <= fin_hz <= HIGH

    monkeypatch.setattr(lockrange, "is_locked", is_locked)
    return calls


@pytest.mark.parametrize("error_hz", [0.0, 4e6, -4e6, 25e6, -25e6, 150e6, -150e6])
def test_edges_found_from_a_prediction(transistors, error_hz):
    for direction, true_edge in ((-1, LOW), (+1, HIGH)):
        transistors.clear()
        found = lockrange.edge(None, "edge", CENTRE, true_edge + direction * error_hz,
                               direction, 0.0, 0.6, 8)
        assert direction * (true_edge - found) >= 0
        assert abs(true_edge - found) <= lockrange.RESOLUTION_HZ
        if -2 * lockrange.MARGIN_HZ < error_hz < lockrange.MARGIN_HZ:
            # settled by the first runs, which go together
            first = lockrange.first_runs(CENTRE, true_edge + direction * error_hz, direction)
            assert sorted(transistors) == sorted(first.values())


@pytest.mark.parametrize("error_hz", [0.0, 4e6, -4e6, 15e6, -15e6, 25e6, -25e6, 150e6, -150e6])
def test_first_runs_together_give_the_edge_of_one_run_at_a_time(transistors, monkeypatch,
                                                                 error_hz):
    for direction, true_edge in ((-1, LOW), (+1, HIGH)):
        predicted = true_edge + direction * error_hz
        together = lockrange.edge(None, "edge", CENTRE, predicted, direction, 0.0, 0.6, 8)
        with monkeypatch.context() as serial:
            serial.setattr(lockrange, "first_runs", lambda *arguments: {})
            alone = lockrange.edge(None, "edge", CENTRE, predicted, direction, 0.0, 0.6, 8)
        inward = lockrange.edge(None, "edge", CENTRE, predicted, direction, 0.0, 0.6, 8,
                                guessed=True)
        assert together == alone == inward


@pytest.mark.parametrize("guess_hz", [150e6, 300e6])
def test_first_runs_from_a_guess_are_the_search_path_inwards(transistors, guess_hz):
    # the lock range (512 MHz) lies inside a guess of twice its width less guess_hz
    for direction, true_edge in ((-1, LOW), (+1, HIGH)):
        transistors.clear()
        predicted = true_edge + direction * guess_hz
        first = lockrange.first_runs(CENTRE, predicted, direction, True)
        assert len(first) == lockrange.GUESSED_RUNS
        found = lockrange.edge(None, "edge", CENTRE, predicted, direction, 0.0, 0.6, 8,
                               guessed=True)
        assert abs(true_edge - found) <= lockrange.RESOLUTION_HZ
        # every first run lies on the way in, so the search needs it or stops before it
        inner = sorted(first.values(), key=lambda frequency: -direction * frequency)
        assert inner == list(first.values())
        assert set(first.values()) <= set(transistors)


def test_a_failed_first_run_fails_the_edge(monkeypatch):
    def is_locked(corner, name, fin_hz, pin_dbm, vtune, band, circuit=None):
        if name.endswith("_out0"):
            raise RuntimeError("ngspice exited 1")
        return LOW <= fin_hz <= HIGH

    monkeypatch.setattr(lockrange, "is_locked", is_locked)
    with pytest.raises(RuntimeError, match="ngspice exited 1"):
        lockrange.edge(None, "edge", CENTRE, HIGH, +1, 0.0, 0.6, 8)


def test_a_narrow_lock_range_brackets_from_the_centre(transistors):
    # Prediction inside the margin of the centre, as with a weak injection path
    found = lockrange.edge(None, "edge", CENTRE, CENTRE + 20e6, +1, 0.0, 0.6, 8)
    assert found == pytest.approx(HIGH, abs=lockrange.RESOLUTION_HZ)


def test_a_lock_that_never_ends_fails(monkeypatch):
    monkeypatch.setattr(lockrange, "is_locked", lambda *arguments: True)
    with pytest.raises(lockrange.EdgeError):
        lockrange.edge(None, "edge", CENTRE, HIGH, +1, 0.0, 0.6, 8)


@pytest.mark.parametrize("predicted", [CENTRE + 30e6, CENTRE + 400e6])
def test_nothing_locked_but_the_centre_gives_the_centre(monkeypatch, predicted):
    monkeypatch.setattr(lockrange, "is_locked", lambda *arguments: False)
    assert lockrange.edge(None, "edge", CENTRE, predicted, +1, 0.0, 0.6, 8) == CENTRE


def test_a_wide_overestimate_is_bisected_from_the_centre(transistors):
    found = lockrange.edge(None, "edge", CENTRE, CENTRE + 900e6, +1, 0.0, 0.6, 8)
    assert found == pytest.approx(HIGH, abs=lockrange.RESOLUTION_HZ)
    assert len(transistors) <= lockrange.MAX_MOVES + lockrange.MAX_BISECTIONS
