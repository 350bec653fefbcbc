"""Figures of the variant's function run, from the waveform it wrote."""

import os
from pathlib import Path

from ilfd import divider, variant, waves

FIN_HZ = 10.05e9

wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.dat")
divider.print_figures(variant.output_figures(wave, FIN_HZ))
