"""Drive at the split outputs, cold ends and pair bases of the whole input path, from the split bench's waveform."""

import os
from pathlib import Path

import numpy as np

from ilfd import divider, waves
from ilfd.waves import phasor, wrapped_deg

POWERS = {"m5dbm": "m5", "0dbm": "0", "p3dbm": "p3"}
FREQUENCIES = {"9g80": ("lo", 9.80e9), "10g05": ("mid", 10.05e9), "10g30": ("hi", 10.30e9)}
SIDES = ("ip", "in", "qp", "qn")


wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "split_tran.dat")
time = wave["time"]
figures = {}
for power, power_tag in POWERS.items():
    for frequency_name, (frequency_tag, frequency) in FREQUENCIES.items():
        case = f"{power}_{frequency_name}"
        prefix = f"x{power_tag}{frequency_tag}."
        out = {side: phasor(time, wave[prefix + side], frequency) for side in SIDES}
        cold = {side: phasor(time, wave[prefix + "c" + side], frequency) for side in SIDES}
        base = {side: phasor(time, wave[prefix + "h" + side], frequency) for side in SIDES}

        # smallest of the four
        figures[f"out_min_{case}_mv"] = 1e3 * min(abs(value) for value in out.values())
        figures[f"cold_min_{case}_mv"] = 1e3 * min(abs(value) for value in cold.values())
        figures[f"base_min_{case}_mv"] = 1e3 * min(abs(value) for value in base.values())

        # Q leads I by 90 deg, P and N in antiphase; the differential figures are what the pair sees
        quad = [wrapped_deg(np.angle(out["qp"] / out["ip"]) - np.pi / 2),
                wrapped_deg(np.angle(out["qn"] / out["in"]) - np.pi / 2)]
        antiphase = [wrapped_deg(np.angle(out["in"] / out["ip"]) - np.pi),
                     wrapped_deg(np.angle(out["qn"] / out["qp"]) - np.pi)]
        base_i = base["ip"] - base["in"]
        base_q = base["qp"] - base["qn"]
        figures[f"quad_err_{case}_deg"] = max(quad, key=abs)
        figures[f"antiphase_err_{case}_deg"] = max(antiphase, key=abs)
        figures[f"base_quad_err_{case}_deg"] = wrapped_deg(np.angle(base_q / base_i) - np.pi / 2)
        figures[f"base_imbalance_{case}_db"] = 20 * np.log10(abs(base_q / base_i))

# each node at 0 dBm, 10.05 GHz
for side in SIDES:
    for kind, tag in (("out", ""), ("cold", "c"), ("base", "h")):
        figures[f"{kind}_{side}_0dbm_10g05_mv"] = 1e3 * abs(phasor(time, wave[f"x0mid.{tag}{side}"], 10.05e9))
for name in ("inp", "inn"):
    figures[f"buffer_{name}_0dbm_mv"] = 1e3 * abs(phasor(time, wave[f"x0mid.xchain.{name}"], 10.05e9))

divider.print_figures(figures)
