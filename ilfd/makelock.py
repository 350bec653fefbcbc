"""Entry point of make lock and make lockrange: check the arguments, run the bench, report."""

import os
import re
import subprocess
import sys
from pathlib import Path

from ilfd import makeargs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ilfd.toml"
LOCKRANGE_PINS = "-10 -5 0 3"
_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def _bench(name, corner, environ):
    command = ["signoff", "sim", CONFIG, name, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    log = ROOT / "build" / "signoff" / f"ilfd.sim.{name}" / "spec" / name / corner / "command.log"
    text = log.read_text() if log.is_file() else ""
    figures = {key: float(value) for key, value in _FIGURE.findall(text)}
    if result.returncode != 0 or not figures:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"make {name}: the bench failed at {corner}; see {log}")
    return figures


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
        figures = _bench("lock", arguments.corner, environ)
        verdict = "lock" if figures["locked"] == 1 else "no lock"
        print(f"{verdict}: {arguments.fin_hz / 1e9:.4f} GHz at {arguments.pin_dbm:+g} dBm, "
              f"{arguments.corner} corner, band {figures['band']:.0f}, VTUNE {arguments.vtune_v:g} V: "
              f"output {figures['fout_ghz']:.5f} GHz, drift {figures['drift_deg']:.2f} deg, "
              f"swing {figures['swing_mvpd']:.0f} mV")
        return 0

    environ.update(ILFD_PINS=LOCKRANGE_PINS)
    figures = _bench("lockrange", arguments.corner, environ)
    print(f"lock edges at VTUNE {arguments.vtune_v:g} V, {arguments.corner} corner, "
          f"free-running {figures['ffree_ghz']:.4f} GHz")
    print(f"{'PIN (dBm)':>10} {'low (GHz)':>10} {'high (GHz)':>11} {'range (MHz)':>12}")
    for pin in LOCKRANGE_PINS.split():
        suffix = "" if float(pin) == 0 else f"_{float(pin):+g}dbm".replace("+", "p").replace("-", "m")
        print(f"{float(pin):>10g} {figures['low_edge' + suffix + '_ghz']:>10.4f} "
              f"{figures['high_edge' + suffix + '_ghz']:>11.4f} "
              f"{figures['lockrange' + suffix + '_mhz']:>12.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
