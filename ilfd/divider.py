"""Runs of the whole divider and the figures taken from them."""

import math
from dataclasses import dataclass

import numpy as np

from ilfd import lock, spicerun, waves

# probes on ilfd_top
VOLTAGES = ["v(outp)", "v(outn)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.b1)", "v(xdut.b2)",
            "v(xdut.e)", "v(vcc)"]
PRIMARIES = ["l.xdut.xt1.lpri#branch", "l.xdut.xt2.lpri#branch"]
SECONDARIES = ["l.xdut.xt1.lsec#branch", "l.xdut.xt2.lsec#branch"]
WINDINGS = [PRIMARIES[0], SECONDARIES[0], PRIMARIES[1], SECONDARIES[1]]
SUPPLY = "vdd#branch"
VECTORS = VOLTAGES + WINDINGS + [SUPPLY]

JUDGED_NS = 20.0
SETTLE_0DBM_NS = 20.0
SETTLE_WEAK_NS = 40.0
FREE_RUN_NS = 8.0
FREE_WINDOW_NS = 4.0

# A 1 mA burst over two output cycles puts about 0.2 V on the tank.
KICK_A = 1e-3
KICK_NS = 0.4

MAX_STEP_PS = 2.0

# The pair is four npn13G2 halves of this size sharing the tail.
PAIR_DEVICES = 4
PAIR_NX = 2

# DC sweep of Vbe for the beta of one pair device
BETA_VBE_V = (0.5, 1.1, 0.001)


@dataclass
class Run:
    """One transient of the whole divider: what it was and where it was run."""
    name: str
    fin_hz: float
    pin_dbm: float
    vtune_v: float
    band: int
    stop_ns: float
    rf_on: bool = True

    def params(self):
        # With the input off, fin only times the kick, near the expected output.
        return {"fin": float(self.fin_hz), "pin": float(self.pin_dbm),
                "rfon": 1 if self.rf_on else 0, "rfac": 0, "vtune": float(self.vtune_v),
                "band": int(self.band), "kick": KICK_A, "tkick": f"{KICK_NS}n",
                "vstart": 1, "tramp": "1n"}

    def deck(self, corner):
        vectors = " ".join(VECTORS)
        control = f"""
save {vectors}
tran 1p {self.stop_ns:g}n 0 {MAX_STEP_PS:g}p
set wr_singlescale
set wr_vecnames
wrdata {self.name}.dat {vectors}
"""
        title = f"{self.name}: {self.fin_hz / 1e9:.4f} GHz, {self.pin_dbm:g} dBm, " \
                f"VTUNE {self.vtune_v:.4f} V, band {self.band}"
        return spicerun.deck_text(corner, title, self.params(), control)

    def job(self, corner, folder):
        return (folder, self.name, self.deck(corner), [f"{self.name}.dat"])


def lock_run(name, fin_hz, pin_dbm, vtune_v, band, settle_ns):
    return Run(name, fin_hz, pin_dbm, vtune_v, band, settle_ns + JUDGED_NS)


def free_run(name, f_guess_hz, vtune_v, band):
    # fin is twice the expected output so that the kick lands near the tank's frequency
    return Run(name, 2 * f_guess_hz, 0.0, vtune_v, band, FREE_RUN_NS, rf_on=False)


def read(work, run):
    return waves.read_wrdata(work / f"{run.name}.dat")


def _mean(time, values, start):
    keep = time >= start
    t, v = time[keep], values[keep]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def lock_figures(wave, fin_hz):
    """Drift, swing, stress and current of a lock run over its judged window."""
    time = wave["time"]
    end = time[-1]
    start = end - JUDGED_NS * 1e-9
    vdiff = wave["v(outp)"] - wave["v(outn)"]
    agreement = lock.agrees(time, vdiff, fin_hz, window=JUDGED_NS * 1e-9, end=end)
    judged = agreement.judged

    keep = time >= start
    c1, c2 = wave["v(xdut.c1)"][keep], wave["v(xdut.c2)"][keep]
    b1, b2 = wave["v(xdut.b1)"][keep], wave["v(xdut.b2)"][keep]
    emitter = wave["v(xdut.e)"][keep]
    vce = max(float(np.max(c1 - emitter)), float(np.max(c2 - emitter)))
    vbc = max(float(np.max(b1 - c1)), float(np.max(b2 - c2)))

    # Collector and base currents of the pair come from VCC through the windings.
    windings = sum(wave[name] for name in WINDINGS)
    tail = -_mean(time, windings, start)
    power = -_mean(time, wave[SUPPLY] * wave["v(vcc)"], start)

    pair = pair_currents(wave, start)

    return {
        "drift_deg": judged.drift_deg,
        "drift_before_deg": agreement.preceding.drift_deg,
        "fout_ghz": judged.f_out_hz / 1e9,
        "swing_mvpd": judged.swing_mvpd,
        "vce_peak_v": vce,
        "vbc_peak_v": vbc,
        "tail_ma": tail * 1e3,
        "power_mw": power * 1e3,
        "ic_ma": pair["ic"] * 1e3,
        "ib_ua": pair["ib"] * 1e6,
        "vce_mean_v": pair["vce"],
    }


