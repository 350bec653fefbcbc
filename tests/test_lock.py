import math

import numpy as np
import pytest

from ilfd.lock import (DRIFT_LIMIT_DEG, MeasurementError, agrees, free_running_frequency,
                       measure_lock, worst)
from ilfd.waves import WaveformError, read_wrdata

F_IN = 10e9
F_OUT = F_IN / 2
PERIOD = 1 / F_OUT
STEP = 1e-12


def record(phase_deg=lambda t: 0.0 * t, frequency=F_OUT, stop=60e-9, amplitude=0.3):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time - np.radians(phase_deg(time)))


# known drifts

def test_locked_output_reads_its_wobble():
    time, vdiff = record(lambda t: 1.0 * np.sin(2 * np.pi * 100e6 * t))
    result = measure_lock(time, vdiff, F_IN)
    assert result.drift_deg == pytest.approx(2.0, abs=0.2)
    assert result.locked
    assert result.cycles == 100
    assert result.swing_mvpd == pytest.approx(300.0, abs=0.1)
    assert (result.window_start_s, result.window_end_s) == pytest.approx((40e-9, 60e-9))


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_one_megahertz_off_reads_7_2_degrees(offset):
    time, vdiff = record(frequency=F_OUT + offset)
    result = measure_lock(time, vdiff, F_IN)
    assert result.drift_deg == pytest.approx(7.2, abs=0.2)
    assert not result.locked
    assert result.f_out_hz == pytest.approx(F_OUT + offset, abs=1e3)


def test_feedthrough_without_oscillation_reads_large():
    time = np.arange(0.0, 60e-9, STEP)
    result = measure_lock(time, 1e-3 * np.sin(2 * np.pi * F_IN * time), F_IN)
    assert result.drift_deg >= 360.0
    assert result.f_out_hz == pytest.approx(F_IN, rel=1e-6)
    assert result.swing_mvpd == pytest.approx(1.0, abs=1e-3)


def test_settling_phase_reads_the_last_window_alone():
    amplitude, tau = 100.0, 20e-9
    time, vdiff = record(lambda t: amplitude * np.exp(-t / tau), stop=80e-9)
    result = agrees(time, vdiff, F_IN)

    # Crossings sample the phase once a cycle, so the window edge costs at most
    # one cycle of phase movement.
    for measured, start in ((result.judged, 60e-9), (result.preceding, 40e-9)):
        expected = amplitude * (math.exp(-start / tau) - math.exp(-(start + 20e-9) / tau))
        slope = amplitude / tau * math.exp(-start / tau)
        assert measured.drift_deg == pytest.approx(expected, abs=slope * PERIOD)
    assert result.judged.locked and not result.preceding.locked
    assert not result.agree


def test_settled_windows_agree():
    time, vdiff = record(lambda t: 100.0 * np.exp(-t / 4e-9))
    result = agrees(time, vdiff, F_IN)
    assert result.agree
    assert result.preceding.drift_deg < DRIFT_LIMIT_DEG


# factor of 2, sign and edge

@pytest.mark.parametrize("frequency, locked", [(F_OUT, True), (F_IN, False), (F_OUT / 2, False)])
def test_wrong_factor_of_two_is_caught(frequency, locked):
    time, vdiff = record(frequency=frequency)
    result = measure_lock(time, vdiff, F_IN)
    assert result.locked is locked
    assert result.drift_deg < 0.01 if locked else result.drift_deg >= 360.0
    assert result.f_out_hz == pytest.approx(frequency, rel=1e-6)


@pytest.mark.parametrize("lag", [30.0, -30.0])
def test_phase_sign_and_edge(lag):
    time, vdiff = record(lambda t: lag + 0.0 * t)
    result = measure_lock(time, vdiff, F_IN)
    assert result.phase_deg == pytest.approx(lag, abs=0.1)


# missing and extra cycles

def test_dead_flat_output_reads_every_missing_cycle():
    time = np.arange(0.0, 60e-9, STEP)
    result = measure_lock(time, np.zeros_like(time), F_IN)
    assert result.cycles == 0
    assert result.drift_deg >= 360.0 * 100
    assert result.drift_deg == pytest.approx(36000.0, rel=1e-3)
    assert result.f_out_hz == 0.0
    assert result.note


def test_output_dying_in_the_window_reads_its_missing_cycles():
    time, vdiff = record()
    vdiff[time > 52.3e-9] = 0.0
    result = measure_lock(time, vdiff, F_IN)
    missing = result.expected_cycles - result.cycles
    assert missing == pytest.approx(38.0, abs=1.0)
    assert result.drift_deg >= 360.0 * missing


