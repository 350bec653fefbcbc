"""Figures of the function deck's lock run, from the waveform it wrote."""

import os
from pathlib import Path

from ilfd import divider, waves

FIN_HZ = 10.05e9

wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.dat")
figures = divider.lock_figures(wave, FIN_HZ)

# tail gate swing over the judged window
time = wave["time"]
gate = wave["v(xdut.xcore.g)"][time >= time[-1] - divider.JUDGED_NS * 1e-9]
figures["gate_amp_mv"] = 1e3 * (float(gate.max()) - float(gate.min())) / 2

divider.print_figures(figures)