def pair_currents(wave, start):
    """Mean collector and base current of the whole pair, and its mean Vce, from start on.

    A winding's branch current is positive from its dotted end towards VCC, so the DC
    that VCC feeds into the pair reads negative. The primaries also carry the output
    followers' base current, about 0.2% of the pair's collector current.
    """
    time = wave["time"]
    collector = -sum(_mean(time, wave[name], start) for name in PRIMARIES)
    base = -sum(_mean(time, wave[name], start) for name in SECONDARIES)
    if not (collector > 0 and base > 0):
        raise lock.MeasurementError(
            f"pair currents read {collector:.4g} A (collector) and {base:.4g} A (base); "
            "both must flow into the pair")
    keep = time >= start
    emitter = wave["v(xdut.e)"][keep]
    vce = float(np.mean((wave["v(xdut.c1)"][keep] + wave["v(xdut.c2)"][keep]) / 2 - emitter))
    return {"ic": collector, "ib": base, "vce": vce}


def base_excess_pct(base, collector, beta):
    """Percentage by which the pair's mean base current exceeds its collector current over beta."""
    for name, value in (("base current", base), ("collector current", collector),
                        ("beta", beta)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise lock.MeasurementError(f"{name} {value!r} is not a number")
        if not (math.isfinite(value) and value > 0):
            raise lock.MeasurementError(f"{name} {value!r} must be positive and finite")
    return 100 * (base * beta / collector - 1)


def beta_deck(header, points):
    """DC deck that sweeps Vbe of one pair device for each (collector current, Vce) point."""
    lines = ["beta of one pair device at the lock runs' collector current and Vce",
             f'.include "{header}"',
             "Vbe base 0 0.8"]
    vectors = []
    for index, (_, vce) in enumerate(points):
        lines += [f"Vc{index} c{index} 0 {vce:.6g}",
                  f"Vb{index} base b{index} 0",
                  f"XQ{index} c{index} b{index} 0 0 npn13G2 Nx={PAIR_NX}"]
        vectors += [f"vc{index}#branch", f"vb{index}#branch"]
    start, stop, step = BETA_VBE_V
    control = f"""
save {" ".join(vectors)}
dc Vbe {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata beta.dat {" ".join(vectors)}
"""
    return "\n".join(lines + ["", ".control", control.strip(), ".endc", ".end", ""])


def read_sweep(path):
    """Columns of a DC sweep written by wrdata with wr_vecnames, by name."""
    try:
        lines = [line.split() for line in path.read_text(encoding="ascii").splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise waves.WaveformError(f"{path}: cannot read ({error})") from error
    lines = [fields for fields in lines if fields]
    if len(lines) < 1 + waves.MIN_POINTS:
        raise waves.WaveformError(f"{path}: fewer than {waves.MIN_POINTS} sweep points")
    names = lines[0]
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise waves.WaveformError(f"{path}: {error}") from error
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise waves.WaveformError(f"{path}: rows do not match the header or hold non-finite "
                                  "values")
    return {name: table[:, column] for column, name in enumerate(names)}


def beta_at(sweep, index, collector):
    """DC beta of device index of a beta deck's sweep at the given collector current."""
    ic = -np.asarray(sweep[f"vc{index}#branch"])
    ib = np.asarray(sweep[f"vb{index}#branch"])
    if not (np.all(ic > 0) and np.all(ib > 0)):
        raise lock.MeasurementError(f"device {index} of the beta sweep has a current that "
                                    "does not flow into it")
    if not ic[0] < collector < ic[-1]:
        raise lock.MeasurementError(f"{collector:.4g} A lies outside the beta sweep "
                                    f"({ic[0]:.3g} to {ic[-1]:.3g} A)")
    if np.any(np.diff(ic) <= 0):
        raise lock.MeasurementError(f"collector current of device {index} does not rise "
                                    "with Vbe")
    log_ib = np.interp(math.log(collector), np.log(ic), np.log(ib))
    return collector / math.exp(log_ib)


def measure_base_excess(corner, figures):
    """Base current excess of each lock run, from one DC sweep at the corner."""
    points = [(f["ic_ma"] * 1e-3 / PAIR_DEVICES, f["vce_mean_v"]) for f in figures]
    work = spicerun.run(corner.folder, "beta", beta_deck(corner.header, points), ["beta.dat"])
    sweep = read_sweep(work / "beta.dat")
    excess = []
    for index, (f, (collector, _)) in enumerate(zip(figures, points)):
        beta = beta_at(sweep, index, collector)
        excess.append(base_excess_pct(f["ib_ua"] * 1e-6, f["ic_ma"] * 1e-3, beta))
    return excess


def measure_locks(corner, runs):
    """Run lock runs two at a time in the corner's folder; their figures in order."""
    works = spicerun.run_all([run.job(corner, corner.folder) for run in runs])
    return [lock_figures(read(work, run), run.fin_hz) for work, run in zip(works, runs)]


def free_figures(wave):
    """Free-running frequency and collector swing at the end of a free run."""
    time = wave["time"]
    end = time[-1]
    window = FREE_WINDOW_NS * 1e-9
    vdiff = wave["v(outp)"] - wave["v(outn)"]
    frequency = lock.free_running_frequency(time, vdiff, window, end=end)
    keep = time >= end - window
    tank = wave["v(xdut.c1)"][keep] - wave["v(xdut.c2)"][keep]
    return {"fout_ghz": frequency / 1e9,
            "tank_mvpd": 1e3 * (float(np.max(tank)) - float(np.min(tank))) / 2}


def print_figures(figures, suffix=""):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise lock.MeasurementError(f"{name} is not a number")
        print(f"{name}{suffix} = {value:.6g}")
