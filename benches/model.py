"""Model bench: the Adler model's parameters from block runs, and its predictions."""

import sys

import numpy as np

from ilfd import spicerun, tuning
from model import blocks, parameters, predict


def main():
    corner = spicerun.Corner()
    band = tuning.NOMINAL_BAND
    figures, _ = blocks.measure(corner, band, predict.POWERS_DBM, predict.VTUNES_V,
                                predict.NOMINAL_VTUNE_V)
    parameters.write_results(corner.folder / "model.txt", figures)

    table = predict.lock_ranges(figures)
    nominal = (predict.NOMINAL_POWER_DBM, predict.NOMINAL_VTUNE_V)
    tag = predict.vtune_tag(predict.NOMINAL_VTUNE_V)
    print(f"model_lockrange_mhz = {table[nominal] / 1e6:.6g}")
    print(f"f0_ghz = {figures[f'f0_{tag}_hz'] / 1e9:.6g}")
    print(f"q_loaded = {figures[f'q_{tag}']:.6g}")
    print(f"rp_ohm = {figures[f'rp_{tag}_ohm']:.6g}")
    print(f"k_0dbm = {figures['k_0dbm']:.6g}")
    print(f"noise_factor = {figures[f'noise_factor_{tag}']:.6g}")
    print(f"gm_ms = {figures['gm_s'] * 1e3:.6g}")
    for pin in predict.POWERS_DBM:
        ptag = predict.power_tag(pin)
        if pin != predict.NOMINAL_POWER_DBM:
            print(f"k_{ptag} = {figures[f'k_{ptag}']:.6g}")
        for vtune in predict.VTUNES_V:
            print(f"model_lockrange_{ptag}_{predict.vtune_tag(vtune)}_mhz = "
                  f"{table[(pin, vtune)] / 1e6:.6g}")

    noise = predict.phase_noise(figures, table[nominal])
    print("# phase noise below is an estimate: .noise on the open-loop tank, Leeson, and an "
          "assumed reference", file=sys.stderr)
    for offset in predict.NOISE_OFFSETS_HZ:
        locked = float(np.interp(offset, noise["offset_hz"], noise["locked_dbc"]))
        free = float(np.interp(offset, noise["offset_hz"], noise["free_dbc"]))
        label = f"{offset / 1e6:g}mhz".replace(".", "p")
        print(f"pn_free_{label}_dbc_estimate = {free:.4g}")
        print(f"pn_locked_{label}_dbc_estimate = {locked:.4g}")


if __name__ == "__main__":
    spicerun.command("model", main)
