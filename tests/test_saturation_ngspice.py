import os
from pathlib import Path

import numpy as np
import pytest

from ilfd import divider, spicerun, waves

FREQUENCY_HZ = 5e9
VBE_V = 0.8
SWING_V = 0.03


def fast_header(folder):
    """The kit's fast HBT models at 85 C. A missing kit fails the test rather than skipping it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (models / "cornerHBT.lib").is_file(), f"no kit models in {models}"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerHBT.lib hbt_bcs\n.temp 85\n")
    return header


def device_deck(header, vbc):
    # The collector follows the base at a fixed Vbc, and zero-volt sources read the base
    # and collector currents.
    return f"""one npn13G2 with its base swinging and its collector {vbc} V below the base
.include "{header}"
Vb bsrc 0 sin({VBE_V} {SWING_V} {FREQUENCY_HZ:g})
Vib bsrc b 0
Vbc bsrc cs {vbc}
Vic cs c 0
XQ c b 0 0 npn13G2 Nx={divider.PAIR_NX} $ one of the pair's devices
.control
set num_threads=1
save vib#branch vic#branch v(b) v(c)
tran 1p 1n 0 1p
set wr_singlescale
set wr_vecnames
wrdata device.dat vib#branch vic#branch v(b) v(c)
.endc
.end
"""


def saturation_at(folder, vbc):
    """ib_saturation_pct of one device, read as the band benches read a pair."""
    header = fast_header(folder)
    work = spicerun.run(folder, f"device_{vbc:g}", device_deck(header, vbc), ["device.dat"])
    wave = waves.read_wrdata(work / "device.dat")
    time = wave["time"]
    collector = divider.mean_after(time, wave["vic#branch"], 0.0)
    base = divider.mean_after(time, wave["vib#branch"], 0.0)
    vce = float(np.mean(wave["v(c)"]))
    weights = divider.vbe_weights(time, [wave["v(b)"]], devices=1)
    work = spicerun.run(folder, f"beta_{vbc:g}",
                        divider.beta_deck(header, [(collector, vce)], divider.PAIR_NX),
                        ["beta.dat", "active.dat"])
    active = divider.read_sweep(work / "active.dat")
    forward = divider.active_base_current(active, weights, collector)
    return divider.saturation_pct(base, forward)


def test_forward_base_collector_junction_reads_large_saturation(tmp_path):
    assert saturation_at(tmp_path, 0.7) > 100


def test_zero_vbc_reads_forward_active(tmp_path):
    assert saturation_at(tmp_path, 0.0) == pytest.approx(0.0, abs=1.0)
