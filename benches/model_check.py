"""Model check on the schematic: K from ports, as the model reads it, against K from device probes.

Run by hand with signoff sim signoff/ilfd.toml model_check --schematic; an extracted core
renumbers its devices, so the probes below exist on the schematic alone.
"""

import math
import sys

import numpy as np

from ilfd import divider, spicerun, tuning
from model import blocks, parameters

TAIL = "@n.xdut.xcore.xmt.nsg13_lv_nmos[ids]"
HALVES = {"1a": +1, "1b": +1, "2a": -1, "2b": -1}
COLLECTORS = {half: f"@q.xdut.xcore.xq{half}.qnpn13g2[ic]" for half in HALVES}
EMITTERS = {half: f"@q.xdut.xcore.xq{half}.qnpn13g2[ie]" for half in HALVES}
PIN_DBM = 0.0


def phasor(time, values, frequency):
    """Complex amplitude at frequency over the whole periods that end the record."""
    whole = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    keep = time >= time[-1] - whole / frequency - 1e-18
    t, v = time[keep], values[keep]
    return 2 * np.trapezoid(v * np.exp(-2j * math.pi * frequency * t), t) / (t[-1] - t[0])


def main():
    corner = spicerun.Corner()
    band, vtune = tuning.NOMINAL_BAND, tuning.VTUNE_MID
    runs = tuning.FreeRuns(corner, corner.folder)
    f_free, = runs.measure([(band, vtune)])
    tail = blocks.tail_transconductance(corner, vtune, band)

    probes = [TAIL] + list(COLLECTORS.values()) + list(EMITTERS.values())
    run, = blocks.injection_runs(f_free, vtune, band, [PIN_DBM], probes)
    result, = blocks.injection(corner, [run], tail["gm_s"])
    wave = result["wave"]
    time = wave["time"]
    keep = time >= time[-1] - divider.JUDGED_NS * 1e-9
    time = time[keep]
    fin, fout = run.fin_hz, run.fin_hz / 2

    # tail at the device, and the pair's emitters after the common node's capacitance
    drain = wave[TAIL][keep]
    emitters = -sum(wave[name][keep] for name in EMITTERS.values())
    collector = sum(sign * wave[COLLECTORS[half]][keep] for half, sign in HALVES.items())
    pair = sum(wave[COLLECTORS[half]][keep] for half in HALVES)

    # Switching function of the pair, s = (ic1 - ic2) / (ic1 + ic2). The oscillation
    # current is the fundamental of I0 s and the injected current that of the tail's 2w
    # component times s.
    switching = collector / pair
    i0 = float(np.trapezoid(emitters, time) / (time[-1] - time[0]))
    second = phasor(time, emitters, fin)
    tail_2w = np.real(second * np.exp(2j * math.pi * fin * time))
    oscillation = phasor(time, i0 * switching, fout)
    injected = phasor(time, tail_2w * switching, fout)
    k_devices = abs(injected) / abs(oscillation)
    k_square = abs(second) / (2 * i0)

    # The pull on the phase comes from the injection in quadrature with the oscillation.
    # With the switching wave's harmonics S1 and S3 (phase referred to S1), a tail phasor
    # T at 2w gives (T S1 + conj(T) S3) / 2 at w, so a quadrature part of |T| (S1 - S3) / 2
    # and an in-phase part of |T| (S1 + S3) / 2. The edge is then Kq / sqrt(1 - Ki^2).
    first = phasor(time, switching, fout)
    third = phasor(time, switching, 3 * fout)
    s1 = abs(first)
    s3 = float(np.real(third * np.exp(-3j * np.angle(first))))
    k_quadrature = abs(second) * (s1 - s3) / (2 * i0 * s1)
    k_in_phase = abs(second) * (s1 + s3) / (2 * i0 * s1)
    edge_devices = k_quadrature / math.sqrt(1 - k_in_phase ** 2)
    edge_ports = result["k"] / math.sqrt(1 - result["k"] ** 2)

    figures = {
        "k_ports": result["k"],
        "k_devices": k_devices,
        "k_square_devices": k_square,
        "i2_ports_ma": tail["gm_s"] * result["gate_v"] * 1e3,
        "i2_tail_ma": abs(phasor(time, drain, fin)) * 1e3,
        "i2_pair_ma": abs(second) * 1e3,
        "i0_ports_ma": result["tail_a"] * 1e3,
        "i0_pair_ma": i0 * 1e3,
        "iosc_devices_ma": abs(phasor(time, collector, fout)) * 1e3,
        "iosc_switching_ma": abs(oscillation) * 1e3,
        "iosc_square_ma": 4 / math.pi * i0 * 1e3,
        "conversion_devices": abs(injected) / abs(second),
        "s1": s1,
        "s3": s3,
        "k_quadrature_devices": k_quadrature,
        "k_in_phase_devices": k_in_phase,
        "edge_ports": edge_ports,
        "edge_devices": edge_devices,
        "gm_ports_ms": tail["gm_s"] * 1e3,
        "gate_mv": result["gate_v"] * 1e3,
    }
    for name, value in figures.items():
        parameters._finite(name, value)
        print(f"{name} = {value:.6g}")
    print(f"# K {figures['k_ports']:.4f} from ports, {k_devices:.4f} from the devices' own "
          f"switching, {k_square:.4f} from the devices with a square-wave pair", file=sys.stderr)


if __name__ == "__main__":
    spicerun.command("model_check", main)
