"""Reader for ngspice wrdata files."""

import math
import re
from pathlib import Path

import numpy as np

MIN_POINTS = 5

_NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?", re.ASCII)


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames into name -> array."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    header_line, names = lines[0]
    if _NUMBER.fullmatch(names[0]) or _is_non_finite(names[0]):
        raise WaveformError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: header names a vector twice")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        row = []
        for field in fields:
            if _is_non_finite(field):
                raise WaveformError(f"{path}:{number}: {field!r} is not a finite number")
            if not _NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: {field!r} is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {field!r} overflows")
            row.append(value)
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise WaveformError(
            f"{path}: {len(rows)} time points, at least {MIN_POINTS} are needed")

    table = np.array(rows, dtype=float)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{lines[bad + 1][0]}: time {table[bad, 0]!r} does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _is_non_finite(field):
    return field.lower().lstrip("+-") in ("nan", "inf", "infinity")


def phasor(time, value, frequency):
    """Fundamental of one node by a least-squares fit of DC, cosine and sine."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(time), np.cos(omega * time), np.sin(omega * time)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(cosine, -sine)


def wrapped_deg(angle):
    return (np.degrees(angle) + 180) % 360 - 180
