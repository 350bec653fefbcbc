"""Free-running frequencies of one sample of the variant, coupled and each half alone."""

import os
from pathlib import Path

from ilfd import divider, lock, quadrature, variant, waves

folder = Path(os.environ["SIGNOFF_DIR"])
window = variant.FREE_WINDOW_NS * 1e-9

# coupled, as a calibration sees it
wave = waves.read_wrdata(folder / "coupled.dat")
time = wave["time"]
coupled = lock.free_running_frequency(time, variant.differential(wave, "i"), window)
quad = quadrature.measure_quadrature(time, variant.differential(wave, "i"),
                                     variant.differential(wave, "q"), window=window)

# each half alone
wave = waves.read_wrdata(folder / "alone.dat")
alone = {half: lock.free_running_frequency(wave["time"], variant.differential(wave, half),
                                           window)
         for half in variant.HALVES}

divider.print_figures({
    "ffree_ghz": coupled / 1e9,
    "phase_q_free_deg": quad.phase_deg,
    "quadrature_error_free_deg": quad.quadrature_error_deg,
    "fown_i_ghz": alone["i"] / 1e9,
    "fown_q_ghz": alone["q"] / 1e9,
    "detuning_mhz": (alone["i"] - alone["q"]) / 1e6,
    "detuning_pct": 100 * (alone["i"] / alone["q"] - 1),
})
