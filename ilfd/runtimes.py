"""Run time of each bench of one or more signoff runs, from their run folders.

    python3 -m ilfd.runtimes build/signoff/ilfd [build/signoff/ilfd3 ...]

A command bench's CPU time is the sum of its ngspice runs' own CPU time, which
spicerun writes beside each log. signoff runs a deck bench's ngspice itself, so a deck
run is charged its wall time, that of one single-threaded process. The wall time of a
run is from signoff's command line file to the end of its log, and is held against the
bench's time-out.
"""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ilfd import spicerun

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_MINUTES = 30.0


class FolderError(RuntimeError):
    pass


@dataclass
class Bench:
    label: str
    minutes: float
    runs: int = 0
    ngspice: int = 0
    cpu_s: float = 0.0
    longest_s: float = 0.0
    kind: str = ""


def timeouts(config):
    """Each bench's time-out in minutes, from the configuration."""
    try:
        table = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FolderError(f"{config}: {error}") from error
    return {bench["name"]: float(bench.get("minutes", DEFAULT_MINUTES))
            for bench in table.get("bench", [])}


def usage(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name] = float(value)
        except ValueError:
            raise FolderError(f"{path}: cannot read {line!r}") from None
    if "cpu_s" not in values:
        raise FolderError(f"{path}: no cpu_s")
    return values["cpu_s"]


def run_time(folder):
    """(kind, wall seconds, ngspice runs, CPU seconds) of one run folder."""
    for kind, log in (("command", "command.log"), ("deck", "run.log")):
        started = folder / f"{log}.cmd"
        if started.is_file():
            ended = folder / log
            if not ended.is_file():
                raise FolderError(f"{folder}: {log} is missing")
            wall = ended.stat().st_mtime - started.stat().st_mtime
            if kind == "deck":
                return kind, wall, 1, wall
            records = sorted(folder.glob(f"*/{spicerun.USAGE}"))
            return kind, wall, len(records), sum(usage(path) for path in records)
    return None


def benches(out, minutes, prefix=""):
    found = {}
    spec = out / "spec"
    for folder in sorted(spec.glob("*/*/")):
        timed = run_time(folder)
        if timed is None:
            continue
        name = folder.parent.name
        bench = found.setdefault(name, Bench(prefix + name, minutes.get(name, DEFAULT_MINUTES)))
        bench.kind, wall, count, cpu = timed
        bench.runs += 1
        bench.ngspice += count
        bench.cpu_s += cpu
        bench.longest_s = max(bench.longest_s, wall)
    return list(found.values())


def report(outs):
    rows = []
    for out in outs:
        out = Path(out)
        name = out.name.split(".")[0]
        config = ROOT / "signoff" / f"{name}.toml"
        minutes = timeouts(config)
        if not (out / "spec").is_dir():
            raise FolderError(f"{out}: no spec folder, so no bench ran there")
        rows += [(name, bench) for bench in benches(out, minutes)]
        for fault in sorted((out / "faults").glob("*/run")):
            rows += [(name, bench) for bench in
                     benches(fault, minutes, prefix=f"{fault.parent.name}: ")]
    return rows


def main(arguments):
    if not arguments:
        sys.exit("usage: python3 -m ilfd.runtimes RUN_FOLDER [RUN_FOLDER ...]")
    try:
        rows = report(arguments)
    except (FolderError, OSError) as error:
        sys.exit(f"runtimes: {error}")
    print("| Configuration | Bench | Runs | ngspice runs | CPU min | Longest run, min | "
          "Time-out, min |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for config, bench in rows:
        charged = "" if bench.kind == "command" else " (wall)"
        print(f"| {config} | {bench.label} | {bench.runs} | {bench.ngspice} | "
              f"{bench.cpu_s / 60:.1f}{charged} | {bench.longest_s / 60:.1f} | "
              f"{bench.minutes:g} |")
        total += bench.cpu_s
    print(f"ngspice CPU time of the benches: {total / 60:.1f} min")


if __name__ == "__main__":
    main(sys.argv[1:])
