import math

import numpy as np
import pytest

from model import adler, noise, parameters
from model.adler import ModelError

F0 = 5.05e9
Q = 8.5


# phase equation

def test_weak_injection_gives_adler():
    k = 0.02
    adler_half = F0 / (2 * Q) * k
    assert adler.half_range_integrated(F0, Q, k) == pytest.approx(adler_half, rel=2e-3)
    assert adler.half_range_closed(F0, Q, k) == pytest.approx(adler_half, rel=1e-3)


def test_strong_injection_edge_is_past_adler():
    k = 0.6
    closed = adler.half_range_closed(F0, Q, k)
    assert closed == pytest.approx(F0 / (2 * Q) * 0.75, rel=1e-9)
    assert adler.half_range_integrated(F0, Q, k) == pytest.approx(closed, rel=2e-3)
    assert adler.input_lock_range_closed(F0, Q, k) == pytest.approx(4 * closed)


def test_strong_injection_slip_rate_matches_direct_integration():
    # Past the edge the mean slip rate is 2 pi over the period integral of dphi / phi'.
    k = 0.6
    detuning = 1.3 * adler.edge_closed(k)
    phi = np.linspace(0, 2 * math.pi, 200001)
    period = np.trapezoid(1 / (detuning - adler.pull(phi, k)), phi)
    span, step = 40 * period, period / 2000
    end, _ = adler.settle([detuning], k, span, step)
    slips = end[0] / (2 * math.pi)
    assert slips == pytest.approx(span / period, abs=1.0)
    assert not adler.is_locked([detuning], k)[0]


def test_strong_injection_settles_where_the_pull_balances():
    k = 0.6
    detuning = 0.9 * adler.edge_closed(k)
    end, change = adler.settle([detuning], k, span=400.0, step=0.02)
    assert abs(change[0]) < 1e-6
    assert adler.pull(end[0], k) == pytest.approx(detuning, rel=1e-6)
    # the stable branch lies on the rising side of the pull term, before cos(phi) = -K
    assert math.cos(end[0]) > -k


def test_lock_edges_sit_about_twice_f0():
    low, high = adler.input_edges(F0, Q, 0.4)
    assert (low + high) / 2 == pytest.approx(2 * F0)
    assert high - low == pytest.approx(adler.input_lock_range_closed(F0, Q, 0.4))
    assert low < 2 * F0 < high


@pytest.mark.parametrize("k", [0.0, 1.0, -0.1, float("nan"), "0.4"])
def test_injection_out_of_range_is_refused(k):
    with pytest.raises(ModelError):
        adler.half_range_closed(F0, Q, k)


# tank Q

def rlc(frequency, resistance, inductance, capacitance):
    w = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1 / (1j * w * inductance) + 1j * w * capacitance)


def test_q_of_a_known_parallel_tank():
    resistance, inductance = 480.0, 1.8e-9
    capacitance = 1 / ((2 * math.pi * F0) ** 2 * inductance)
    expected_q = resistance / (2 * math.pi * F0 * inductance)
    frequency = np.linspace(3e9, 7e9, 801)
    tank = parameters.tank_q(frequency, rlc(frequency, resistance, inductance, capacitance))
    assert tank["f_hz"] == pytest.approx(F0, rel=1e-4)
    assert tank["q"] == pytest.approx(expected_q, rel=0.01)
    assert tank["rp_ohm"] == pytest.approx(resistance, rel=0.01)


def test_q_needs_a_resonance_inside_the_sweep():
    frequency = np.linspace(3e9, 4e9, 101)
    impedance = rlc(frequency, 480.0, 1.8e-9, 1 / ((2 * math.pi * F0) ** 2 * 1.8e-9))
    with pytest.raises(ModelError):
        parameters.tank_q(frequency, impedance)


