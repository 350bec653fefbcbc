"""Runs of the whole divider and the figures taken from them."""

import math
from dataclasses import dataclass

import numpy as np

from ilfd import lock, spicerun, waves

# probes on ilfd_top
VOLTAGES = ["v(outp)", "v(outn)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.b1)", "v(xdut.b2)",
            "v(xdut.e)", "v(vcc)"]
WINDINGS = ["l.xdut.xt1.lpri#branch", "l.xdut.xt1.lsec#branch",
            "l.xdut.xt2.lpri#branch", "l.xdut.xt2.lsec#branch"]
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

    return {
        "drift_deg": judged.drift_deg,
        "drift_before_deg": agreement.preceding.drift_deg,
        "fout_ghz": judged.f_out_hz / 1e9,
        "swing_mvpd": judged.swing_mvpd,
        "vce_peak_v": vce,
        "vbc_peak_v": vbc,
        "tail_ma": tail * 1e3,
        "power_mw": power * 1e3,
    }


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
