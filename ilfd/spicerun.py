"""Writing and running ngspice decks of the whole divider inside a signoff run folder."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ilfd import gate

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "ilfd_top.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"

# Two ngspice processes at a time, one thread each.
WORKERS = 2

# CPU and wall time of each ngspice run, beside its log
USAGE = "usage.txt"

# ngspice reports most failures on a line of its own and still exits 0.
_FAILED = re.compile(r"^\s*(Error|ERROR)\b|timestep too small|Simulation interrupted|"
                     r"no such vector", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner and sample that signoff set for this command."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def deck_text(corner, title, params, control, elements=(), top=TOP, fixture=FIXTURE):
    """A deck of a whole divider in its fixture, with the given .param values and any
    further elements."""
    values = " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                      for name, value in params.items())
    return "\n".join([
        title,
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{top}"',
        f'.include "{fixture}"',
        f".param {values}",
        *elements,
        "",
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text, outputs=()):
    """Run one deck in folder/name/; return the log. Raise when ngspice failed."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    log_path = work / f"{name}.log"
    asked = time.monotonic()
    with open(log_path, "w") as stream:
        with gate.admitted():
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        started = time.monotonic()
        # wait4 rather than wait, for the CPU time of this ngspice alone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (work / USAGE).write_text(f"cpu_s = {usage.ru_utime + usage.ru_stime:.3f}\n"
                              f"wall_s = {time.monotonic() - started:.3f}\n"
                              f"waited_s = {started - asked:.3f}\n")
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {process.returncode}")
    failure = _FAILED.search(log)
    if failure:
        raise SimulationError(f"{deck}: {failure.group(0).strip()} (see {name}.log)")
    for output in outputs:
        if not (work / output).is_file():
            raise SimulationError(f"{deck}: wrote no {output}")
    return work


def run_all(jobs):
    """Run (folder, name, text, outputs) jobs, two at a time, in order of the list."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def command(name, main):
    """Run a command bench's main; a failed simulation or measurement exits 1 with one line."""
    gate.priority = gate.PRIORITIES.get(name, gate.LAST)
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
