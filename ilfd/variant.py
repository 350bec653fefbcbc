"""Runs of the divide-by-three quadrature variant and the figures taken from them."""

import numpy as np

from ilfd import divider, lock, quadrature, spicerun

DIVIDE = 3
TOP = spicerun.ROOT / "spice" / "ilfd3_top.spice"
FIXTURE = spicerun.ROOT / "benches" / "ilfd3" / "fixture.inc"

OUTPUTS = {"i": ("v(outip)", "v(outin)"), "q": ("v(outqp)", "v(outqn)")}
HALVES = {"i": "xdut.xi", "q": "xdut.xq"}
COLLECTORS = {half: (f"v(xdut.c{half}1)", f"v(xdut.c{half}2)") for half in HALVES}
EMITTERS = {half: f"v(xdut.e{half})" for half in HALVES}
COUPLING_EMITTERS = {half: f"v({HALVES[half]}.ec)" for half in HALVES}
SUPPLY = "vdd#branch"

# Each half's pair is four npn13G2 devices, as the divider's.
PAIR_DEVICES = 4
PAIR_NX = 2
COUPLING_DEVICES = ("xqc1", "xqc2")
OUTBUFS = {"i": "xdut.xouti", "q": "xdut.xoutq"}
FOLLOWERS = ("xqp", "xqn")
TRANSFORMERS = {"i": ("xti1", "xti2"), "q": ("xtq1", "xtq2")}
OTHER = {"i": "q", "q": "i"}


def device_current(instance, terminal):
    return f"@q.{instance}.qnpn13g2[{terminal}]"


def pair(half):
    """Where a lock run reads one half's pair.

    On the extracted half the four pair devices share their nets and lose their names,
    so the collector current is read in the primaries, less this half's coupling
    collectors and its output followers' bases (0.14% of the pair's current, typical).
    The secondaries also feed the other half's coupling bases (about 40% of the pair's
    base current, fast corner), so their base currents are taken off.
    """
    other = OTHER[half]
    primaries = [f"l.xdut.{name}.lpri#branch" for name in TRANSFORMERS[half]]
    secondaries = [f"l.xdut.{name}.lsec#branch" for name in TRANSFORMERS[half]]
    coupling = [device_current(f"{HALVES[other]}.{name}", "ib") for name in COUPLING_DEVICES]
    own_coupling = [device_current(f"{HALVES[half]}.{name}", "ic")
                    for name in COUPLING_DEVICES]
    followers = [device_current(f"{OUTBUFS[half]}.{name}", "ib") for name in FOLLOWERS]
    return divider.Pair(
        collector=tuple((name, -1) for name in primaries + own_coupling + followers),
        base=tuple((name, -1) for name in secondaries + coupling),
        bases=(f"v(xdut.b{half}1)", f"v(xdut.b{half}2)"), collectors=COLLECTORS[half],
        emitter=EMITTERS[half], devices=PAIR_DEVICES, nx=PAIR_NX)


PAIRS = {half: pair(half) for half in HALVES}

VECTORS = ([name for pair in OUTPUTS.values() for name in pair]
           + [name for pair in COLLECTORS.values() for name in pair]
           + list(EMITTERS.values()) + list(COUPLING_EMITTERS.values())
           + ["v(vcc)", SUPPLY])
VECTORS += [name for half in HALVES for name in PAIRS[half].vectors() if name not in VECTORS]

# Lock runs start from rest. The oscillation builds up within about 5 ns and the phase
# then pulls in with a time constant of 2.3 to 2.6 ns at 0 dBm (band bench, typical), so
# a run settles for 20 ns before its judged window. Every run of the lockrange bench's
# search at typical reads the same lock or no lock after 20 ns of settling as after 40.
# Below 0 dBm the weak bench reads its own time constant and runs again, longer, when it
# settled for too few.
SETTLE_NS = 20.0
SETTLE_WEAK_NS = 40.0
BUILD_UP_NS = 5.0

# Free runs start with a kick on the I half alone, so that the coupling sets the sense,
# and are read once it has settled. The frequency read from 8 to 12 ns lies within
# 0.06 MHz of that from 12 to 16 ns, 0.1 deg from quadrature (band bench, typical).
FREE_RUN_NS = 12.0
FREE_WINDOW_NS = 4.0

# A free run whose halves sit further than this from quadrature is in the wrong sense,
# and its frequency is not the one that a calibration wants.
FREE_QUADRATURE_DEG = 10.0


def differential(wave, half):
    plus, minus = OUTPUTS[half]
    return wave[plus] - wave[minus]


def stress(wave, start):
    """Peak Vce of the pairs, injection and coupling devices from start on."""
    time = wave["time"]
    keep = time >= start
    peak = -np.inf
    for half in HALVES:
        for collector in COLLECTORS[half]:
            for emitter in (EMITTERS[half], COUPLING_EMITTERS[half]):
                peak = max(peak, float(np.max(wave[collector][keep] - wave[emitter][keep])))
    return peak


