import math

import numpy as np
import pytest

from ilfd.lock import MeasurementError
from ilfd.quadrature import measure_quadrature

F_OUT = 10e9 / 3
PERIOD = 1 / F_OUT
STEP = 1e-12


def pair(lag_deg=90.0, amplitude_i=0.3, amplitude_q=0.3, offset_hz=0.0, stop=60e-9,
         step=STEP):
    """I and Q with Q lagging I by lag_deg at the judged window's start (40 ns)."""
    time = np.arange(0.0, stop + step / 2, step)
    vdiff_i = amplitude_i * np.sin(2 * np.pi * F_OUT * time)
    phase_q = 2 * np.pi * (F_OUT * time + offset_hz * (time - 40e-9)) - np.radians(lag_deg)
    return time, vdiff_i, amplitude_q * np.sin(phase_q)


# known phases

def test_quadrature_with_q_lagging_reads_no_error():
    result = measure_quadrature(*pair())
    assert result.quadrature_error_deg == pytest.approx(0.0, abs=0.05)
    assert result.phase_deg == pytest.approx(-90.0, abs=0.05)
    assert result.cycles == 66
    assert result.f_i_hz == pytest.approx(F_OUT, rel=1e-6)
    assert result.f_q_hz == pytest.approx(F_OUT, rel=1e-6)
    assert (result.window_start_s, result.window_end_s) == pytest.approx((40e-9, 60e-9))


@pytest.mark.parametrize("lag, error", [(87.0, 3.0), (93.0, 3.0), (45.0, 45.0)])
def test_off_quadrature_reads_its_error(lag, error):
    result = measure_quadrature(*pair(lag))
    assert result.quadrature_error_deg == pytest.approx(error, abs=0.05)
    assert result.phase_deg == pytest.approx(-lag, abs=0.05)


def test_q_leading_reads_180():
    time, vdiff_i, vdiff_q = pair()
    result = measure_quadrature(time, vdiff_q, vdiff_i)
    assert result.quadrature_error_deg == pytest.approx(180.0, abs=0.05)
    assert result.phase_deg == pytest.approx(90.0, abs=0.05)


def test_in_phase_reads_90():
    result = measure_quadrature(*pair(0.0))
    assert result.quadrature_error_deg == pytest.approx(90.0, abs=0.05)
    assert abs(result.phase_deg) < 0.05


def test_phase_across_the_wrap_reads_its_circular_mean():
    # Q lagging by 180 sits at the wrap, so a plain mean of +180 and -180 would read 0
    result = measure_quadrature(*pair(180.0))
    assert abs(result.phase_deg) == pytest.approx(180.0, abs=0.05)
    assert result.quadrature_error_deg == pytest.approx(90.0, abs=0.05)


# amplitudes

@pytest.mark.parametrize("amplitude_i, amplitude_q, sign", [(0.3, 0.25, -1), (0.25, 0.3, 1)])
def test_imbalance_has_the_same_magnitude_in_both_orders(amplitude_i, amplitude_q, sign):
    result = measure_quadrature(*pair(amplitude_i=amplitude_i, amplitude_q=amplitude_q))
    expected = 20 * math.log10(0.3 / 0.25)
    assert result.imbalance_db == pytest.approx(sign * expected, abs=1e-3)
    assert result.imbalance_magnitude_db == pytest.approx(expected, abs=1e-3)
    assert result.amplitude_i_mvpd == pytest.approx(amplitude_i * 1e3, abs=0.1)
    assert result.amplitude_q_mvpd == pytest.approx(amplitude_q * 1e3, abs=0.1)
    assert result.quadrature_error_deg == pytest.approx(0.0, abs=0.05)


def test_equal_amplitudes_read_no_imbalance():
    result = measure_quadrature(*pair())
    assert result.imbalance_db == pytest.approx(0.0, abs=1e-3)


# drifting pairs and lost cycles

