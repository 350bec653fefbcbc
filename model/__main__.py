"""make model: the model bench's parameters as a table of lock ranges, and its plots.

    python3 -m model RUN_FOLDER CORNER [--doc DIR]
"""

import argparse
import math
import re
import sys
from pathlib import Path

from model import predict
from model.adler import ModelError


def transistors(path):
    """Lock range in Hz at each power from the figures that make lockrange saves."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from error
    measured = {}
    for pin in predict.POWERS_DBM:
        suffix = "" if pin == 0 else f"_{predict.power_tag(pin)}"
        found = re.findall(rf"^lockrange{suffix}_mhz = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{path}: {len(found)} lines give lockrange{suffix}_mhz")
        measured[pin] = float(found[0]) * 1e6
        if not math.isfinite(measured[pin]):
            raise ModelError(f"{path}: lockrange{suffix}_mhz is {found[0]}")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("folder", type=Path, help="the model bench's run folder")
    parser.add_argument("corner")
    parser.add_argument("--doc", type=Path, help="also write small PNGs here")
    parser.add_argument("--transistors", type=Path,
                        help="figures of make lockrange (VTUNE 0.6 V) whose lock ranges are drawn too")
    arguments = parser.parse_args(argv)

    try:
        figures = predict.read(arguments.folder / "model.txt")
        table = predict.lock_ranges(figures)
        measured = transistors(arguments.transistors) if arguments.transistors else None
    except ModelError as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1

    tag = predict.vtune_tag(predict.NOMINAL_VTUNE_V)
    source = f"model bench, {arguments.corner} corner, all four blocks extracted"
    print(f"Adler model, band 8, {arguments.corner} corner: f0 {figures[f'f0_{tag}_hz'] / 1e9:.4f} GHz "
          f"and Q {figures[f'q_{tag}']:.2f} at VTUNE 0.6 V, tail gm {figures['gm_s'] * 1e3:.2f} mS")
    print("input lock range (MHz), model")
    print(f"{'PIN (dBm)':>10} {'K':>7}" + "".join(f"{f'{v:g} V':>9}" for v in predict.VTUNES_V))
    for pin in predict.POWERS_DBM:
        k = figures[f"k_{predict.power_tag(pin)}"]
        print(f"{pin:>10g} {k:>7.3f}" + "".join(f"{table[(pin, v)] / 1e6:>9.1f}"
                                                  for v in predict.VTUNES_V))

    nominal = table[(predict.NOMINAL_POWER_DBM, predict.NOMINAL_VTUNE_V)]
    curves = predict.phase_noise(figures, nominal)
    print("locked phase noise at 0 dBm, VTUNE 0.6 V (estimate: Leeson with F from .noise, "
          "and an assumed reference)")
    for offset in predict.NOISE_OFFSETS_HZ:
        index = int(abs(curves["offset_hz"] - offset).argmin())
        print(f"  {offset / 1e6:g} MHz: free-running {curves['free_dbc'][index]:.1f} dBc/Hz, "
              f"locked {curves['locked_dbc'][index]:.1f} dBc/Hz")

    from model import plot

    targets = [arguments.folder] + ([arguments.doc] if arguments.doc else [])
    for target in targets:
        target.mkdir(parents=True, exist_ok=True)
        plot.lock_range(table, target / "model_lockrange.png",
                        f"Adler model, band 8\n{source}", measured)
        plot.phase_noise(curves, target / "model_phase_noise.png",
                         f"Estimate, 0 dBm, VTUNE 0.6 V\n{source}")
        print(f"plots in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
