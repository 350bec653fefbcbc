"""Entry point of make lock and make lockrange: check the arguments, run the bench, report."""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from ilfd import makeargs
from ilfd.tuning import NOMINAL_BAND

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ilfd.toml"
NAME = "ilfd"
LOCKRANGE_PINS = "-10 -5 0 3"
POLL_S = 2.0

_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
_PROGRESS = re.compile(r"^# (.*)$")
_ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$", re.MULTILINE)
_UNPRINTED = re.compile(r"no line '(\w+) = number' was printed")
_PENDING_UNBUILT = re.compile(rf"^{NAME}:spec:(\S+)\s+not built\b", re.MULTILINE)


class LogFollower:
    """Complete lines added to a log since the last call; the log may not exist yet."""

    def __init__(self, path):
        self.path = Path(path)
        self.stream = None
        self.partial = ""

    def lines(self):
        if self.stream is None:
            if not self.path.is_file():
                return []
            self.stream = open(self.path, errors="replace")
        text = self.partial + self.stream.read()
        *complete, self.partial = text.split("\n")
        return complete

    def close(self):
        if self.stream is not None:
            self.stream.close()


def unbuilt_rows():
    """Rows of this configuration that the pending list gives as not built."""
    pending = ROOT / "signoff" / "pending"
    return set(_PENDING_UNBUILT.findall(pending.read_text())) if pending.is_file() else set()


def judge(returncode, report, unbuilt, elsewhere=frozenset()):
    """Notes on the rows, and the reasons that the run failed (none where it did not).

    A row whose figure the bench never prints, and which the pending list gives as not
    built, is a note. So is a row whose figure is in elsewhere, the figures that this
    run does not make because another run of the same command does. Every other row
    without a value means a failed run.
    """
    notes, failures = [], []
    rows = _ROW.findall(report)
    for name, status, text in rows:
        unprinted = _UNPRINTED.search(text)
        if status.startswith("not measured"):
            if unprinted and name in unbuilt:
                notes.append(f"row {name} is not built yet, so {unprinted.group(1)} has no value")
            elif unprinted and unprinted.group(1) in elsewhere:
                notes.append(f"row {name} is judged in another run, which prints "
                             f"{unprinted.group(1)}")
            else:
                failures.append(f"row {name}: {text}")
        elif status.startswith("missed"):
            notes.append(f"row {name} {status}: {text}")
    if returncode != 0 and not rows:
        failures.append(f"signoff sim exited {returncode}")
    return notes, failures


def _bench(name, corner, environ, echo=print, elsewhere=frozenset()):
    folder = ROOT / "build" / "signoff" / f"{NAME}.sim.{name}"
    log = folder / "spec" / name / corner / "command.log"

    # The last run's log goes first, so that only this run's lines are followed.
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, name, "--corner", corner]
    follower = LogFollower(log)
    start = time.monotonic()

    def show(lines):
        for line in lines:
            progress = _PROGRESS.match(line)
            if progress:
                minutes, seconds = divmod(int(time.monotonic() - start), 60)
                echo(f"{minutes:3d}:{seconds:02d}  {progress.group(1)}")

    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=environ, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            while process.poll() is None:
                time.sleep(POLL_S)
                show(follower.lines())
        except KeyboardInterrupt:
            process.terminate()
            process.wait()
            raise
        show(follower.lines())
        follower.close()
        output.seek(0)
        report = output.read()

    text = log.read_text(errors="replace") if log.is_file() else ""
    figures = {key: float(value) for key, value in _FIGURE.findall(text)}
    notes, failures = judge(process.returncode, report, unbuilt_rows(), elsewhere)
    for note in notes:
        echo(f"note: {note}")
    return figures, failures, report, log


def _failed(name, corner, report, log, reasons):
    sys.stderr.write(report)
    for reason in reasons:
        print(f"make {name}: {reason}", file=sys.stderr)
    raise SystemExit(f"make {name}: the bench failed at {corner}; see {log}")


def _flush_print(*args, **kwargs):
    print(*args, **kwargs, flush=True)


