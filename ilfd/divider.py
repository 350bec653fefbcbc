"""Runs of the whole divider and the figures taken from them."""

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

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
# A free run's frequency, read from 2 to 5 ns after the kick, lies within 20 kHz of that
# read from 4 to 8 ns in the bands that the calibration picks (band bench, typical).
FREE_RUN_NS = 5.0
FREE_WINDOW_NS = 3.0

# A 1 mA burst over two output cycles puts about 0.2 V on the tank.
KICK_A = 1e-3
KICK_NS = 0.4

MAX_STEP_PS = 2.0

# The pair is four npn13G2 halves of this size sharing the tail.
PAIR_DEVICES = 4
PAIR_NX = 2


@dataclass(frozen=True)
class Pair:
    """Where a run reads one switching pair, and the devices it is made of.

    collector and base list (vector, sign) terms whose signed means add up to the pair's
    mean collector and base current. bases, collectors and emitter are node voltages, one
    side of the pair a base and a collector.
    """
    collector: tuple
    base: tuple
    bases: tuple
    collectors: tuple
    emitter: str
    devices: int = PAIR_DEVICES
    nx: int = PAIR_NX

    def vectors(self):
        return ([name for name, _ in self.collector + self.base]
                + list(self.bases + self.collectors) + [self.emitter])


# Collector and base currents come from VCC through the windings.
PAIR = Pair(collector=tuple((name, -1) for name in PRIMARIES),
            base=tuple((name, -1) for name in SECONDARIES),
            bases=("v(xdut.b1)", "v(xdut.b2)"), collectors=("v(xdut.c1)", "v(xdut.c2)"),
            emitter="v(xdut.e)")

# DC sweep of Vbe for the beta of one pair device
BETA_VBE_V = (0.5, 1.1, 0.001)

# DC sweep of Vbe at Vbc = 0 for the forward-active currents along a run's Vbe. The run's
# devices heat themselves, which acts as a shift of Vbe; it is found within MAX_SHIFT_V.
ACTIVE_VBE_V = (0.0, 1.3, 0.001)
MAX_SHIFT_V = 0.1


@dataclass(frozen=True)
class Circuit:
    """A top level in its fixture, with what its runs save and how they are judged.

    kick_locks says whether lock runs start with the tank kick, or from rest with the
    input present, which the free runs of a quadrature divider need too. settle_ns and
    settle_weak_ns are the settling times of lock runs at 0 dBm and below it.
    """
    name: str
    top: Path
    fixture: Path
    divide: int
    vectors: tuple
    lock_figures: Callable
    free_figures: Callable
    f_guess_hz: float
    kick_locks: bool = True
    settle_ns: float = SETTLE_0DBM_NS
    settle_weak_ns: float = SETTLE_WEAK_NS
    free_run_ns: float = FREE_RUN_NS
    max_step_ps: float = MAX_STEP_PS


@dataclass
class Run:
    """One transient of a whole divider: what it was and where it was run."""
    name: str
    fin_hz: float
    pin_dbm: float
    vtune_v: float
    band: int
    stop_ns: float
    rf_on: bool = True
    circuit: Circuit = field(default=None, repr=False)

    def __post_init__(self):
        if self.circuit is None:
            self.circuit = DIVIDER

    def params(self):
        # With the input off, fin only times the kick, near the expected output.
        kick = KICK_A if self.circuit.kick_locks or not self.rf_on else 0
        return {"fin": float(self.fin_hz), "pin": float(self.pin_dbm),
                "rfon": 1 if self.rf_on else 0, "rfac": 0, "vtune": float(self.vtune_v),
                "band": int(self.band), "kick": kick, "tkick": f"{KICK_NS}n",
                "vstart": 1, "tramp": "1n"}

    def deck(self, corner, extra=()):
        vectors = " ".join(list(self.circuit.vectors) + list(extra))
        control = f"""
save {vectors}
tran 1p {self.stop_ns:g}n 0 {self.circuit.max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata {self.name}.dat {vectors}
"""
        title = f"{self.name}: {self.fin_hz / 1e9:.4f} GHz, {self.pin_dbm:g} dBm, " \
                f"VTUNE {self.vtune_v:.4f} V, band {self.band}"
        return spicerun.deck_text(corner, title, self.params(), control,
                                  top=self.circuit.top, fixture=self.circuit.fixture)

    def job(self, corner, folder):
        return (folder, self.name, self.deck(corner), [f"{self.name}.dat"])


def lock_run(name, fin_hz, pin_dbm, vtune_v, band, settle_ns, circuit=None):
    return Run(name, fin_hz, pin_dbm, vtune_v, band, settle_ns + JUDGED_NS, circuit=circuit)


