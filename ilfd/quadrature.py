"""Quadrature of OUTQ against OUTI, from the two differential records alone."""

import math
from dataclasses import dataclass

import numpy as np

from ilfd.lock import (JUDGED_WINDOW_S, LOST_CYCLE_GAP, MeasurementError, _ns, check_sampling,
                       checked_record, rising_crossings, window_bounds)

QUADRATURE_DEG = -90.0
MIN_CROSSINGS = 3


@dataclass(frozen=True)
class QuadratureResult:
    phase_deg: float
    quadrature_error_deg: float
    amplitude_i_mvpd: float
    amplitude_q_mvpd: float
    imbalance_db: float
    f_i_hz: float
    f_q_hz: float
    cycles: int
    window_start_s: float
    window_end_s: float
    note: str = ""

    @property
    def imbalance_magnitude_db(self):
        return abs(self.imbalance_db)


def measure_quadrature(time, vdiff_i, vdiff_q, window=JUDGED_WINDOW_S, end=None):
    """Phase of vdiff_q against vdiff_i over [end - window, end].

    Each rising crossing of Q in the window is placed between the rising crossings
    of I around it, which gives that cycle's phase (Q lagging I by 90 degrees reads
    -90). No input reference is needed, so free-running records are read the same way.
    """
    time, vdiff_i = checked_record(time, vdiff_i, "vdiff_i")
    time, vdiff_q = checked_record(time, vdiff_q, "vdiff_q")
    start, end = window_bounds(time, window, end)

    # crossings and periods
    every_i = rising_crossings(time, vdiff_i)
    every_q = rising_crossings(time, vdiff_q)
    inside_i = every_i[(every_i >= start) & (every_i <= end)]
    inside_q = every_q[(every_q >= start) & (every_q <= end)]
    for name, crossings in (("I", inside_i), ("Q", inside_q)):
        if len(crossings) < MIN_CROSSINGS:
            raise MeasurementError(
                f"{len(crossings)} rising crossing(s) of {name} in the "
                f"{_ns(end - start)} ns window, at least {MIN_CROSSINGS} are needed")
    f_i = (len(inside_i) - 1) / (inside_i[-1] - inside_i[0])
    f_q = (len(inside_q) - 1) / (inside_q[-1] - inside_q[0])
    check_sampling(time, start, end, 1 / max(f_i, f_q))
    period = 1 / f_i

    if every_i[0] > inside_q[0]:
        raise MeasurementError(
            f"no rising crossing of I before the crossing of Q at {_ns(inside_q[0])} ns")

    # phase of each cycle of Q
    before = np.searchsorted(every_i, inside_q, side="right") - 1
    after = before + 1
    known = after < len(every_i)
    span = np.empty(len(inside_q))
    span[known] = every_i[after[known]] - every_i[before[known]]

    # Past I's last crossing, the cycle is placed against I's last period; a Q
    # crossing more than that period beyond it shows that I has stopped.
    span[~known] = every_i[-1] - every_i[-2]
    fraction = (inside_q - every_i[before]) / span
    phases = _wrapped(-360.0 * fraction)
    errors = np.abs(_wrapped(phases - QUADRATURE_DEG))
    error = float(np.max(errors))

    # lost cycles of either output
    lost = bool(np.any(fraction >= 1.0)) or bool(np.any(span > LOST_CYCLE_GAP * period))
    for crossings in (inside_i, inside_q):
        gaps = np.diff(np.concatenate(([start], crossings, [end]))) / period
        lost = lost or bool(gaps.max() > LOST_CYCLE_GAP)
    note = ""
    if lost:
        error = 180.0
        note = "a cycle of I or Q is missing in the window"

    # mean phase and amplitudes
    resultant = np.mean(np.exp(1j * np.radians(phases)))
    phase = float(_wrapped(np.degrees(np.angle(resultant))))
    inside = (time >= start) & (time <= end)
    amplitude_i = 0.5 * float(np.ptp(vdiff_i[inside])) * 1e3
    amplitude_q = 0.5 * float(np.ptp(vdiff_q[inside])) * 1e3

    return QuadratureResult(
        phase_deg=phase,
        quadrature_error_deg=error,
        amplitude_i_mvpd=amplitude_i,
        amplitude_q_mvpd=amplitude_q,
        imbalance_db=20.0 * math.log10(amplitude_q / amplitude_i),
        f_i_hz=float(f_i),
        f_q_hz=float(f_q),
        cycles=len(inside_q),
        window_start_s=float(start),
        window_end_s=float(end),
        note=note,
    )


def _wrapped(degrees):
    """Degrees wrapped into (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)
    return wrapped if wrapped.ndim else float(wrapped)
