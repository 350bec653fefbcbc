"""Drive amplitudes and phase errors of the whole input path, from the split bench's waveform."""

import os
from pathlib import Path

import numpy as np

from ilfd import divider, waves
from ilfd.waves import phasor, wrapped_deg

CASES = {"m5dbm": 10.05e9, "0dbm": 10.05e9, "p3dbm": 10.05e9, "9g80": 9.80e9, "10g30": 10.30e9}
SUFFIX = {"m5dbm": "m5", "0dbm": "0", "p3dbm": "p3", "9g80": "lo", "10g30": "hi"}


wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "split_tran.dat")
time = wave["time"]
figures = {}
for case, frequency in CASES.items():
    node = {name: phasor(time, wave[f"{name}{SUFFIX[case]}"], frequency)
            for name in ("ip", "in", "qp", "qn")}

    # amplitudes
    for name, value in node.items():
        figures[f"amp_{name}_{case}_mv"] = 1e3 * abs(value)
    figures[f"amp_min_{case}_mv"] = 1e3 * min(abs(value) for value in node.values())

    # Q leads I by 90 deg on each side; P and N in antiphase
    quad = [wrapped_deg(np.angle(node["qp"] / node["ip"]) - np.pi / 2),
            wrapped_deg(np.angle(node["qn"] / node["in"]) - np.pi / 2)]
    antiphase = [wrapped_deg(np.angle(node["in"] / node["ip"]) - np.pi),
                 wrapped_deg(np.angle(node["qn"] / node["qp"]) - np.pi)]
    imbalance = [20 * np.log10(abs(node["qp"] / node["ip"])),
                 20 * np.log10(abs(node["qn"] / node["in"]))]
    figures[f"quad_err_{case}_deg"] = max(quad, key=abs)
    figures[f"antiphase_err_{case}_deg"] = max(antiphase, key=abs)
    figures[f"imbalance_{case}_db"] = max(imbalance, key=abs)

# injection bases and the buffer's outputs
for case in ("m5dbm", "0dbm", "p3dbm"):
    suffix = SUFFIX[case]
    bases = [abs(phasor(time, wave[f"{name}{suffix}"], CASES[case]))
             for name in ("bip", "bin", "bqp", "bqn")]
    figures[f"base_min_{case}_mv"] = 1e3 * min(bases)
for name in ("inp", "inn"):
    figures[f"buffer_{name}_0dbm_mv"] = 1e3 * abs(phasor(time, wave[f"x0.{name}"], CASES["0dbm"]))

divider.print_figures(figures)