def free_run(name, f_guess_hz, vtune_v, band, circuit=None):
    # fin is the ratio times the expected output, so that the kick lands near the tank's
    # frequency
    circuit = circuit or DIVIDER
    return Run(name, circuit.divide * f_guess_hz, 0.0, vtune_v, band, circuit.free_run_ns,
               rf_on=False, circuit=circuit)


def read(work, run):
    return waves.read_wrdata(work / f"{run.name}.dat")


def mean_after(time, values, start):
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
    tail = -mean_after(time, windings, start)
    power = -mean_after(time, wave[SUPPLY] * wave["v(vcc)"], start)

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
        "vbe_weights": pair["vbe_weights"],
    }


def pair_currents(wave, start, pair=PAIR):
    """Mean collector and base current of the whole pair, and its mean Vce, from start on.

    A winding's branch current is positive from its dotted end towards VCC, so the DC
    that VCC feeds into the pair reads negative. The divider's primaries also carry the
    output followers' base current, about 0.2% of the pair's collector current.
    """
    time = wave["time"]
    collector = sum(sign * mean_after(time, wave[name], start) for name, sign in pair.collector)
    base = sum(sign * mean_after(time, wave[name], start) for name, sign in pair.base)
    if not (collector > 0 and base > 0):
        raise lock.MeasurementError(
            f"pair currents read {collector:.4g} A (collector) and {base:.4g} A (base); "
            "both must flow into the pair")
    keep = time >= start
    emitter = wave[pair.emitter][keep]
    first, second = (wave[name][keep] for name in pair.collectors)
    vce = float(np.mean((first + second) / 2 - emitter))
    vbe = [wave[name][keep] - emitter for name in pair.bases]
    return {"ic": collector, "ib": base, "vce": vce,
            "vbe_weights": vbe_weights(time[keep], vbe, pair.devices)}


