"""Lock, drift and frequency measurements on the differential output (OUTP - OUTN)."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

DRIFT_LIMIT_DEG = 5.0
JUDGED_WINDOW_S = 20e-9
MIN_FREE_RUNNING_CYCLES = 10

# A gap this long between rising crossings, in output periods at f_in/divide,
# cannot come from a slowly moving phase. Only then is every cycle short of the
# expected count charged at 360 degrees, because a locked output whose phase
# creeps by a degree can legitimately show one crossing fewer than f_in/divide
# times the window.
LOST_CYCLE_GAP = 1.5

# Linear interpolation of a sine sampled at P/20 misplaces a crossing by up to
# 0.03 degree. Coarser records add a phase jitter that is not the circuit's own.
MIN_SAMPLES_PER_PERIOD = 20


class MeasurementError(ValueError):
    pass


# phase_deg is the output's lag behind the input divided by the ratio, taking the
# input's phase as zero at t = 0.
@dataclass(frozen=True)
class LockResult:
    drift_deg: float
    phase_deg: float
    f_out_hz: float
    cycles: int
    expected_cycles: float
    swing_mvpd: float
    window_start_s: float
    window_end_s: float
    note: str = ""
    divide: int = 2

    @property
    def locked(self):
        return self.drift_deg < DRIFT_LIMIT_DEG


@dataclass(frozen=True)
class Agreement:
    judged: LockResult
    preceding: LockResult

    @property
    def agree(self):
        return self.judged.locked and self.preceding.locked

    def summary(self):
        return (f"drift {self.judged.drift_deg:.3f} deg judged, "
                f"{self.preceding.drift_deg:.3f} deg in the window before")


def measure_lock(time, vdiff, f_in, window=JUDGED_WINDOW_S, end=None, *, divide=2):
    """Phase drift of vdiff against f_in/divide over [end - window, end]."""
    time, vdiff = checked_record(time, vdiff)
    f_in = _positive("f_in", f_in)
    divide = _ratio(divide)
    start, end = window_bounds(time, window, end)
    f_expected = f_in / divide
    if f_expected * (end - start) < 2:
        raise MeasurementError(
            f"a {_ns(end - start)} ns window holds fewer than two cycles at {f_expected:.6g} Hz")
    check_sampling(time, start, end, 1 / f_expected)

    crossings = rising_crossings(time, vdiff)
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    count = len(crossings)
    expected = f_expected * (end - start)

    # unwrapped phase in cycles
    phase = f_expected * crossings - np.arange(count)

    # The neighbours just outside the window bound the phase from below at the
    # start and from above at the end, so a long gap at either edge is charged.
    low = f_expected * start + 1.0
    high = f_expected * end - count
    if count:
        low = min(low, phase.min())
        high = max(high, phase.max())
    drift = 360.0 * (high - low)

    gaps = np.diff(np.concatenate(([start], crossings, [end]))) * f_expected
    missing = expected - count
    if missing >= 1.0 and gaps.max() > LOST_CYCLE_GAP:
        drift = max(drift, 360.0 * missing)

    # frequency and mean phase
    note = ""
    if count >= 2:
        f_out = (count - 1) / (crossings[-1] - crossings[0])
    else:
        f_out = 0.0
        note = f"{count} rising crossing(s) in the window, no output frequency"
    if count:
        mean = float(np.mean(phase)) % 1.0
        phase_deg = 360.0 * (mean - 1.0 if mean > 0.5 else mean)
    else:
        phase_deg = 0.0

    inside = (time >= start) & (time <= end)
    swing = 0.5 * float(np.ptp(vdiff[inside])) * 1e3

    return LockResult(
        drift_deg=float(drift),
        phase_deg=float(phase_deg),
        f_out_hz=float(f_out),
        cycles=count,
        expected_cycles=float(expected),
        swing_mvpd=swing,
        window_start_s=float(start),
        window_end_s=float(end),
        note=note,
        divide=divide,
    )


def agrees(time, vdiff, f_in, window=JUDGED_WINDOW_S, end=None, *, divide=2):
    """Judge the last window and the one just before it."""
    judged = measure_lock(time, vdiff, f_in, window, end, divide=divide)
    preceding = measure_lock(time, vdiff, f_in, window, judged.window_start_s, divide=divide)
    return Agreement(judged, preceding)


# Time constants tried when fitting a settling phase, 1% apart
TAU_GRID_S = np.geomspace(0.1e-9, 1e-6, 926)


@dataclass(frozen=True)
class Settling:
    tau_s: float
    step_deg: float
    final_deg: float
    residual_deg: float


def settling(time, vdiff, f_in, start, end=None, *, divide=2):
    """Time constant of the phase's approach to lock over [start, end].

    The cycle-by-cycle phase against f_in/divide is fitted to final + step exp(-t/tau),
    tau from a 1% grid and the other two by least squares, with the step at start. A
    phase that slips reads as a time constant far longer than the window.
    """
    time, vdiff = checked_record(time, vdiff)
    f_in = _positive("f_in", f_in)
    divide = _ratio(divide)
    if end is None:
        end = float(time[-1])
    first, last = window_bounds(time, end - start, end)
    f_expected = f_in / divide
    check_sampling(time, first, last, 1 / f_expected)
    crossings = rising_crossings(time, vdiff)
    crossings = crossings[(crossings >= first) & (crossings <= last)]
    if len(crossings) < 10:
        raise MeasurementError(f"{len(crossings)} rising crossings from {_ns(first)} to "
                               f"{_ns(last)} ns, at least 10 are needed")
    phase = 360.0 * (f_expected * crossings - np.arange(len(crossings)))
    phase -= 360.0 * np.round((phase[-1]) / 360.0)
    elapsed = crossings - first

    best = None
    for tau in TAU_GRID_S:
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, phase, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coefficients - phase) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, float(tau), coefficients)
    residual, tau, (final, step) = best
    return Settling(tau_s=tau, step_deg=float(step), final_deg=float(final),
                    residual_deg=residual)


def free_running_frequency(time, vdiff, window, end=None):
    """Mean frequency from the rising crossings in [end - window, end]."""
    time, vdiff = checked_record(time, vdiff)
    start, end = window_bounds(time, window, end)
    crossings = rising_crossings(time, vdiff)
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    if len(crossings) - 1 < MIN_FREE_RUNNING_CYCLES:
        raise MeasurementError(
            f"{max(len(crossings) - 1, 0)} cycles in the {_ns(end - start)} ns window, "
            f"at least {MIN_FREE_RUNNING_CYCLES} are needed")
    period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    check_sampling(time, start, end, period)
    return float(1.0 / period)


def worst(values, how):
    """Largest ("max") or smallest ("min") of a list of figures."""
    if how not in ("max", "min"):
        raise MeasurementError(f"how must be 'max' or 'min', not {how!r}")
    figures = list(values)
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    for figure in figures:
        if isinstance(figure, bool) or not isinstance(figure, numbers.Real):
            raise MeasurementError(f"{figure!r} is not a number")
        if not math.isfinite(figure):
            raise MeasurementError(f"figure {figure!r} is not finite")
    return max(figures) if how == "max" else min(figures)


def rising_crossings(time, vdiff):
    """Linearly interpolated times at which vdiff rises through zero."""
    before = vdiff[:-1]
    after = vdiff[1:]
    index = np.nonzero((before <= 0) & (after > 0))[0]
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def checked_record(time, vdiff, name="vdiff"):
    """time and vdiff as float arrays, or MeasurementError if the record is garbled."""
    try:
        time = np.asarray(time, dtype=float)
        vdiff = np.asarray(vdiff, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record is not numeric ({error})") from error
    if time.ndim != 1 or vdiff.ndim != 1:
        raise MeasurementError(f"time and {name} must be one-dimensional")
    if time.shape != vdiff.shape:
        raise MeasurementError(
            f"time has {time.size} points but {name} has {vdiff.size}")
    if time.size < 3:
        raise MeasurementError(f"record has {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdiff))):
        raise MeasurementError("record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not strictly increase")
    return time, vdiff


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive and finite, not {value!r}")
    return value


def _ratio(divide):
    if isinstance(divide, bool) or not isinstance(divide, numbers.Integral) or divide < 2:
        raise MeasurementError(f"divide must be a whole number of at least 2, not {divide!r}")
    return int(divide)


def window_bounds(time, window, end):
    """Start and end of [end - window, end], end defaulting to the record's last time."""
    window = _positive("window", window)
    if end is None:
        end = float(time[-1])
    elif isinstance(end, bool) or not isinstance(end, numbers.Real) or not math.isfinite(end):
        raise MeasurementError(f"end must be a finite time, not {end!r}")
    end = float(end)
    start = end - window

    # Allow rounding in end - window, so windows placed back to back from a
    # record's end still fit.
    slack = 1e-6 * window
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError(
            f"window {_ns(start)} to {_ns(end)} ns is not covered by the record "
            f"({_ns(time[0])} to {_ns(time[-1])} ns)")
    return max(start, float(time[0])), min(end, float(time[-1]))


def check_sampling(time, start, end, period):
    """MeasurementError if the record is too coarse for a period in [start, end]."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1, time.size)
    step = float(np.max(np.diff(time[first:last])))
    if step > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"record steps {step * 1e12:.3g} ps in the window, at most "
            f"{period / MIN_SAMPLES_PER_PERIOD * 1e12:.3g} ps is needed for a "
            f"{1 / period:.6g} Hz output")


def _ns(seconds):
    return f"{seconds * 1e9:.3f}"
