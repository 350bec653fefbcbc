import numpy as np
import pytest

from ilfd import lock, variant

F_IN = 10.05e9
F_OUT = F_IN / 3
STEP = 2e-12


def wave(q_lag_deg=90.0, frequency_q=F_OUT, amplitude_q=0.2, stop=40e-9, vce=1.1):
    """A record of the variant's saved vectors with I and Q at the given phase."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phase_i = 2 * np.pi * F_OUT * time
    phase_q = 2 * np.pi * frequency_q * time - np.radians(q_lag_deg)
    record = {"time": time}
    for half, phase, amplitude in (("i", phase_i, 0.2), ("q", phase_q, amplitude_q)):
        plus, minus = variant.OUTPUTS[half]
        record[plus] = 1.0 + amplitude / 2 * np.sin(phase)
        record[minus] = 1.0 - amplitude / 2 * np.sin(phase)
        one, two = variant.COLLECTORS[half]
        record[one] = 1.2 + (vce - 0.8) * np.sin(phase)
        record[two] = 1.2 - 0.1 * np.sin(phase)
        record[variant.EMITTERS[half]] = np.full_like(time, 0.4)
        record[variant.COUPLING_EMITTERS[half]] = np.full_like(time, 0.5)
    record["v(vcc)"] = np.full_like(time, 1.2)
    record[variant.SUPPLY] = np.full_like(time, -10e-3)
    return record


def test_quadrature_lock_reads_locked_in_quadrature():
    figures = variant.output_figures(wave(), F_IN)
    assert figures["drift_i_deg"] < 0.01 and figures["drift_q_deg"] < 0.01
    assert figures["quadrature_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["phase_q_deg"] == pytest.approx(-90.0, abs=0.05)
    assert figures["swing_mvpd"] == pytest.approx(200.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)


def test_peak_vce_is_read_against_the_pair_emitter():
    assert variant.output_figures(wave(vce=1.1), F_IN)["vce_peak_v"] == pytest.approx(1.1, abs=1e-3)


def test_leading_q_reads_180():
    figures = variant.output_figures(wave(q_lag_deg=-90.0), F_IN)
    assert figures["quadrature_error_deg"] == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("amplitude, sign", [(0.18, -1), (0.22, +1)])
def test_imbalance_in_both_orders(amplitude, sign):
    figures = variant.output_figures(wave(amplitude_q=amplitude), F_IN)
    assert figures["imbalance_db"] == pytest.approx(20 * np.log10(amplitude / 0.2), abs=1e-3)
    assert np.sign(figures["imbalance_db"]) == sign
    assert figures["swing_mvpd"] == pytest.approx(min(amplitude, 0.2) * 1e3, abs=0.1)


def test_q_two_megahertz_off_fails_its_lock():
    figures = variant.output_figures(wave(frequency_q=F_OUT + 2e6), F_IN)
    assert figures["drift_i_deg"] < 0.01
    assert figures["drift_q_deg"] > lock.DRIFT_LIMIT_DEG
    assert figures["drift_deg"] == figures["drift_q_deg"]


def test_free_run_in_the_leading_sense_is_refused():
    with pytest.raises(lock.MeasurementError):
        variant.free_figures(wave(q_lag_deg=-90.0, stop=16e-9))
    assert variant.free_figures(wave(stop=16e-9))["fout_ghz"] == pytest.approx(F_OUT / 1e9,
                                                                              rel=1e-5)


def test_missing_output_fails():
    record = wave()
    del record["v(outqn)"]
    with pytest.raises(KeyError):
        variant.output_figures(record, F_IN)


# fundamentals of the block benches

from ilfd.waves import phasor, wrapped_deg  # noqa: E402


@pytest.mark.parametrize("phase_deg", [30.0, -120.0])
def test_phasor_reads_amplitude_and_phase(phase_deg):
    time = np.arange(0.0, 2e-9, 1e-12)
    value = 0.4 + 0.15 * np.cos(2 * np.pi * 10.05e9 * time + np.radians(phase_deg))
    found = phasor(time, value, 10.05e9)
    assert abs(found) == pytest.approx(0.15, rel=1e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(phase_deg, abs=0.05)


@pytest.mark.parametrize("angle, expected", [(np.radians(190.0), -170.0), (np.radians(-10.0), -10.0)])
def test_wrapped_deg(angle, expected):
    assert wrapped_deg(angle) == pytest.approx(expected)
