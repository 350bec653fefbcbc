"""Frequency, swings and the sense of the two halves, from the half bench's waveform."""

import os
from pathlib import Path

import numpy as np

from ilfd import lock, waves

WINDOW_NS = 4.0
SENSE_WINDOW_NS = 0.9
STEP_NS = 0.25

wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "half.dat")
time = wave["time"]
vi = wave["v(ci1)"] - wave["v(ci2)"]
vq = wave["v(cq1)"] - wave["v(cq2)"]


def rising(t, v):
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def phase_deg(start, end, frequency):
    """Phase of Q's fundamental against I's over [start, end], a lag negative."""
    inside = (time >= start) & (time <= end)
    t = time[inside]
    carrier = np.exp(-2j * np.pi * frequency * t)
    weights = np.gradient(t)
    ci = np.sum(vi[inside] * carrier * weights)
    cq = np.sum(vq[inside] * carrier * weights)
    return float(np.degrees(np.angle(cq / ci)))


end = time[-1]
start = end - WINDOW_NS * 1e-9
crossings = rising(time, vi)
crossings = crossings[crossings >= start]
frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])

late = time >= start
figures = {
    "f_ghz": frequency / 1e9,
    "swing_i_mvpd": 0.5e3 * float(np.ptp(vi[late])),
    "swing_q_mvpd": 0.5e3 * float(np.ptp(vq[late])),
    "phase_deg": phase_deg(start, end, frequency),
    "supply_ma": -1e3 * float(wave["vdd#branch"][late].mean()),
    "vce_pk": float((wave["v(ci1)"] - wave["v(ei)"])[late].max()),
    "vbc_pk": float((wave["v(bi1)"] - wave["v(ci1)"])[late].max()),
    "vce_coupling_pk": float((wave["v(ci1)"] - wave["v(xi.ec)"])[late].max()),
    "vbc_coupling_pk": float((wave["v(xi.xc1)"] - wave["v(ci1)"])[late].max()),
    "cold_i_f0_mv": 1e3 * abs(waves.phasor(time[late], wave["v(ki1)"][late], frequency)),
    "cold_q_f0_mv": 1e3 * abs(waves.phasor(time[late], wave["v(kq1)"][late], frequency)),
}

# lock of each half against one third of the input, when it is on
if wave["v(rfon)"][0] > 0.5:
    fin = float(wave["v(fin)"][0])
    for half, vdiff in (("i", vi), ("q", vq)):
        figures[f"drift_{half}_deg"] = lock.measure_lock(time, vdiff, fin, divide=3).drift_deg
    for half in ("i", "q"):
        cold = wave[f"v(k{half}1)"][late]
        figures[f"cold_{half}_3f0_mv"] = 1e3 * abs(waves.phasor(time[late], cold, fin))

# Sense margin: the lag mode (Q = -jI) and the lead mode (Q = +jI) projected in windows
# of three cycles. settled_ns is the end of the last window more than 10 degrees from -90,
# and lead_peak_mvpd the largest lead-mode amplitude seen.
settled = 0.0
lead_peak = 0.0
for stop in np.arange(SENSE_WINDOW_NS, end * 1e9 + 1e-6, STEP_NS) * 1e-9:
    inside = (time >= stop - SENSE_WINDOW_NS * 1e-9) & (time <= stop)
    t = time[inside]
    carrier = np.exp(-2j * np.pi * frequency * t) * np.gradient(t)
    span = t[-1] - t[0]
    ci = 2 * np.sum(vi[inside] * carrier) / span
    cq = 2 * np.sum(vq[inside] * carrier) / span
    lead_peak = max(lead_peak, abs(ci - 1j * cq) / 2)
    if abs(np.degrees(np.angle(cq / ci)) + 90) > 10:
        settled = stop
figures["settled_ns"] = settled * 1e9
figures["lead_peak_mvpd"] = 1e3 * lead_peak

for name, value in figures.items():
    print(f"{name} = {value:.6g}")
