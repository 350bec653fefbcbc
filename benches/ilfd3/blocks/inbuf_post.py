"""Output amplitudes and antiphase error of the input buffer, from the inbuf bench's waveform."""

import os
from pathlib import Path

import numpy as np

from ilfd import divider, waves
from ilfd.waves import phasor, wrapped_deg

FIN_HZ = 10.05e9
WINDOW_NS = (6.0, 8.0)


wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "inbuf_tran.dat")
time = wave["time"]
window = (time >= WINDOW_NS[0] * 1e-9) & (time <= WINDOW_NS[1] * 1e-9)
figures = {}
for case, suffix in (("m5dbm", "m5"), ("0dbm", "0"), ("p3dbm", "p3")):
    positive = phasor(time[window], wave[f"p{suffix}"][window], FIN_HZ)
    negative = phasor(time[window], wave[f"n{suffix}"][window], FIN_HZ)
    figures[f"amp_p_{case}_mv"] = 1e3 * abs(positive)
    figures[f"amp_n_{case}_mv"] = 1e3 * abs(negative)
    figures[f"antiphase_err_{case}_deg"] = wrapped_deg(np.angle(negative / positive) - np.pi)
    figures[f"pn_imbalance_{case}_db"] = 20 * np.log10(abs(negative / positive))

divider.print_figures(figures)
