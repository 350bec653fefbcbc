"""Block simulations that give the model its parameters, at the corner that signoff set.

Only ports and top-level elements are probed, because the core is extracted: the tail
gate is reached as v(xdut.xcore.g), a net name that the extracted core keeps.
"""

import dataclasses
import functools
import os
import sys

import numpy as np

from ilfd import divider, lock, spicerun, tuning
from model import noise, parameters, predict
from model.adler import ModelError

# Open-loop sweep around the tank's resonance
SWEEP_HZ = (3.0e9, 7.0e9)
SWEEP_POINTS = 801

# IREF is moved by this much either way to move the tail gate for its transconductance.
IREF_A = 100e-6
IREF_STEP_A = 5e-6

# The model takes the tank's amplitude as well as its frequency from a free run, so its
# run settles for 4 ns after the kick, twice a calibration's.
FREE_RUN = dataclasses.replace(
    divider.DIVIDER, free_run_ns=8.0,
    free_figures=functools.partial(divider.free_figures, window_ns=4.0))

GATE = "v(xdut.xcore.g)"
INJECTION = "v(xdut.inj)"


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def temperature_k(environ=None):
    environ = os.environ if environ is None else environ
    try:
        return float(environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise ModelError(f"SIGNOFF_TEMP {environ.get('SIGNOFF_TEMP')!r} gives no "
                         "temperature") from None


def open_loop_deck(corner, vtune, band):
    """The tank with the loop broken at the secondaries, driven by a differential AC current.

    The pair's bases are held at VCC, their DC bias, so the pair adds no negative
    conductance. The secondaries drive the bases of a second core whose collectors sit
    on VCC, so they stay loaded as in the circuit and the primaries see the same
    reflected loss.
    """
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    start, stop = SWEEP_HZ
    lines = [
        f"open-loop tank, VTUNE {vtune:.4f} V, band {band}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "XIN vcc 0 rfin inj vbn ilfd_inbuf",
        "XCORE vcc 0 c1 c2 b1 b2 e inj vbn vtune vref band3 band2 band1 band0 ilfd_core",
        "XT1 c1 vcc s1 vcc transformer",
        "XT2 c2 vcc s2 vcc transformer",
        "XBIAS vcc 0 iref vbn vref ilfd_bias",
        "XOUT vcc 0 c1 c2 outp outn vbn ilfd_outbuf",
        "",
        "* loop broken: bases held, secondaries into a second core's bases",
        "Vbase1 b1 0 {vdd}",
        "Vbase2 b2 0 {vdd}",
        "XLOAD vcc 0 vcc vcc s2 s1 eload inj vbn vtune vref band3 band2 band1 band0 ilfd_core",
        "",
        "* supplies, tuning and loads as in the fixture, input source off",
        "Vdd vcc 0 {vdd}",
        f"Iref vcc iref {IREF_A:g}",
        "Rrf rfin 0 50",
        f"Vtune vtsrc 0 {vtune:.6g}",
        "Rtune vtsrc vtune 1k",
    ] + [f"Vb{3 - index} band{3 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)] + [
        "Vrx rxbias 0 1.0",
        "Clp outp 0 100f",
        "Cln outn 0 100f",
        "Rlp outp rxbias 5k",
        "Rln outn rxbias 5k",
        "",
        "* one ampere into C1 out of C2, so v(c1) - v(c2) is the impedance",
        "Idrive c2 c1 dc 0 ac 1",
        "",
        ".control",
        "option sparse",
        f"ac lin {SWEEP_POINTS} {start:g} {stop:g}",
        "let zre = real(v(c1) - v(c2))",
        "let zim = imag(v(c1) - v(c2))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata impedance.dat zre zim",
        f"noise v(c1, c2) idrive lin {SWEEP_POINTS} {start:g} {stop:g}",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def open_loop(corner, points):
    """Resonance, Q, Rp and noise factor of the open-loop tank at each (band, VTUNE)."""
    jobs = [(corner.folder, _name("open", band, vtune), open_loop_deck(corner, vtune, band),
             ["impedance.dat", "noise.dat"]) for band, vtune in points]
    results = {}
    for (band, vtune), work in zip(points, spicerun.run_all(jobs)):
        sweep = divider.read_sweep(work / "impedance.dat")
        frequency = sweep["frequency"]
        tank = parameters.tank_q(frequency, sweep["zre"] + 1j * sweep["zim"])
        spectrum = divider.read_sweep(work / "noise.dat")
        if not np.array_equal(spectrum["frequency"], frequency):
            raise ModelError(f"{work}: the noise sweep's frequencies differ from the AC sweep's")
        total = float(np.interp(tank["f_hz"], frequency, spectrum["onoise_spectrum"] ** 2))
        tank["noise_factor"] = noise.noise_factor(total, tank["rp_ohm"], temperature_k())
        results[(band, vtune)] = tank
        say(f"open-loop tank, band {band}, VTUNE {vtune:.2f} V: resonance "
            f"{tank['f_hz'] / 1e9:.4f} GHz, Q {tank['q']:.3f}, Rp {tank['rp_ohm']:.1f} ohm, "
            f"F {tank['noise_factor']:.3f}")
    return results


def _name(kind, band, vtune):
    return f"{kind}_b{band:02d}_v{vtune:.4f}"


def tail_deck(corner, vtune, band):
    """DC sweep of the whole divider with IREF moved either way, for the tail's transconductance."""
    run = divider.free_run("tail_dc", tuning.F_GUESS_HZ, vtune, band)
    windings = " ".join(divider.WINDINGS)
    control = f"""
save {GATE} {windings}
dc Itrim {-IREF_STEP_A:g} {IREF_STEP_A:g} {IREF_STEP_A / 2:g}
set wr_singlescale
set wr_vecnames
wrdata tail.dat {GATE} {windings}
"""
    # IREF moved by a DC source beside the fixture's own
    return spicerun.deck_text(corner, f"tail transconductance, VTUNE {vtune:.4f} V, band {band}",
                              run.params(), control, ["Itrim vcc iref dc 0"])


def tail_transconductance(corner, vtune, band):
    work = spicerun.run(corner.folder, "tail_dc", tail_deck(corner, vtune, band), ["tail.dat"])
    sweep = divider.read_sweep(work / "tail.dat")
    gate = sweep[GATE.lower()] if GATE.lower() in sweep else sweep[GATE]
    tail = -sum(sweep[name] for name in divider.WINDINGS)
    if len(gate) != 5:
        raise ModelError(f"{work}: the IREF sweep has {len(gate)} points, not 5")
    gm = parameters.transconductance([gate[0], gate[4]], [tail[0], tail[4]])
    say(f"tail at DC: gate {gate[2]:.4f} V, {tail[2] * 1e3:.4f} mA, gm {gm * 1e3:.3f} mS")
    return {"gm_s": gm, "tail_dc_a": float(tail[2]), "gate_dc_v": float(gate[2])}


class ProbedRun(divider.Run):
    """A lock run that also keeps the tail gate, INJ and any probes asked for."""

    extra = (GATE, INJECTION)

    def deck(self, corner):
        return super().deck(corner, self.extra)


def injection_runs(f_free_hz, vtune, band, powers, probes=(), settle_ns=None):
    """Lock runs at twice the free-running frequency, one a power."""
    runs = []
    for pin in powers:
        settle = settle_ns
        if settle is None:
            settle = divider.SETTLE_0DBM_NS if pin >= 0 else divider.SETTLE_WEAK_NS
        run = ProbedRun(f"inject_{predict.power_tag(pin)}", 2 * f_free_hz, pin, vtune, band,
                        settle + divider.JUDGED_NS)
        run.extra = ProbedRun.extra + tuple(probes)
        runs.append(run)
    return runs


def injection(corner, runs, gm):
    """K and the lock figures of each locked run at twice the free-running frequency."""
    works = spicerun.run_all([run.job(corner, corner.folder) for run in runs])
    results = []
    for run, work in zip(runs, works):
        wave = divider.read(work, run)
        figures = divider.lock_figures(wave, run.fin_hz)
        if not figures["drift_deg"] < 5:
            raise lock.MeasurementError(
                f"{run.name}: no lock at {run.fin_hz / 1e9:.4f} GHz (drift "
                f"{figures['drift_deg']:.2f} deg), so K cannot be read there")
        time = wave["time"]
        keep = time >= time[-1] - divider.JUDGED_NS * 1e-9
        measured = parameters.injection_from_wave(
            time[keep], wave[GATE][keep], [wave[name][keep] for name in divider.WINDINGS],
            run.fin_hz, gm)
        k, gate, tail = measured["k"], measured["gate_v"], measured["tail_a"]
        result = {"pin_dbm": run.pin_dbm, "k": k, "gate_v": gate, "tail_a": tail,
                  "drift_deg": figures["drift_deg"],
                  "drift_before_deg": figures["drift_before_deg"], "wave": wave, "run": run,
                  "swing_mvpd": figures["swing_mvpd"]}
        results.append(result)
        say(f"{run.name}: locked at {run.fin_hz / 1e9:.4f} GHz, gate {gate * 1e3:.2f} mV at "
            f"f_in, tail {tail * 1e3:.4f} mA, K {k:.4f}")
    return results


def measure(corner, band, powers, vtunes, nominal_vtune=0.6, probes=(), settle_ns=None):
    """Every parameter of the model at this corner, as 'name' -> number.

    Returns the figures and the injection runs' results, whose waveforms the lockrange
    bench and the schematic check read again.
    """
    runs = tuning.FreeRuns(corner, corner.folder, FREE_RUN)
    runs.measure([(band, vtune) for vtune in vtunes])
    figures = {"temperature_k": temperature_k()}
    for vtune in vtunes:
        free = runs.figures[(band, vtune)]
        tag = predict.vtune_tag(vtune)
        figures[f"f0_{tag}_hz"] = free["fout_ghz"] * 1e9
        figures[f"tank_{tag}_v"] = free["tank_mvpd"] * 1e-3
        say(f"free run, band {band}, VTUNE {vtune:.2f} V: {free['fout_ghz']:.4f} GHz, "
            f"tank {free['tank_mvpd']:.1f} mV peak differential")

    for (_, vtune), tank in open_loop(corner, [(band, vtune) for vtune in vtunes]).items():
        tag = predict.vtune_tag(vtune)
        figures[f"q_{tag}"] = tank["q"]
        figures[f"rp_{tag}_ohm"] = tank["rp_ohm"]
        figures[f"noise_factor_{tag}"] = tank["noise_factor"]
        figures[f"open_{tag}_hz"] = tank["f_hz"]

    tail = tail_transconductance(corner, nominal_vtune, band)
    figures["gm_s"] = tail["gm_s"]
    figures["tail_dc_a"] = tail["tail_dc_a"]

    f0 = runs.known[(band, nominal_vtune)]
    results = injection(corner, injection_runs(f0, nominal_vtune, band, powers, probes, settle_ns),
                        tail["gm_s"])
    for result in results:
        tag = predict.power_tag(result["pin_dbm"])
        figures[f"k_{tag}"] = result["k"]
        figures[f"gate_{tag}_v"] = result["gate_v"]
        figures[f"tail_{tag}_a"] = result["tail_a"]
    return figures, results