def vbe_weights(time, sides, devices=PAIR_DEVICES):
    """Weights on the ACTIVE_VBE_V grid that turn a device sweep into the pair's mean current.

    A current i(Vbe) tabulated on the grid gives the pair's time-averaged current as
    sum(weights * i), with devices / len(sides) devices on each side's Vbe waveform. Each sample
    is shared between its two neighbouring grid points, so this is the trapezoidal mean of
    the linearly interpolated current.
    """
    start, stop, step = ACTIVE_VBE_V
    points = round((stop - start) / step) + 1
    span = time[-1] - time[0]
    if not span > 0:
        raise lock.MeasurementError("the Vbe window holds no time")
    dt = np.diff(time)
    share = (np.concatenate([dt, [0.0]]) + np.concatenate([[0.0], dt])) / (2 * span)
    weights = np.zeros(points)
    for vbe in sides:
        if np.max(vbe) > stop - MAX_SHIFT_V:
            raise lock.MeasurementError(f"Vbe reaches {np.max(vbe):.4g} V, too close to the "
                                        f"{stop:g} V end of the forward-active sweep")
        position = (np.maximum(vbe, start) - start) / step
        low = np.minimum(np.floor(position).astype(int), points - 2)
        fraction = position - low
        np.add.at(weights, low, share * (1 - fraction))
        np.add.at(weights, low + 1, share * fraction)
    return weights * devices / len(sides)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise lock.MeasurementError(f"{name} {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise lock.MeasurementError(f"{name} {value!r} must be positive and finite")


def base_excess_pct(base, collector, beta):
    """Percentage by which the pair's mean base current exceeds its collector current over beta."""
    for name, value in (("base current", base), ("collector current", collector),
                        ("beta", beta)):
        _positive(name, value)
    return 100 * (base * beta / collector - 1)


def saturation_pct(base, forward):
    """Percentage by which the pair's mean base current exceeds its forward-active value."""
    _positive("base current", base)
    _positive("forward-active base current", forward)
    return 100 * (base / forward - 1)


def beta_deck(header, points, nx=PAIR_NX):
    """DC deck that sweeps Vbe of one pair device for each (collector current, Vce) point.

    A second sweep holds one more device at Vbc = 0, without self-heating, for its
    forward-active currents.
    """
    lines = ["beta of one pair device at the lock runs' collector current and Vce",
             f'.include "{header}"',
             "Vbe base 0 0.8",
             "Vactive active 0 0.8",
             "Vca active ca 0",
             "Vba active ba 0",
             f"XQA ca ba 0 0 npn13G2 Nx={nx} selft=0"]
    vectors = []
    for index, (_, vce) in enumerate(points):
        lines += [f"Vc{index} c{index} 0 {vce:.6g}",
                  f"Vb{index} base b{index} 0",
                  f"XQ{index} c{index} b{index} 0 0 npn13G2 Nx={nx}"]
        vectors += [f"vc{index}#branch", f"vb{index}#branch"]
    start, stop, step = BETA_VBE_V
    active_start, active_stop, active_step = ACTIVE_VBE_V
    control = f"""
save {" ".join(vectors)} vca#branch vba#branch
dc Vbe {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata beta.dat {" ".join(vectors)}
dc Vactive {active_start} {active_stop} {active_step}
wrdata active.dat vca#branch vba#branch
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


def active_base_current(sweep, weights, collector):
    """Mean forward-active base current of the pair along its Vbe, at its mean collector current.

    The Vbc = 0 sweep is read along the run's Vbe, shifted by the one offset that gives
    the run's mean collector current. The offset stands for the run's self-heating and
    for any drop between the ports and the junctions.
    """
    _positive("collector current", collector)
    start, stop, step = ACTIVE_VBE_V
    grid = start + step * np.arange(len(weights))
    ic = np.asarray(sweep["vca#branch"])
    ib = np.asarray(sweep["vba#branch"])
    if not len(ic) == len(ib) == len(weights):
        raise lock.MeasurementError(f"the forward-active sweep has {len(ib)} points "
                                    f"against {len(weights)} weights")
    upper = grid >= 0.5
    if np.any(ib[upper] <= 0) or np.any(ic[upper] <= 0) or np.any(np.diff(ic[upper]) <= 0):
        raise lock.MeasurementError("the forward-active currents do not flow into the "
                                    "device and rise with Vbe above 0.5 V")

    def mean(table, shift):
        return float(np.sum(weights * np.interp(grid + shift, grid, table)))

    low, high = -MAX_SHIFT_V, MAX_SHIFT_V
    if not mean(ic, low) < collector < mean(ic, high):
        raise lock.MeasurementError(f"no Vbe shift within {MAX_SHIFT_V:g} V gives the "
                                    f"collector current {collector:.4g} A")
    for _ in range(60):
        middle = (low + high) / 2
        if mean(ic, middle) < collector:
            low = middle
        else:
            high = middle
    return mean(ib, (low + high) / 2)


def measure_base_excess(corner, figures, devices=PAIR_DEVICES, nx=PAIR_NX):
    """Base current of each lock run against Ic/beta and against forward-active operation.

    ib_excess_pct compares the mean base current with the mean collector current over
    the DC beta at that mean. Beta falls over the pair's current pulses, so this reads
    several percent high with no base-collector conduction at all. ib_saturation_pct
    compares it with the base current that the same Vbe waveforms draw at Vbc = 0 and
    the same mean collector current, which leaves out only the forward base-collector
    current. Each figure is one pair of that many npn13G2 devices of that nx.
    """
    points = [(f["ic_ma"] * 1e-3 / devices, f["vce_mean_v"]) for f in figures]
    work = spicerun.run(corner.folder, "beta", beta_deck(corner.header, points, nx),
                        ["beta.dat", "active.dat"])
    sweep = read_sweep(work / "beta.dat")
    active = read_sweep(work / "active.dat")
    results = []
    for index, (f, (collector, _)) in enumerate(zip(figures, points)):
        beta = beta_at(sweep, index, collector)
        base = f["ib_ua"] * 1e-6
        forward = active_base_current(active, f["vbe_weights"], f["ic_ma"] * 1e-3)
        results.append({
            "ib_excess_pct": base_excess_pct(base, f["ic_ma"] * 1e-3, beta),
            "ib_saturation_pct": saturation_pct(base, forward),
        })
    return results


def measure_locks(corner, runs):
    """Run lock runs two at a time in the corner's folder; their figures in order."""
    works = spicerun.run_all([run.job(corner, corner.folder) for run in runs])
    return [run.circuit.lock_figures(read(work, run), run.fin_hz)
            for work, run in zip(works, runs)]


def free_figures(wave, window_ns=FREE_WINDOW_NS):
    """Free-running frequency and collector swing at the end of a free run."""
    time = wave["time"]
    end = time[-1]
    window = window_ns * 1e-9
    vdiff = wave["v(outp)"] - wave["v(outn)"]
    frequency = lock.free_running_frequency(time, vdiff, window, end=end)
    keep = time >= end - window
    tank = wave["v(xdut.c1)"][keep] - wave["v(xdut.c2)"][keep]
    return {"fout_ghz": frequency / 1e9,
            "tank_mvpd": 1e3 * (float(np.max(tank)) - float(np.min(tank))) / 2}


def print_figures(figures, suffix=""):
    for name, value in figures.items():
        if name.startswith("vbe_weights"):
            continue
        if not math.isfinite(value):
            raise lock.MeasurementError(f"{name} is not a number")
        print(f"{name}{suffix} = {value:.6g}")


DIVIDER = Circuit(name="ilfd", top=spicerun.TOP, fixture=spicerun.FIXTURE, divide=2,
                  vectors=tuple(VECTORS), lock_figures=lock_figures,
                  free_figures=free_figures, f_guess_hz=5.025e9)
