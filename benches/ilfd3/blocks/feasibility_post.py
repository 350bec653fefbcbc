"""Lock, swing and drive figures of one feasibility run, against one third of the input."""

import os
from pathlib import Path

from ilfd import lock, waves

wave = waves.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "feasibility.dat")
time = wave["time"]
fin = float(wave["v(fin)"][0])
vdiff = wave["v(c1)"] - wave["v(c2)"]

judged = lock.measure_lock(time, vdiff, fin, divide=3)
before = lock.measure_lock(time, vdiff, fin, divide=3, end=time[-1] - lock.JUDGED_WINDOW_S)

late = time >= time[-1] - lock.JUDGED_WINDOW_S
t = time[late]
vce = (wave["v(c1)"] - wave["v(e)"])[late]
supply = -wave["vdd#branch"][late].mean()
source = -(wave["v(srcp)"] * wave["vinjp#branch"] + wave["v(srcn)"] * wave["vinjn#branch"])[late].mean()

figures = {
    "drift_deg": judged.drift_deg,
    "drift_before_deg": before.drift_deg,
    "f_out_ghz": judged.f_out_hz / 1e9,
    "swing_mvpd": judged.swing_mvpd,
    "vce_pk": float(vce.max()),
    "drive_source_mv": 1e3 * abs(waves.phasor(t, wave["v(injp)"][late], fin)),
    "drive_inj_mv": 1e3 * abs(waves.phasor(t, wave["v(inj1)"][late], fin)),
    "drive_base_mv": 1e3 * abs(waves.phasor(t, wave["v(b1)"][late], fin)),
    "inj_mean_v": float(wave["v(inj1)"][late].mean()),
    "base_f0_mv": 1e3 * abs(waves.phasor(t, wave["v(b1)"][late], fin / 3)),
    "supply_ma": 1e3 * supply,
    "source_uw": 1e6 * source,
}
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
