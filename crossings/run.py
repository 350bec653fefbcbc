"""Runs the crossing benches with signoff sim, one bench at one crossing at a time."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
NAME = "crossings"
CORNERS = ("slow_cold_high", "fast_hot_low", "slow_passives_fast", "fast_passives_slow")
BENCHES = ("bias", "inbuf", "outbuf", "core", "startup", "lock")
COMMANDS = ("lock",)
OUTPUT = ROOT / "build" / "crossings"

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


def run_folder(bench, corner):
    return ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec" / bench / corner


def run(bench, corner):
    environ = dict(os.environ)
    if bench == "lock":
        environ.update(LOCK_ENVIRON)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    folder = run_folder(bench, corner)
    log = folder / ("command.log" if bench in COMMANDS else "run.log")
    if result.returncode != 0 or not log.is_file():
        raise BenchFailed(f"{bench} at {corner}: signoff sim exited {result.returncode}\n"
                          + result.stdout + result.stderr)

    # signoff sim empties its folder at every start, so each log is kept here
    kept = OUTPUT / corner
    kept.mkdir(parents=True, exist_ok=True)
    shutil.copy(log, kept / f"{bench}.log")
    return figures_of(log.read_text(errors="replace"))


def table(results, corners):
    rows = []
    for bench in BENCHES:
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
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corner", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    unknown = [name for name in args.benches if name not in BENCHES] + \
              [name for name in corners if name not in CORNERS]
    if unknown:
        print(f"make crossings: unknown bench or crossing {', '.join(unknown)}", file=sys.stderr)
        return 2

    results = {}
    for corner in corners:
        for bench in args.benches:
            try:
                figures = run(bench, corner)
            except BenchFailed as error:
                print(f"make crossings: {error}", file=sys.stderr)
                return 1
            results[(bench, corner)] = figures
            print(f"{corner} {bench}: "
                  + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()), flush=True)

    # every figure against every crossing
    rows = table(results, corners)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["figure"] + corners)
        writer.writerows(rows)
    width = max(len(row[0]) for row in rows) if rows else 10
    print()
    print(f"{'figure':<{width}} " + " ".join(f"{corner:>18}" for corner in corners))
    for row in rows:
        print(f"{row[0]:<{width}} " + " ".join(f"{value:>18}" for value in row[1:]))
    print(f"figures in {OUTPUT.relative_to(ROOT)}/figures.csv, logs beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
