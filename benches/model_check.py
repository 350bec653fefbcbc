"""Model check on the schematic: K from ports, as the model reads it, against K from device probes.

Run by hand with signoff sim signoff/ilfd.toml model_check --schematic; an extracted core
renumbers its devices, so the probes below exist on the schematic alone.
"""

import math
import sys

import numpy as np

from ilfd import divider, spicerun, tuning
from model import blocks

TAIL = "@n.xdut.xcore.xmt.nsg13_lv_nmos[ids]"
HALVES = {"1a": +1, "1b": +1, "2a": -1, "2b": -1}
COLLECTORS = {half: f"@q.xdut.xcore.xq{half}.qnpn13g2[ic]" for half in HALVES}
EMITTERS = {half: f"@q.xdut.xcore.xq{half}.qnpn13g2[ie]" for half in HALVES}
PIN_DBM = 0.0
FREE_NS = 20.0
FREE_WINDOW_NS = 10.0


def phasor(time, values, frequency):
    """Complex amplitude at frequency over the whole periods that end the record."""
    whole = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    keep = time >= time[-1] - whole / frequency - 1e-18
    t, v = time[keep], values[keep]
    return 2 * np.trapezoid(v * np.exp(-2j * math.pi * frequency * t), t) / (t[-1] - t[0])


def pair_figures(wave, fin, window_ns):
    """Switching wave harmonics and the pair's tail phasors, phase referred to S1."""
    time = wave["time"]
    keep = time >= time[-1] - window_ns * 1e-9
    time = time[keep]
    fout = fin / 2
    emitters = -sum(wave[name][keep] for name in EMITTERS.values())
    collector = sum(sign * wave[COLLECTORS[half]][keep] for half, sign in HALVES.items())
    pair = sum(wave[COLLECTORS[half]][keep] for half in HALVES)
    switching = collector / pair
    first = phasor(time, switching, fout)
    turn = np.exp(-1j * np.angle(first))
    return {
        "time": time,
        "switching": switching,
        "s1": abs(first),
        "s3": complex(phasor(time, switching, 3 * fout) * turn ** 3),
        "i0": float(np.trapezoid(emitters, time) / (time[-1] - time[0])),
        "pair_2w": complex(phasor(time, emitters, fin) * turn ** 2),
        "drain_2w": complex(phasor(time, wave[TAIL][keep], fin) * turn ** 2),
        "collector_w": abs(phasor(time, collector, fout)),
    }


def main():
    corner = spicerun.Corner()
    band, vtune = tuning.NOMINAL_BAND, tuning.VTUNE_MID
    runs = tuning.FreeRuns(corner, corner.folder)
    f_free, = runs.measure([(band, vtune)])
    tail = blocks.tail_transconductance(corner, vtune, band)

    probes = [TAIL] + list(COLLECTORS.values()) + list(EMITTERS.values())
    run, = blocks.injection_runs(f_free, vtune, band, [PIN_DBM], probes)
    result, = blocks.injection(corner, [run], tail["gm_s"])
    locked = pair_figures(result["wave"], run.fin_hz, divider.JUDGED_NS)

    # The pair's own switching puts a 2w component on the tail even without an input.
    # It is taken from a free run with the same probes and removed from the locked one.
    free = blocks.ProbedRun("free_probes", 2 * f_free, PIN_DBM, vtune, band, FREE_NS,
                            rf_on=False)
    free.extra = blocks.ProbedRun.extra + tuple(probes)
    work = spicerun.run(corner.folder, free.name, free.deck(corner), [f"{free.name}.dat"])
    alone = pair_figures(divider.read(work, free), 2 * f_free, FREE_WINDOW_NS)
    print(f"# free run with probes: tail 2w {abs(alone['pair_2w']) * 1e3:.4f} mA at the pair",
          file=sys.stderr, flush=True)

    # The pull on the phase comes from the injection in quadrature with the oscillation.
    # With the switching wave's harmonics S1 and S3 (phase referred to S1), a tail phasor
    # T at 2w gives (T S1 + conj(T) S3) / 2 at w: a quadrature part |T| (S1 - S3) / 2 and
    # an in-phase part |T| (S1 + S3) / 2 at most. The edge is then Kq / sqrt(1 - Ki^2),
    # with both against the oscillation current I0 S1.
    s1, s3 = locked["s1"], locked["s3"].real
    i0 = locked["i0"]
    injected = locked["pair_2w"] - alone["pair_2w"]

    def ratios(tail_2w):
        quadrature = abs(tail_2w) * (s1 - s3) / (2 * i0 * s1)
        in_phase = abs(tail_2w) * (s1 + s3) / (2 * i0 * s1)
        return quadrature, in_phase, quadrature / math.sqrt(1 - in_phase ** 2)

    k_quadrature, k_in_phase, edge_devices = ratios(injected)
    _, _, edge_total = ratios(locked["pair_2w"])
    edge_ports = result["k"] / math.sqrt(1 - result["k"] ** 2)

    figures = {
        "k_ports": result["k"],
        "k_first_harmonic_devices": abs(injected) / (2 * i0),
        "k_quadrature_devices": k_quadrature,
        "k_in_phase_devices": k_in_phase,
        "edge_ports": edge_ports,
        "edge_devices": edge_devices,
        "edge_devices_with_self_2w": edge_total,
        "i2_ports_ma": tail["gm_s"] * result["gate_v"] * 1e3,
        "i2_tail_ma": abs(locked["drain_2w"] - alone["drain_2w"]) * 1e3,
        "i2_pair_ma": abs(injected) * 1e3,
        "i2_pair_total_ma": abs(locked["pair_2w"]) * 1e3,
        "i2_pair_free_ma": abs(alone["pair_2w"]) * 1e3,
        "injection_phase_deg": math.degrees(np.angle(injected)),
        "i0_ports_ma": result["tail_a"] * 1e3,
        "i0_pair_ma": i0 * 1e3,
        "iosc_pair_ma": i0 * s1 * 1e3,
        "iosc_square_ma": 4 / math.pi * i0 * 1e3,
        "s1": s1,
        "s3": s3,
        "gm_ports_ms": tail["gm_s"] * 1e3,
        "gate_mv": result["gate_v"] * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"# edge {edge_ports:.4f} from the ports' K, {edge_devices:.4f} from device currents",
          file=sys.stderr)


if __name__ == "__main__":
    spicerun.command("model_check", main)