def lockrange_names(pins):
    """Figure names that the lockrange bench prints for each power."""
    names = []
    for pin in pins:
        suffix = "" if pin == 0 else f"_{pin:+g}dbm".replace("+", "p").replace("-", "m")
        names.append((pin, f"low_edge{suffix}_ghz", f"high_edge{suffix}_ghz",
                      f"lockrange{suffix}_mhz", f"model_lockrange{suffix}_mhz",
                      f"model_error{suffix}_pct"))
    return names


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = makeargs.parse(argv)
    except makeargs.ArgumentError as error:
        print(error, file=sys.stderr)
        return 2

    environ = dict(os.environ, ILFD_VTUNE=repr(arguments.vtune_v),
                   ILFD_BAND="" if arguments.band is None else str(arguments.band))
    if arguments.target == "lock":
        environ.update(ILFD_FIN=repr(arguments.fin_hz), ILFD_PIN=repr(arguments.pin_dbm))
        figures, failures, report, log = _bench("lock", arguments.corner, environ,
                                                echo=_flush_print)
        wanted = ("band", "locked", "fout_ghz", "drift_deg", "swing_mvpd")
        failures += [f"the bench printed no {key}" for key in wanted if key not in figures]
        if failures:
            _failed("lock", arguments.corner, report, log, failures)
        verdict = "lock" if figures["locked"] == 1 else "no lock"
        print(f"{verdict}: {arguments.fin_hz / 1e9:.4f} GHz at {arguments.pin_dbm:+g} dBm, "
              f"{arguments.corner} corner, band {figures['band']:.0f}, VTUNE {arguments.vtune_v:g} V: "
              f"output {figures['fout_ghz']:.5f} GHz, drift {figures['drift_deg']:.2f} deg, "
              f"swing {figures['swing_mvpd']:.0f} mV")
        return 0

    # One bench run a power, so that each stays within the bench's time-out
    pins = [float(pin) for pin in LOCKRANGE_PINS.split()]
    _flush_print(f"make lockrange: both lock edges at {', '.join(f'{pin:+g}' for pin in pins)} dBm, "
                 f"{arguments.corner} corner, bracketed from the Adler model's prediction, one "
                 "run a power; a line follows each block and lock run")
    figures = {}
    every = lockrange_names(pins)
    for pin, *names in every:
        environ.update(ILFD_PINS=f"{pin:g}")
        # The rows read the 0 dBm figures, which only the 0 dBm run prints
        elsewhere = {key for other, *keys in every if other != pin for key in keys}
        found, failures, report, log = _bench("lockrange", arguments.corner, environ,
                                              echo=_flush_print, elsewhere=elsewhere)
        failures += [f"the bench printed no {key}" for key in ["ffree_ghz"] + names
                     if key not in found]
        if failures:
            _failed("lockrange", arguments.corner, report, log, failures)
        figures.update(found)

    band = NOMINAL_BAND if arguments.band is None else arguments.band
    saved = ROOT / "build" / "lockrange" / f"{arguments.corner}_band{band}_vtune{arguments.vtune_v:g}.txt"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(f"# Written by make lockrange (ilfd.makelock): lockrange bench, "
                     f"{arguments.corner} corner, band {band}, VTUNE {arguments.vtune_v:g} V\n"
                     + "".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    print(f"lock edges at VTUNE {arguments.vtune_v:g} V, {arguments.corner} corner, "
          f"free-running {figures['ffree_ghz']:.4f} GHz")
    print(f"{'PIN (dBm)':>10} {'low (GHz)':>10} {'high (GHz)':>11} {'range (MHz)':>12} "
          f"{'model (MHz)':>12} {'error (%)':>10}")
    for pin, low, high, span, model, error in lockrange_names(pins):
        print(f"{pin:>10g} {figures[low]:>10.4f} {figures[high]:>11.4f} {figures[span]:>12.0f} "
              f"{figures[model]:>12.0f} {figures[error]:>10.1f}")
    print(f"figures in {saved.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