def test_q_at_another_frequency_reads_its_walk():
    # 5 MHz over the 20 ns window walks Q by 36 degrees from quadrature
    result = measure_quadrature(*pair(offset_hz=5e6))
    assert result.quadrature_error_deg == pytest.approx(36.0, abs=0.6)
    assert result.f_q_hz == pytest.approx(F_OUT + 5e6, abs=1e4)


def test_q_far_off_reads_large():
    result = measure_quadrature(*pair(offset_hz=100e6))
    assert result.quadrature_error_deg > 170.0


@pytest.mark.parametrize("output", ["i", "q"])
def test_output_dying_in_the_window_reads_180(output):
    time, vdiff_i, vdiff_q = pair()
    dying = vdiff_i if output == "i" else vdiff_q
    dying[time > 52.3e-9] = 0.0
    result = measure_quadrature(time, vdiff_i, vdiff_q)
    assert result.quadrature_error_deg == 180.0
    assert result.note


def test_window_and_end_are_honoured():
    time, vdiff_i, vdiff_q = pair(offset_hz=5e6)
    result = measure_quadrature(time, vdiff_i, vdiff_q, window=10e-9, end=50e-9)
    assert result.quadrature_error_deg == pytest.approx(18.0, abs=0.6)
    assert (result.window_start_s, result.window_end_s) == pytest.approx((40e-9, 50e-9))


# garbled and missing input

def _garbled():
    time, vdiff_i, vdiff_q = pair(stop=30e-9)
    nan_time = time.copy()
    nan_time[100] = np.nan
    nan_i = vdiff_i.copy()
    nan_i[100] = np.nan
    inf_q = vdiff_q.copy()
    inf_q[100] = np.inf
    repeated = time.copy()
    repeated[200] = repeated[199]
    coarse = np.arange(0.0, 30e-9, 20e-12)
    flat = np.zeros_like(time)
    few_crossings = vdiff_q.copy()
    few_crossings[time < 29.5e-9] = -0.1

    # I starts half a cycle late, so Q's first rising crossing comes before any of I's
    late_i = -vdiff_i

    return {
        "lengths of I": (time, vdiff_i[:-1], vdiff_q, {}),
        "lengths of Q": (time, vdiff_i, vdiff_q[1:], {}),
        "nan time": (nan_time, vdiff_i, vdiff_q, {}),
        "nan I": (time, nan_i, vdiff_q, {}),
        "inf Q": (time, vdiff_i, inf_q, {}),
        "repeated time": (repeated, vdiff_i, vdiff_q, {}),
        "two-dimensional": (time, np.stack([vdiff_i, vdiff_i]), vdiff_q, {}),
        "text": (time, vdiff_i, ["a"] * len(time), {}),
        "window too long": (time, vdiff_i, vdiff_q, {"window": 40e-9}),
        "end beyond record": (time, vdiff_i, vdiff_q, {"end": 31e-9}),
        "zero window": (time, vdiff_i, vdiff_q, {"window": 0.0}),
        "coarse record": (coarse, np.sin(2 * np.pi * F_OUT * coarse),
                          np.cos(2 * np.pi * F_OUT * coarse), {}),
        "flat I": (time, flat, vdiff_q, {}),
        "flat Q": (time, vdiff_i, flat, {}),
        "too few crossings of Q": (time, vdiff_i, few_crossings, {}),
        "no I before Q": (time, late_i, vdiff_q, {"window": 30e-9}),
    }


@pytest.mark.parametrize("case", sorted(_garbled()))
def test_garbled_or_missing_input_raises(case):
    time, vdiff_i, vdiff_q, options = _garbled()[case]
    with pytest.raises(MeasurementError):
        measure_quadrature(time, vdiff_i, vdiff_q, **options)


def test_missing_crossing_of_i_is_named():
    time, vdiff_i, vdiff_q = pair(stop=30e-9)
    with pytest.raises(MeasurementError, match="no rising crossing of I before"):
        measure_quadrature(time, -vdiff_i, vdiff_q, window=30e-9)