def output_figures(wave, fin_hz):
    """Drift of both outputs, quadrature, swing, stress and power over the judged window."""
    time = wave["time"]
    end = time[-1]
    window = divider.JUDGED_NS * 1e-9
    start = end - window
    figures = {}
    agreements = {}
    for half in HALVES:
        agreement = lock.agrees(time, differential(wave, half), fin_hz, window=window, end=end,
                                divide=DIVIDE)
        agreements[half] = agreement
        figures[f"drift_{half}_deg"] = agreement.judged.drift_deg
        figures[f"drift_before_{half}_deg"] = agreement.preceding.drift_deg
        figures[f"fout_{half}_ghz"] = agreement.judged.f_out_hz / 1e9
        figures[f"swing_{half}_mvpd"] = agreement.judged.swing_mvpd
        pull_in = lock.settling(time, differential(wave, half), fin_hz, BUILD_UP_NS * 1e-9,
                                end=start, divide=DIVIDE)
        figures[f"tau_{half}_ns"] = pull_in.tau_s * 1e9
    figures["drift_deg"] = max(figures["drift_i_deg"], figures["drift_q_deg"])
    figures["drift_before_deg"] = max(figures["drift_before_i_deg"], figures["drift_before_q_deg"])
    figures["swing_mvpd"] = min(figures["swing_i_mvpd"], figures["swing_q_mvpd"])
    figures["tau_ns"] = max(figures["tau_i_ns"], figures["tau_q_ns"])
    figures["settled_tau"] = (start * 1e9 - BUILD_UP_NS) / figures["tau_ns"]

    quad = quadrature.measure_quadrature(time, differential(wave, "i"), differential(wave, "q"),
                              window=window, end=end)
    figures["phase_q_deg"] = quad.phase_deg
    figures["quadrature_error_deg"] = quad.quadrature_error_deg
    figures["imbalance_db"] = quad.imbalance_db

    figures["vce_peak_v"] = stress(wave, start)
    figures["power_mw"] = -1e3 * divider.mean_after(time, wave[SUPPLY] * wave["v(vcc)"], start)
    return figures


def lock_figures(wave, fin_hz):
    """The output figures, and each half's pair currents, mean Vce and peak Vbc."""
    figures = output_figures(wave, fin_hz)
    start = wave["time"][-1] - divider.JUDGED_NS * 1e-9
    keep = wave["time"] >= start
    for half, where in PAIRS.items():
        currents = divider.pair_currents(wave, start, where)
        figures[f"ic_{half}_ma"] = currents["ic"] * 1e3
        figures[f"ib_{half}_ua"] = currents["ib"] * 1e6
        figures[f"vce_mean_{half}_v"] = currents["vce"]
        figures[f"vbe_weights_{half}"] = currents["vbe_weights"]
        figures[f"vbc_peak_{half}_v"] = max(
            float(np.max(wave[base][keep] - wave[collector][keep]))
            for base, collector in zip(where.bases, where.collectors))
    figures["vbc_peak_v"] = max(figures["vbc_peak_i_v"], figures["vbc_peak_q_v"])
    return figures


def pair_points(figures):
    """Each half's pair figures of a lock run, as the divider's base current measurement
    takes them."""
    return [{"ic_ma": figures[f"ic_{half}_ma"], "ib_ua": figures[f"ib_{half}_ua"],
             "vce_mean_v": figures[f"vce_mean_{half}_v"],
             "vbe_weights": figures[f"vbe_weights_{half}"]} for half in HALVES]


def measure_saturation(corner, runs):
    """ib_saturation_pct of each lock run's figures, the worse of its two halves."""
    points = [point for figures in runs for point in pair_points(figures)]
    results = divider.measure_base_excess(corner, points, devices=PAIR_DEVICES,
                                          nx=PAIR_NX)
    halves = len(HALVES)
    return [max(result["ib_saturation_pct"] for result in results[index:index + halves])
            for index in range(0, len(results), halves)]


def free_figures(wave):
    """Free-running frequency, swing and sense at the end of a free run."""
    time = wave["time"]
    end = time[-1]
    window = FREE_WINDOW_NS * 1e-9
    frequency = lock.free_running_frequency(time, differential(wave, "i"), window, end=end)
    quad = quadrature.measure_quadrature(time, differential(wave, "i"), differential(wave, "q"),
                              window=window, end=end)
    if quad.quadrature_error_deg > FREE_QUADRATURE_DEG:
        raise lock.MeasurementError(
            f"free run ends {quad.quadrature_error_deg:.1f} deg from quadrature (phase of Q "
            f"against I {quad.phase_deg:.1f} deg), so it is not in the sense with Q lagging")
    return {"fout_ghz": frequency / 1e9, "quadrature_error_deg": quad.quadrature_error_deg}


def print_lock(corner, figures):
    """The figures of make lock for the variant."""
    figures["ib_saturation_pct"], = measure_saturation(corner, [figures])
    for half in HALVES:
        print(f"locked_{half} = {1 if figures[f'drift_{half}_deg'] < lock.DRIFT_LIMIT_DEG else 0}")
    divider.print_figures(figures)


VARIANT = divider.Circuit(name="ilfd3", top=TOP, fixture=FIXTURE, divide=DIVIDE,
                          vectors=tuple(VECTORS), lock_figures=lock_figures,
                          free_figures=free_figures, f_guess_hz=3.35e9, kick_locks=False,
                          settle_ns=SETTLE_NS, settle_weak_ns=SETTLE_WEAK_NS,
                          free_run_ns=FREE_RUN_NS)
