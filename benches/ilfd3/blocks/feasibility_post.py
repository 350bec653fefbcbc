"""Lock and swing figures of one feasibility run, against one third of the input."""

import os
from pathlib import Path

from ilfd import lock, waves

wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "feasibility.dat")
time = wave["time"]
fin = float(wave["v(fin)"][0])
vdiff = wave["v(c1)"] - wave["v(c2)"]

# measure_lock judges against half of its f_in, so it is given 2 f_in / 3
judged = lock.measure_lock(time, vdiff, 2 * fin / 3)
before = lock.measure_lock(time, vdiff, 2 * fin / 3, end=time[-1] - lock.JUDGED_WINDOW_S)

late = time >= time[-1] - lock.JUDGED_WINDOW_S
vce = (wave["v(c1)"] - wave["v(e)"])[late]
base = wave["v(bi1)"][late]
supply = -wave["vdd#branch"][late].mean()

figures = {
    "drift_deg": judged.drift_deg,
    "drift_before_deg": before.drift_deg,
    "f_out_ghz": judged.f_out_hz / 1e9,
    "swing_mvpd": judged.swing_mvpd,
    "vce_pk": float(vce.max()),
    "qi1_base_amp_mv": 1e3 * float(base.max() - base.min()) / 2,
    "qi1_base_mean_v": float(base.mean()),
    "offset_mv": 1e3 * float((wave["v(b1)"][late] - wave["v(off)"][late]).mean()),
    "supply_ma": 1e3 * supply,
}
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
