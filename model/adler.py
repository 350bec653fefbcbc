"""Phase equation of an injection-locked oscillator under strong injection.

The output phase phi against half the input obeys

    dphi/dt = dw - (w0 / 2Q) K sin(phi) / (1 + K cos(phi))

with dw = w0 - w_in / 2 and K the injected current against the oscillation current.
The pull term peaks at K / sqrt(1 - K^2) where cos(phi) = -K, so the divider locks
while |dw| <= (w0 / 2Q) K / sqrt(1 - K^2); for small K this is Adler's (w0 / 2Q) K.
"""

import math

import numpy as np


class ModelError(ValueError):
    pass


def _check(name, value, low=0.0, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ModelError(f"{name} {value!r} is not a number")
    if not (math.isfinite(value) and low < value < high):
        raise ModelError(f"{name} {value!r} must lie between {low:g} and {high:g}")


def pull(phi, k):
    """The injection's pull on the phase, in units of w0 / 2Q."""
    return k * np.sin(phi) / (1 + k * np.cos(phi))


def half_range_closed(f0_hz, q, k):
    """Output half lock range in Hz, from the peak of the pull term."""
    _check("f0", f0_hz)
    _check("Q", q)
    return f0_hz / (2 * q) * edge_closed(k)


def input_lock_range_closed(f0_hz, q, k):
    """Input lock range in Hz: twice the output's full range."""
    return 4 * half_range_closed(f0_hz, q, k)


def settle(detunings, k, span, step, phi0=0.0):
    """Integrate the phase equation for each normalised detuning (dw in units of w0 / 2Q).

    Time is in units of 2Q / w0, RK4 with a fixed step. Returns the phase at the end and
    its change over the last fifth of the span.
    """
    _check("K", k, high=1.0)
    detuning = np.atleast_1d(np.asarray(detunings, dtype=float))

    def slope(phi):
        return detuning - pull(phi, k)

    steps = int(math.ceil(span / step))
    judged_from = steps - steps // 5
    phi = np.full_like(detuning, phi0)
    start = phi.copy()
    for index in range(steps):
        if index == judged_from:
            start = phi.copy()
        k1 = slope(phi)
        k2 = slope(phi + 0.5 * step * k1)
        k3 = slope(phi + 0.5 * step * k2)
        k4 = slope(phi + step * k3)
        phi = phi + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return phi, phi - start


def timing(k, resolution):
    """Span and step that resolve the edge to a fraction resolution of itself.

    Just past the edge the phase slips once every 2 pi / (edge sqrt(2 resolution)), so
    the span holds ten such periods and the judged last fifth holds two. The step keeps
    RK4 well inside the fastest rate of the pull term, K / (1 - K) at phi = pi.
    """
    edge = k / math.sqrt(1 - k * k)
    period = 2 * math.pi / (edge * math.sqrt(2 * resolution))
    step = min(0.1 * (1 - k) / k, period / 50)
    return 10 * period, step


def is_locked(detunings, k, resolution=1e-3, tolerance=0.05):
    """True where the phase has settled: it moved less than tolerance (rad) at the end."""
    span, step = timing(k, resolution)
    _, change = settle(detunings, k, span, step)
    return np.abs(change) < tolerance


def edge_closed(k):
    """Normalised edge of the lock range, dw / (w0 / 2Q): the peak of the pull term."""
    _check("K", k, high=1.0)
    return k / math.sqrt(1 - k * k)


def edge_integrated(k, resolution=1e-3, points=58):
    """Normalised edge from the integrated phase equation, the mean of both sides.

    A grid of detunings on both sides is integrated at once, then a finer grid between
    the last locked and the first slipping detuning of each side.
    """
    edge = edge_closed(k)
    inner = np.array([0.0, 0.0])
    outer = np.array([2.0, -2.0]) * edge
    while np.max(np.abs(outer - inner)) > resolution * edge:
        grids = [np.linspace(a, b, points) for a, b in zip(inner, outer)]
        locked = is_locked(np.concatenate(grids), k, resolution).reshape(2, points)
        for side in range(2):
            if not locked[side][0]:
                raise ModelError(f"no lock at a normalised detuning of {grids[side][0]:.4g}")
            if locked[side][-1]:
                raise ModelError(f"still locked at a normalised detuning of "
                                 f"{grids[side][-1]:.4g}")
            first_slip = int(np.argmin(locked[side]))
            inner[side] = grids[side][first_slip - 1]
            outer[side] = grids[side][first_slip]
    high, low = inner
    return float(high - low) / 2


def half_range_integrated(f0_hz, q, k, **options):
    """Output half lock range in Hz from the integrated phase equation."""
    _check("f0", f0_hz)
    _check("Q", q)
    return f0_hz / (2 * q) * edge_integrated(k, **options)


def input_range(f0_hz, q, edge):
    """Input lock range in Hz for a normalised edge: twice the output's full range."""
    _check("f0", f0_hz)
    _check("Q", q)
    _check("edge", edge)
    return 4 * f0_hz / (2 * q) * edge


def input_lock_range(f0_hz, q, k, **options):
    """Input lock range in Hz from the integrated phase equation."""
    return 4 * half_range_integrated(f0_hz, q, k, **options)


def input_edges(f0_hz, q, k):
    """Low and high input lock edges in Hz, about twice the free-running frequency."""
    half = half_range_closed(f0_hz, q, k)
    return 2 * (f0_hz - half), 2 * (f0_hz + half)