@pytest.mark.parametrize("first, length, level", [(249.7, 1.0, -0.3), (250.6, 0.05, 0.1)])
def test_dropped_or_extra_cycle_counts_360(first, length, level):
    time, vdiff = record()
    vdiff[(time > first * PERIOD) & (time < (first + length) * PERIOD)] = level
    result = measure_lock(time, vdiff, F_IN)
    assert result.drift_deg == pytest.approx(360.0, abs=0.1)


@pytest.mark.parametrize("dead, end", [(lambda t: t > 59.75e-9, 59.85e-9),
                                       (lambda t: t < 40.15e-9, 59.95e-9)],
                         ids=["end", "start"])
def test_gap_at_a_window_edge_is_charged(dead, end):
    # The crossing missing at one edge leaves a gap of 1.25 cycles, which reads 90 degrees.
    time, vdiff = record()
    vdiff[dead(time)] = 0.0
    result = measure_lock(time, vdiff, F_IN, end=end)
    assert result.cycles == 99
    assert result.drift_deg == pytest.approx(90.0, abs=0.1)


def test_locked_output_one_crossing_short_is_not_charged():
    # A phase creeping 2 degrees over the window can push its last crossing
    # just past the end, leaving 99 crossings in a 100-cycle window.
    rate = 2.0 / 20e-9
    time, vdiff = record(lambda t: rate * t, stop=50e-9)
    crossing = 100 / (F_OUT - rate / 360)
    start = crossing + 0.002 * PERIOD
    result = measure_lock(time, vdiff, F_IN, end=start + 20e-9)
    assert result.cycles == 99
    assert result.drift_deg == pytest.approx(2.0, abs=0.2)


# garbled input

def _garbled():
    time, vdiff = record(stop=30e-9)
    nan_time = time.copy()
    nan_time[100] = np.nan
    nan_vdiff = vdiff.copy()
    nan_vdiff[100] = np.nan
    repeated = time.copy()
    repeated[200] = repeated[199]
    coarse = np.arange(0.0, 30e-9, 20e-12)
    return {
        "lengths": (time, vdiff[:-1], {}),
        "nan time": (nan_time, vdiff, {}),
        "nan vdiff": (time, nan_vdiff, {}),
        "repeated time": (repeated, vdiff, {}),
        "window too long": (time, vdiff, {"window": 40e-9}),
        "end beyond record": (time, vdiff, {"end": 31e-9}),
        "zero f_in": (time, vdiff, {"f_in": 0.0}),
        "coarse record": (coarse, np.sin(2 * np.pi * F_OUT * coarse), {}),
    }


@pytest.mark.parametrize("case", sorted(_garbled()))
def test_garbled_record_raises(case):
    time, vdiff, options = _garbled()[case]
    f_in = options.pop("f_in", F_IN)
    with pytest.raises(MeasurementError):
        measure_lock(time, vdiff, f_in, **options)


# tuning curves

def test_free_running_frequency():
    time, vdiff = record(frequency=5.002e9, stop=10e-9)
    assert free_running_frequency(time, vdiff, 5e-9) == pytest.approx(5.002e9, abs=1e3)
    with pytest.raises(MeasurementError):
        free_running_frequency(time, vdiff, 1.5e-9)


# worst

