"""The model's parameters, measured from block simulations of the divider."""

import math
import re
from pathlib import Path

import numpy as np

from model.adler import ModelError

_LINE = re.compile(r"^(\w+) = (\S+)$")


def write_results(path, figures):
    """Write figures as 'name = number' lines; every value must be finite."""
    lines = []
    for name, value in figures.items():
        _finite(name, value)
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path, names=()):
    """Figures from a 'name = number' file; every line must parse and every name be there."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise ModelError(f"{path}, line {number}: not 'name = number': {line!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}, line {number}: {value!r} is not a number") from None
        _finite(f"{path}: {name}", figures[name])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return figures


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ModelError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")


def _positive(name, value):
    _finite(name, value)
    if not value > 0:
        raise ModelError(f"{name} {value:.4g} must be positive")


def tank_q(frequency, impedance):
    """Resonance, loaded Q and parallel resistance of an open-loop tank impedance.

    The resonance is where arg Z falls through zero, and Q = (w0 / 2) |d(arg Z) / dw|
    there, from a straight line through the phase of the points around it.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or frequency.size < 5:
        raise ModelError("the impedance sweep needs at least five points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("the impedance sweep holds non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the impedance sweep's frequency does not rise")
    phase = np.angle(impedance)
    falls = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(falls) != 1:
        raise ModelError(f"arg Z falls through zero {len(falls)} times in the sweep, not once")
    index = int(falls[0])
    if index < 1 or index + 2 >= len(frequency):
        raise ModelError("the resonance lies at the end of the sweep")
    window = slice(index - 1, index + 3)
    slope, intercept = np.polyfit(2 * math.pi * frequency[window], phase[window], 1)
    w0 = -intercept / slope
    f0 = w0 / (2 * math.pi)
    q = w0 / 2 * abs(slope)
    rp = float(np.interp(f0, frequency, impedance.real))
    _positive("Q", q)
    _positive("Rp", rp)
    return {"f_hz": f0, "q": q, "rp_ohm": rp}


def amplitude_at(time, values, frequency, periods=None):
    """Amplitude of the component at frequency over the whole periods that end the record.

    The record's samples need not be evenly spaced: the projection is integrated with the
    trapezoidal rule on its own time points.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _positive("frequency", frequency)
    span = time[-1] - time[0]
    whole = math.floor(span * frequency + 1e-9) if periods is None else periods
    if whole < 1 or whole > span * frequency + 1e-9:
        raise ModelError(f"the record holds no {whole} whole periods at {frequency:.4g} Hz")
    keep = time >= time[-1] - whole / frequency - 1e-18
    t, v = time[keep], values[keep]
    if len(t) < 8 * whole:
        raise ModelError("too few samples a period for the projection")
    length = t[-1] - t[0]
    phasor = np.exp(-2j * math.pi * frequency * t)
    return float(2 * abs(np.trapezoid(v * phasor, t)) / length)


def tail_mean(time, windings):
    """Mean current that VCC feeds through the windings into the pair, which is the tail's.

    A winding's branch current is positive from its dotted end towards VCC, so the
    current into the pair reads negative.
    """
    time = np.asarray(time, dtype=float)
    total = -sum(np.asarray(winding, dtype=float) for winding in windings)
    if time.size < 2 or total.shape != time.shape or not np.all(np.isfinite(total)):
        raise ModelError("the winding currents do not match the time points")
    mean = float(np.trapezoid(total, time) / (time[-1] - time[0]))
    _positive("tail mean current", mean)
    return mean


def injection_from_wave(time, gate, windings, fin_hz, gm):
    """K, the gate amplitude at f_in and the tail's mean current from a locked window."""
    amplitude = amplitude_at(time, gate, fin_hz)
    mean = tail_mean(time, windings)
    return {"k": injection_ratio(gm, amplitude, mean), "gate_v": amplitude, "tail_a": mean}


def transconductance(gate_v, tail_a):
    """Tail transconductance from the tail current at two gate voltages."""
    gate_v = [float(value) for value in gate_v]
    tail_a = [float(value) for value in tail_a]
    if len(gate_v) != 2 or len(tail_a) != 2:
        raise ModelError("the tail transconductance needs exactly two DC points")
    for name, value in zip(("gate", "gate", "tail", "tail"), gate_v + tail_a):
        _finite(name, value)
    if gate_v[1] == gate_v[0]:
        raise ModelError("both DC points have the same gate voltage")
    gm = (tail_a[1] - tail_a[0]) / (gate_v[1] - gate_v[0])
    _positive("tail transconductance", gm)
    return gm


def injection_ratio(gm, gate_amplitude, tail_mean):
    """K: the injected current at the output frequency against the oscillation current.

    A pair that switches hard multiplies its tail current by a square wave whose
    fundamental is (4 / pi) cos(wt). The tail's mean I0 gives (4 / pi) I0 at w, and its
    component I2 = gm Vg at 2w gives (2 / pi) I2 at w, so K = I2 / (2 I0).
    """
    _positive("tail transconductance", gm)
    _positive("tail gate amplitude", gate_amplitude)
    _positive("tail mean current", tail_mean)
    k = gm * gate_amplitude / (2 * tail_mean)
    if not k < 1:
        raise ModelError(f"K reads {k:.3f}; the phase equation needs K below 1")
    return k
