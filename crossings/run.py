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
    printed = result.stdout + result.stderr

    # signoff sim empties its folder at every start, so each run is kept here
    kept = keep(folder, OUTPUT / corner, bench, printed)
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


def kept_results():
    results = {}
    for corner in CORNERS:
        for bench in BENCHES:
            log = OUTPUT / corner / f"{bench}.log"
            if log.is_file():
                results[(bench, corner)] = figures_of(log.read_text(errors="replace"))
    return results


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

    for corner in corners:
        for bench in args.benches:
            try:
                figures = run(bench, corner)
            except BenchFailed as error:
                print(f"make crossings: {error}", file=sys.stderr)
                return 1
            print(f"{corner} {bench}: "
                  + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()), flush=True)

    # The table reads every kept log, so a bench rerun alone after a failure still
    # leaves the other benches' figures in it.
    rows = table(kept_results(), CORNERS)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["figure"] + list(CORNERS))
        writer.writerows(rows)
    width = max(len(row[0]) for row in rows) if rows else 10
    print()
    print(f"{'figure':<{width}} " + " ".join(f"{corner:>18}" for corner in CORNERS))
    for row in rows:
        print(f"{row[0]:<{width}} " + " ".join(f"{value:>18}" for value in row[1:]))
    print(f"figures in {OUTPUT.relative_to(ROOT)}/figures.csv, logs beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
