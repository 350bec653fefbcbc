"""Locked phase-noise estimate: the reference divided by two, and a Leeson free-running oscillator.

ngspice has no periodic noise analysis, so every figure here is an estimate.
"""

import math

import numpy as np

from model.adler import ModelError

BOLTZMANN = 1.380649e-23

# Assumed example source at 10 GHz (offset in Hz, dBc/Hz). It stands for a synthesizer's
# VCO output and is no measurement of any part.
REFERENCE_10GHZ = (
    (1e4, -85.0),
    (1e5, -108.0),
    (1e6, -130.0),
    (1e7, -148.0),
    (1e8, -155.0),
)


def reference(offsets, profile=REFERENCE_10GHZ):
    """Reference phase noise at the offsets, straight lines in log offset between points."""
    points = np.array(profile, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise ModelError("the reference profile needs two or more (offset, dBc/Hz) points")
    if np.any(np.diff(points[:, 0]) <= 0) or np.any(points[:, 0] <= 0):
        raise ModelError("the reference profile's offsets must be positive and rise")
    return np.interp(np.log10(offsets), np.log10(points[:, 0]), points[:, 1])


def noise_factor(total_v2_hz, resistance_ohm, temperature_k):
    """Leeson's F: the tank's output noise against the thermal noise of its loss alone."""
    for name, value in (("output noise", total_v2_hz), ("tank resistance", resistance_ohm),
                        ("temperature", temperature_k)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} {value!r} must be positive and finite")
    factor = total_v2_hz / (4 * BOLTZMANN * temperature_k * resistance_ohm)
    if factor < 1:
        raise ModelError(f"the noise factor reads {factor:.3f}, below the loss's own noise")
    return factor


def leeson(offsets, f0_hz, q, factor, power_w, temperature_k):
    """Free-running phase noise, dBc/Hz, with no flicker corner."""
    offsets = np.asarray(offsets, dtype=float)
    ratio = 2 * factor * BOLTZMANN * temperature_k / power_w
    return 10 * np.log10(ratio * (1 + (f0_hz / (2 * q * offsets)) ** 2))


def locked(offsets, reference_dbc, free_dbc, corner_hz):
    """Locked output noise: the reference less 6 dB tracked up to the corner, the free
    oscillator's own noise suppressed below it, as a first-order tracking loop."""
    offsets = np.asarray(offsets, dtype=float)
    if not (math.isfinite(corner_hz) and corner_hz > 0):
        raise ModelError(f"tracking corner {corner_hz!r} must be positive")
    tracked = 1 / (1 + (offsets / corner_hz) ** 2)
    divided = 10 ** ((np.asarray(reference_dbc) + 20 * math.log10(0.5)) / 10)
    free = 10 ** (np.asarray(free_dbc) / 10)
    return 10 * np.log10(divided * tracked + free * (1 - tracked))