@pytest.mark.parametrize("values", [[1.5, 3.25, -2.0], [-2.0, 3.25, 1.5]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 3.25
    assert worst(values, "min") == -2.0


@pytest.mark.parametrize("values, how", [([], "max"), ([1.0, math.nan], "max"),
                                         ([math.nan, 1.0], "min"), ([1.0], "mean")])
def test_worst_refuses(values, how):
    with pytest.raises(MeasurementError):
        worst(values, how)


# wrdata files

HEADER = " time            v(outp)         v(outn)        \n"


def _rows(count=8):
    return "".join(f" {k * 1e-12:.8e}  {0.1 * k:.8e} {-0.1 * k:.8e} \n" for k in range(count))


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(HEADER + _rows())
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(outp)", "v(outn)"]
    assert waves["time"][3] == pytest.approx(3e-12)
    assert waves["v(outp)"][7] - waves["v(outn)"][7] == pytest.approx(1.4)


@pytest.mark.parametrize("case, text", [
    ("empty", ""),
    ("no header", _rows()),
    ("truncated row", HEADER + _rows() + " 8.0e-12  0.8\n"),
    ("text field", HEADER + _rows() + " 8.0e-12  0.8 abc\n"),
    ("nan", HEADER + _rows() + " 8.0e-12  nan -0.8\n"),
    ("inf", HEADER + _rows() + " 8.0e-12  0.8 -inf\n"),
    ("too few points", HEADER + _rows(3)),
    ("time repeats", HEADER + _rows() + " 7.0e-12  0.8 -0.8\n"),
])
def test_bad_wrdata_raises(tmp_path, case, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "missing.txt")


# division by three

F_THIRD = F_IN / 3


def test_divide_by_three_locked_output_reads_no_drift():
    time, vdiff = record(frequency=F_THIRD)
    result = measure_lock(time, vdiff, F_IN, divide=3)
    assert result.drift_deg < 0.01
    assert result.locked and result.divide == 3
    assert result.f_out_hz == pytest.approx(F_THIRD, rel=1e-6)
    assert agrees(time, vdiff, F_IN, divide=3).agree


def test_divide_by_three_dead_injection_reads_14_4_degrees():
    # The weak row's setting: free-running 2 MHz above 10.0 GHz / 3, the injection doing nothing
    time, vdiff = record(frequency=F_THIRD + 2e6)
    result = measure_lock(time, vdiff, F_IN, divide=3)
    assert result.drift_deg == pytest.approx(14.4, abs=0.3)
    assert not result.locked
    assert not agrees(time, vdiff, F_IN, divide=3).agree


@pytest.mark.parametrize("frequency", [F_OUT, F_IN], ids=["divided by two", "feedthrough"])
def test_divide_by_three_refuses_other_outputs(frequency):
    time, vdiff = record(frequency=frequency)
    result = measure_lock(time, vdiff, F_IN, divide=3)
    assert not result.locked
    assert result.drift_deg >= 360.0


@pytest.mark.parametrize("lag", [30.0, -30.0])
def test_divide_by_three_phase_sign(lag):
    time, vdiff = record(lambda t: lag + 0.0 * t, frequency=F_THIRD)
    assert measure_lock(time, vdiff, F_IN, divide=3).phase_deg == pytest.approx(lag, abs=0.1)


def test_default_ratio_is_two_bit_for_bit():
    time, vdiff = record(lambda t: 1.0 * np.sin(2 * np.pi * 100e6 * t))
    assert measure_lock(time, vdiff, F_IN) == measure_lock(time, vdiff, F_IN, divide=2)
    assert agrees(time, vdiff, F_IN) == agrees(time, vdiff, F_IN, divide=2)


@pytest.mark.parametrize("divide", [1, 0, -3, 3.0, True, "3", None])
def test_ratio_must_be_a_whole_number_of_at_least_two(divide):
    time, vdiff = record(frequency=F_THIRD, stop=30e-9)
    with pytest.raises(MeasurementError, match="divide"):
        measure_lock(time, vdiff, F_IN, divide=divide)
    with pytest.raises(MeasurementError, match="divide"):
        agrees(time, vdiff, F_IN, divide=divide)


# settling of the locked phase

from ilfd.lock import settling  # noqa: E402


@pytest.mark.parametrize("tau, step", [(8e-9, 40.0), (3e-9, -25.0), (20e-9, 60.0)])
def test_settling_reads_the_time_constant(tau, step):
    time = np.arange(0.0, 60e-9, 2e-12)
    phase = lambda t: 12.0 + step * np.exp(-t / tau)
    vdiff = 0.3 * np.sin(2 * np.pi * (F_IN / 3) * time - np.radians(phase(time)))
    found = settling(time, vdiff, F_IN, start=0.0, divide=3)
    assert found.tau_s == pytest.approx(tau, rel=0.02)
    assert found.step_deg == pytest.approx(step, rel=0.02)
    assert found.residual_deg < 0.1


def test_settling_of_a_slipping_output_reads_longer_than_its_window():
    time = np.arange(0.0, 60e-9, 2e-12)
    vdiff = 0.3 * np.sin(2 * np.pi * (F_IN / 3 + 2e6) * time)
    assert settling(time, vdiff, F_IN, start=10e-9, divide=3).tau_s > 50e-9


def test_settling_needs_a_covered_window():
    time = np.arange(0.0, 20e-9, 2e-12)
    vdiff = 0.3 * np.sin(2 * np.pi * (F_IN / 3) * time)
    with pytest.raises(MeasurementError):
        settling(time, vdiff, F_IN, start=-5e-9, divide=3)
    with pytest.raises(MeasurementError):
        settling(time, np.zeros_like(time), F_IN, start=0.0, divide=3)