def test_q_refuses_a_nan():
    frequency = np.linspace(3e9, 7e9, 801)
    impedance = rlc(frequency, 480.0, 1.8e-9, 1 / ((2 * math.pi * F0) ** 2 * 1.8e-9))
    impedance[400] = complex("nan")
    with pytest.raises(ModelError):
        parameters.tank_q(frequency, impedance)


# injection ratio

def synthetic_lock(gate_amplitude=0.09, tail=1.9e-3, fin=10.1e9):
    """A locked window on an uneven time grid: gate at f_in, windings with a known mean."""
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 20e-9, 40000))
    time[0], time[-1] = 0.0, 20e-9
    gate = 0.495 + gate_amplitude * np.cos(2 * math.pi * fin * time + 0.7) \
        + 0.01 * np.cos(2 * math.pi * fin / 2 * time)
    swing = 8e-3 * np.cos(2 * math.pi * fin / 2 * time)
    # collector and base shares of the tail, each with a large tank current on top
    windings = [-0.495 * tail + swing, -0.005 * tail + 0.1 * swing,
                -0.495 * tail - swing, -0.005 * tail - 0.1 * swing]
    return time, gate, windings, fin


def test_k_from_a_synthetic_lock():
    beta, threshold, bias = 0.08, 0.38, 0.495
    points = [bias - 0.004, bias + 0.004]
    gm = parameters.transconductance(points, [beta * (v - threshold) ** 2 for v in points])
    assert gm == pytest.approx(2 * beta * (bias - threshold), rel=1e-9)

    time, gate, windings, fin = synthetic_lock()
    measured = parameters.injection_from_wave(time, gate, windings, fin, gm)
    assert measured["gate_v"] == pytest.approx(0.09, rel=2e-3)
    assert measured["tail_a"] == pytest.approx(1.9e-3, rel=2e-3)
    assert measured["k"] == pytest.approx(gm * 0.09 / (2 * 1.9e-3), rel=4e-3)


def test_k_of_a_square_wave_pair():
    # (2 / pi) I2 against (4 / pi) I0
    assert parameters.injection_ratio(0.02, 0.1, 2e-3) == pytest.approx(0.5)


def test_k_refuses_a_dead_gate_and_a_falling_tail():
    with pytest.raises(ModelError):
        parameters.injection_ratio(0.02, 0.0, 2e-3)
    with pytest.raises(ModelError):
        parameters.transconductance([0.49, 0.50], [2e-3, 1.9e-3])
    with pytest.raises(ModelError):
        parameters.transconductance([0.49, 0.50], [2e-3, float("nan")])


def test_k_refuses_windings_that_feed_no_current():
    time, gate, windings, fin = synthetic_lock()
    with pytest.raises(ModelError):
        parameters.injection_from_wave(time, gate, [-w for w in windings], fin, 0.02)


# block results

def test_results_round_trip(tmp_path):
    path = tmp_path / "model.txt"
    parameters.write_results(path, {"q_v0p6": 8.5, "k_0dbm": 0.4})
    assert parameters.read_results(path, ["q_v0p6", "k_0dbm"]) == {"q_v0p6": 8.5, "k_0dbm": 0.4}


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(ModelError):
        parameters.read_results(tmp_path / "model.txt", ["k_0dbm"])


