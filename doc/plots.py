"""Datasheet curves from one sign-off run: tuning curves at the three corners and a locked output.

    python3 doc/plots.py [RUN_FOLDER]      (default build/signoff/ilfd)

Writes doc/plots/tuning.png and doc/plots/locked_output.png. The PNGs are generated
files, committed with this script.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfd import waves  # noqa: E402

OUT = Path(__file__).resolve().parent / "plots"
CORNERS = ("slow", "typical", "fast")
SHOWN_NS = 1.0


def curves(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    by_band = {}
    with path.open() as table:
        for row in csv.DictReader(table):
            by_band.setdefault(int(row["band"]), []).append(
                (float(row["vtune_v"]), float(row["ffree_ghz"])))
    # bands surveyed at one VTUNE only are not curves
    return {band: sorted(points) for band, points in by_band.items() if len(points) > 1}


def tuning(run, source):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for colour, corner in zip(("tab:blue", "tab:green", "tab:red"), CORNERS):
        for number, (band, points) in enumerate(sorted(curves(run / "spec/band" / corner /
                                                             "curves.csv").items())):
            axes.plot([v for v, _ in points], [f for _, f in points], color=colour, marker="o",
                      markersize=3, label=corner if number == 0 else None)
            axes.annotate(f"{band}", (points[-1][0], points[-1][1]), fontsize=6,
                          xytext=(3, 0), textcoords="offset points")
    axes.axhspan(4.9, 5.15, color="0.9", zorder=0, label="output band")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("free-running output (GHz)")
    axes.set_title(f"Tuning curves of the bands the calibration picks\n{source}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png", dpi=80)
    plt.close(figure)


def locked_output(run, source):
    path = run / "spec/function/typical/function.dat"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    wave = waves.read_wrdata(path)
    time = wave["time"]
    keep = time >= time[-1] - SHOWN_NS * 1e-9
    shown = (time[keep] - time[keep][0]) * 1e12
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    axes.plot(shown, 1e3 * (wave["v(outp)"][keep] - wave["v(outn)"][keep]),
              label="OUTP - OUTN")
    axes.plot(shown, 1e3 * (wave["v(xdut.c1)"][keep] - wave["v(xdut.c2)"][keep]),
              label="C1 - C2 (tank)")
    axes.set_xlabel("time in the last ns of the run (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"Locked at 10.05 GHz, 0 dBm, VTUNE 0.6 V, band 8\n{source}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / "locked_output.png", dpi=80)
    plt.close(figure)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilfd")
    OUT.mkdir(exist_ok=True)
    tuning(run, "band bench, signoff run, all four blocks extracted")
    locked_output(run, "function bench, typical, signoff run, all four blocks extracted")
    print(f"plots in {OUT}")


if __name__ == "__main__":
    main()
