"""Plots of the model's predictions: lock range against power, and the phase-noise estimate."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import predict  # noqa: E402


def lock_range(table, path, title, measured=None, dpi=80):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for vtune in predict.VTUNES_V:
        powers = list(predict.POWERS_DBM)
        axes.plot(powers, [table[(pin, vtune)] / 1e6 for pin in powers], marker="o",
                  markersize=3, label=f"model, VTUNE {vtune:g} V")
    if measured:
        powers = sorted(measured)
        axes.plot(powers, [measured[pin] / 1e6 for pin in powers], "k^", label="transistors (lockrange bench), VTUNE 0.6 V")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("input lock range (MHz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)


def phase_noise(curves, path, title, dpi=80):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    offsets = curves["offset_hz"]
    axes.semilogx(offsets, curves["reference_dbc"] - 6.02, "--", label="reference / 2 (assumed)")
    axes.semilogx(offsets, curves["free_dbc"], ":", label="free-running, Leeson")
    axes.semilogx(offsets, curves["locked_dbc"], label="locked")
    axes.set_xlabel("offset from 5 GHz carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz), estimate")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