@pytest.mark.parametrize("text", [
    "k_0dbm = 0.4\nq_v0p6 = high\n",
    "k_0dbm = 0.4\nq_v0p6 = nan\n",
    "k_0dbm = 0.4\nq_v0p6: 8.5\n",
    "k_0dbm = 0.4\n",
    "",
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        parameters.read_results(path, ["k_0dbm", "q_v0p6"])


def test_writing_a_nan_fails(tmp_path):
    with pytest.raises(ModelError):
        parameters.write_results(tmp_path / "model.txt", {"k_0dbm": float("nan")})


# phase noise

def test_noise_factor_of_a_known_excess():
    temperature, resistance = 300.0, 480.0
    thermal = 4 * noise.BOLTZMANN * temperature * resistance
    assert noise.noise_factor(3 * thermal, resistance, temperature) == pytest.approx(3.0)
    with pytest.raises(ModelError):
        noise.noise_factor(0.5 * thermal, resistance, temperature)


def test_leeson_slope_and_level():
    offsets = np.array([1e6, 1e7])
    level = noise.leeson(offsets, F0, Q, 2.0, 1e-4, 300.0)
    assert level[0] - level[1] == pytest.approx(20.0, abs=0.1)
    expected = 10 * math.log10(2 * 2.0 * noise.BOLTZMANN * 300.0 / 1e-4
                               * (F0 / (2 * Q * 1e6)) ** 2)
    assert level[0] == pytest.approx(expected, abs=0.01)


def test_locked_noise_follows_the_reference_inside_and_the_oscillator_outside():
    offsets = np.array([1e3, 1e10])
    reference = np.array([-100.0, -250.0])
    free = np.array([-60.0, -160.0])
    locked = noise.locked(offsets, reference, free, 100e6)
    assert locked[0] == pytest.approx(-100.0 + 20 * math.log10(0.5), abs=0.01)
    assert locked[1] == pytest.approx(-160.0, abs=0.1)


# predictions from a parameter file

def parameter_file(tmp_path, drop=None):
    from model import predict

    figures = {"gm_s": 0.0175, "temperature_k": 300.15}
    for vtune in predict.VTUNES_V:
        tag = predict.vtune_tag(vtune)
        figures.update({f"f0_{tag}_hz": 5.0e9 + 0.1e9 * vtune, f"q_{tag}": 8.5,
                        f"rp_{tag}_ohm": 480.0, f"noise_factor_{tag}": 8.0,
                        f"tank_{tag}_v": 0.485})
    for pin, k in zip(predict.POWERS_DBM, (0.2, 0.3, 0.4, 0.44)):
        tag = predict.power_tag(pin)
        figures.update({f"k_{tag}": k, f"gate_{tag}_v": 0.09, f"tail_{tag}_a": 1.9e-3})
    if drop:
        del figures[drop]
    path = tmp_path / "model.txt"
    parameters.write_results(path, figures)
    return path


def test_lock_range_table_from_a_parameter_file(tmp_path):
    from model import predict

    figures = predict.read(parameter_file(tmp_path))
    table = predict.lock_ranges(figures, integrate=False)
    f0 = 5.0e9 + 0.1e9 * 0.6
    assert table[(0.0, 0.6)] == pytest.approx(2 * f0 * 0.4 / (8.5 * math.sqrt(1 - 0.16)))
    assert table[(-10.0, 0.6)] < table[(0.0, 0.6)] < table[(3.0, 0.6)]
    assert table[(0.0, 0.0)] < table[(0.0, 1.2)]


def test_a_parameter_file_without_k_fails(tmp_path):
    from model import predict

    with pytest.raises(ModelError):
        predict.read(parameter_file(tmp_path, drop="k_0dbm"))


def test_transistor_log_must_give_every_power(tmp_path):
    from model import __main__ as make_model

    log = tmp_path / "command.log"
    log.write_text("# free run\nlockrange_m10dbm_mhz = 245\nlockrange_m5dbm_mhz = 386\n"
                   "lockrange_mhz = 512\nlockrange_p3dbm_mhz = 575\n")
    assert make_model.transistors(log)[0.0] == pytest.approx(512e6)
    log.write_text("lockrange_mhz = 512\n")
    with pytest.raises(ModelError):
        make_model.transistors(log)


def test_temperature_must_come_from_signoff():
    from model import blocks

    assert blocks.temperature_k({"SIGNOFF_TEMP": "27"}) == pytest.approx(300.15)
    for environ in ({}, {"SIGNOFF_TEMP": "hot"}):
        with pytest.raises(ModelError):
            blocks.temperature_k(environ)
