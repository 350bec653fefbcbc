"""Entry point of make lock and make lockrange: check the arguments, run the bench, report."""

import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ilfd import makeargs
from ilfd.tuning import NOMINAL_BAND

ROOT = Path(__file__).resolve().parent.parent
LOCKRANGE_PINS = "-10 -5 0 3"
POLL_S = 2.0


@dataclass(frozen=True)
class Product:
    divide: int
    config: str
    name: str
    outputs: tuple
    model: bool
    saved_prefix: str

    @property
    def quadrature(self):
        return len(self.outputs) > 1

    @property
    def argument(self):
        return "" if self.divide == 2 else f" DIVIDE={self.divide}"

    def lock_figures(self, output):
        suffix = f"_{output.lower()}" if output else ""
        return {"locked": f"locked{suffix}", "fout": f"fout{suffix}_ghz",
                "drift": f"drift{suffix}_deg", "swing": f"swing{suffix}_mvpd"}


# The variant's lockrange bench prints no model figures, because its model is not built
PRODUCTS = {
    2: Product(divide=2, config="signoff/ilfd.toml", name="ilfd", outputs=("",),
               model=True, saved_prefix=""),
    3: Product(divide=3, config="signoff/ilfd3.toml", name="ilfd3", outputs=("I", "Q"),
               model=False, saved_prefix="ilfd3_"),
}

_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
_PROGRESS = re.compile(r"^# (.*)$")
_ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$", re.MULTILINE)
_UNPRINTED = re.compile(r"no line '(\w+) = number' was printed")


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


def unbuilt_rows(name="ilfd"):
    """Rows of configuration name that the pending list gives as not built."""
    pending = ROOT / "signoff" / "pending"
    if not pending.is_file():
        return set()
    return set(re.findall(rf"^{re.escape(name)}:spec:(\S+)\s+not built\b", pending.read_text(),
                          re.MULTILINE))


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


def _bench(name, corner, environ, echo=print, elsewhere=frozenset(), product=PRODUCTS[2]):
    folder = ROOT / "build" / "signoff" / f"{product.name}.sim.{name}"
    log = folder / "spec" / name / corner / "command.log"

    # The last run's log goes first, so that only this run's lines are followed.
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", product.config, name, "--corner", corner]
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
    notes, failures = judge(process.returncode, report, unbuilt_rows(product.name), elsewhere)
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


def lockrange_names(pins, model=True):
    """Figure names that the lockrange bench prints for each power."""
    names = []
    for pin in pins:
        suffix = "" if pin == 0 else f"_{pin:+g}dbm".replace("+", "p").replace("-", "m")
        row = (pin, f"low_edge{suffix}_ghz", f"high_edge{suffix}_ghz", f"lockrange{suffix}_mhz")
        if model:
            row += (f"model_lockrange{suffix}_mhz", f"model_error{suffix}_pct")
        names.append(row)
    return names


def _each(product, figures, kind, form, shared=False):
    """One figure for each output, labelled where there are two."""
    values = [form.format(figures[product.lock_figures(output)[kind]])
              for output in product.outputs]
    if len(values) == 1 or (shared and len(set(values)) == 1):
        return values[0]
    return ", ".join(f"{output} {value}" for output, value in zip(product.outputs, values))


