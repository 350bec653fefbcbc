"""Runs the crossing benches with signoff sim, one bench at one crossing at a time."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow_cold_high", "fast_hot_low", "slow_passives_fast", "fast_passives_slow")
OUTPUT = ROOT / "build" / "crossings"


@dataclass(frozen=True)
class Setup:
    """One product's crossing configuration, its benches and its output folder's name."""
    config: str
    name: str
    benches: tuple
    commands: tuple = ("lock",)


SETUPS = {
    2: Setup("crossings/crossings.toml", "crossings",
             ("bias", "inbuf", "outbuf", "core", "startup", "lock")),
    3: Setup("crossings/crossings3.toml", "crossings3",
             ("inbuf", "split", "half", "outbuf", "startup", "lock")),
}

# The lock takes its band and VTUNE from the free-running curves, as the band bench does.
LOCK_ENVIRON = {"ILFD_FIN": "10.05e9", "ILFD_PIN": "0", "ILFD_VTUNE": "", "ILFD_BAND": ""}

# Only the lines that a bench prints as a figure, not ngspice's own meas lines.
_FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


class BenchFailed(RuntimeError):
    pass


def figures_of(text):
    figures = {}
    for name, value in _FIGURE.findall(text):
        figures[name] = float(value)
    return figures


def output_of(setup):
    return OUTPUT.with_name(setup.name)


def run_folder(setup, bench, corner):
    return ROOT / "build" / "signoff" / f"{setup.name}.sim.{bench}" / "spec" / bench / corner


def run(setup, bench, corner):
    environ = dict(os.environ)
    if bench == "lock":
        environ.update(LOCK_ENVIRON)
    command = ["signoff", "sim", setup.config, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    folder = run_folder(setup, bench, corner)
    log = folder / ("command.log" if bench in setup.commands else "run.log")
    printed = result.stdout + result.stderr

    # signoff sim empties its folder at every start, so each run is kept here
    kept = keep(folder, output_of(setup) / corner, bench, printed)
    if result.returncode != 0 or not log.is_file():
        raise BenchFailed(f"{bench} at {corner}: signoff sim exited {result.returncode}, "
                          f"logs in {kept.relative_to(ROOT)}\n" + printed)
    shutil.copy(log, kept.parent / f"{bench}.log")
    return figures_of(log.read_text(errors="replace"))


def keep(folder, corner_folder, bench, printed):
    """Copy a bench's run folder without its waveforms, beside what signoff sim printed."""
    kept = corner_folder / bench
    shutil.rmtree(kept, ignore_errors=True)
    (corner_folder / f"{bench}.log").unlink(missing_ok=True)
    if folder.is_dir():
        shutil.copytree(folder, kept, ignore=shutil.ignore_patterns("*.dat", "*.raw"))
    kept.mkdir(parents=True, exist_ok=True)
    (kept / "signoff.out").write_text(printed)
    return kept


def kept_results(setup):
    results = {}
    for corner in CORNERS:
        for bench in setup.benches:
            log = output_of(setup) / corner / f"{bench}.log"
            if log.is_file():
                results[(bench, corner)] = figures_of(log.read_text(errors="replace"))
    return results


def table(results, corners, benches):
    rows = []
    for bench in benches:
        names = []
        for corner in corners:
            for name in results.get((bench, corner), {}):
                if name not in names:
                    names.append(name)
        for name in names:
            values = [results.get((bench, corner), {}).get(name) for corner in corners]
            rows.append([f"{bench}.{name}"] + ["" if value is None else f"{value:.5g}"
                                               for value in values])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make crossings")
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--divide", type=int, choices=sorted(SETUPS), default=2)
    args = parser.parse_args(argv)
    setup = SETUPS[args.divide]
    benches = args.benches or list(setup.benches)
    corners = args.corner.split(",")
    unknown = [name for name in benches if name not in setup.benches] + \
              [name for name in corners if name not in CORNERS]
    if unknown:
        print(f"make crossings: unknown bench or crossing {', '.join(unknown)}", file=sys.stderr)
        return 2

    for corner in corners:
        for bench in benches:
            try:
                figures = run(setup, bench, corner)
            except BenchFailed as error:
                print(f"make crossings: {error}", file=sys.stderr)
                return 1
            print(f"{corner} {bench}: "
                  + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()), flush=True)

    # The table reads every kept log, so a bench rerun alone after a failure still
    # leaves the other benches' figures in it.
    output = output_of(setup)
    rows = table(kept_results(setup), CORNERS, setup.benches)
    output.mkdir(parents=True, exist_ok=True)
    with open(output / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["figure"] + list(CORNERS))
        writer.writerows(rows)
    width = max(len(row[0]) for row in rows) if rows else 10
    print()
    print(f"{'figure':<{width}} " + " ".join(f"{corner:>18}" for corner in CORNERS))
    for row in rows:
        print(f"{row[0]:<{width}} " + " ".join(f"{value:>18}" for value in row[1:]))
    print(f"figures in {output.relative_to(ROOT)}/figures.csv, logs beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