def lock_line(product, arguments, figures):
    """The verdict of make lock and its figures, in one line."""
    unlocked = [output for output in product.outputs
                if figures[product.lock_figures(output)["locked"]] != 1]
    if not product.quadrature:
        verdict = "no lock" if unlocked else "lock"
    elif unlocked:
        verdict = f"no lock ({' and '.join(unlocked)})"
    else:
        verdict = f"lock ({' and '.join(product.outputs)})"

    parts = [f"output {_each(product, figures, 'fout', '{:.5f} GHz', shared=True)}",
             f"drift {_each(product, figures, 'drift', '{:.2f} deg')}"]
    if product.quadrature:
        parts.append(f"quadrature error {figures['quadrature_error_deg']:.1f} deg")
    parts.append(f"swing {_each(product, figures, 'swing', '{:.0f} mV')}")
    return (f"{verdict}: {arguments.fin_hz / 1e9:.4f} GHz at {arguments.pin_dbm:+g} dBm, "
            f"{arguments.corner} corner, band {figures['band']:.0f}, "
            f"VTUNE {arguments.vtune_v:g} V: " + ", ".join(parts))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = makeargs.parse(argv)
    except makeargs.ArgumentError as error:
        print(error, file=sys.stderr)
        return 2
    product = PRODUCTS[arguments.divide]

    environ = dict(os.environ, ILFD_VTUNE=repr(arguments.vtune_v),
                   ILFD_BAND="" if arguments.band is None else str(arguments.band))
    if arguments.target == "lock":
        environ.update(ILFD_FIN=repr(arguments.fin_hz), ILFD_PIN=repr(arguments.pin_dbm))
        figures, failures, report, log = _bench("lock", arguments.corner, environ,
                                                echo=_flush_print, product=product)
        wanted = ["band"] + [key for output in product.outputs
                             for key in product.lock_figures(output).values()]
        if product.quadrature:
            wanted.append("quadrature_error_deg")
        failures += [f"the bench printed no {key}" for key in wanted if key not in figures]
        if failures:
            _failed("lock", arguments.corner, report, log, failures)
        print(lock_line(product, arguments, figures))
        return 0

    # One bench run a power, so that each stays within the bench's time-out
    pins = [float(pin) for pin in LOCKRANGE_PINS.split()]
    powers = ", ".join(f"{pin:+g}" for pin in pins)
    bracket = ", bracketed from the Adler model's prediction" if product.model else ""
    _flush_print(f"make lockrange: both lock edges at {powers} dBm, {arguments.corner} "
                 f"corner{bracket}, one run a power; a line follows each block and lock run")
    figures = {}
    every = lockrange_names(pins, product.model)
    for pin, *names in every:
        environ.update(ILFD_PINS=f"{pin:g}")
        # The rows read the 0 dBm figures, which only the 0 dBm run prints
        elsewhere = {key for other, *keys in every if other != pin for key in keys}
        found, failures, report, log = _bench("lockrange", arguments.corner, environ,
                                              echo=_flush_print, elsewhere=elsewhere,
                                              product=product)
        failures += [f"the bench printed no {key}" for key in ["ffree_ghz"] + names
                     if key not in found]
        if failures:
            _failed("lockrange", arguments.corner, report, log, failures)
        figures.update(found)

    band = NOMINAL_BAND if arguments.band is None else arguments.band
    saved = ROOT / "build" / "lockrange" / (f"{product.saved_prefix}{arguments.corner}"
                                            f"_band{band}_vtune{arguments.vtune_v:g}.txt")
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(f"# Written by make lockrange{product.argument} (ilfd.makelock): "
                     f"lockrange bench, {arguments.corner} corner, band {band}, "
                     f"VTUNE {arguments.vtune_v:g} V\n"
                     + "".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    print(f"lock edges at VTUNE {arguments.vtune_v:g} V, {arguments.corner} corner, "
          f"free-running {figures['ffree_ghz']:.4f} GHz")

    # table
    heads = [("PIN (dBm)", "g"), ("low (GHz)", ".4f"), ("high (GHz)", ".4f"),
             ("range (MHz)", ".0f")]
    if product.model:
        heads += [("model (MHz)", ".0f"), ("error (%)", ".1f")]
    widths = [10, 10, 11, 12, 12, 10]
    print(" ".join(f"{head:>{width}}" for (head, _), width in zip(heads, widths)))
    for pin, *names in every:
        values = [pin] + [figures[name] for name in names]
        print(" ".join(f"{value:>{width}{form}}"
                       for value, (_, form), width in zip(values, heads, widths)))
    print(f"figures in {saved.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
