"""Sense bench: the variant free-running from three seeded imbalances, one of them with Q
leading, judged on the phase of Q against I once settled."""

import numpy as np

from ilfd import divider, lock, quadrature, spicerun, variant, waves

# The quadrature error read over 10 to 20 ns lies within 0.03 deg of that over 30 to
# 40 ns at every corner and start (sense bench), so the runs stop at 30 ns.
STOP_NS = 30.0
JUDGED_NS = 10.0

# Each start is a burst of differential current into each tank at the expected
# free-running frequency, far below the tanks' own noise, with Q's burst at the seed's
# phase against I's. The first start has Q leading by 90 degrees.
SEEDS = (1, 2, 3)
LEADING_DEG = 90.0
BURST_NS = 2.0
BURST_NA = (5.0, 20.0)


def starts():
    """(name, I amplitude in A, Q amplitude in A, Q's phase against I in degrees)."""
    found = []
    for index, seed in enumerate(SEEDS):
        draw = np.random.default_rng(seed)
        amplitude_i, amplitude_q = 1e-9 * draw.uniform(*BURST_NA, size=2)
        phase = LEADING_DEG if index == 0 else float(draw.uniform(-180.0, 180.0))
        found.append((f"sense_seed{seed}", float(amplitude_i), float(amplitude_q), phase))
    return found


def deck(corner, name, amplitude_i, amplitude_q, phase_deg):
    run = divider.Run(name, variant.DIVIDE * variant.VARIANT.f_guess_hz, 0.0, 0.6, 8, STOP_NS,
                      rf_on=False, circuit=variant.VARIANT)
    params = dict(run.params(), kick=0)
    omega = f"2*pi*{variant.VARIANT.f_guess_hz:.6g}*time"
    gate = f"(time < {BURST_NS:g}n ? 1 : 0)"
    elements = [
        f"Bstarti xdut.ci2 xdut.ci1 I = {amplitude_i:.4g}*sin({omega})*{gate}",
        f"Bstartq xdut.cq2 xdut.cq1 I = {amplitude_q:.4g}*sin({omega} + "
        f"{np.radians(phase_deg):.6f})*{gate}",
    ]
    outputs = " ".join(name for pair in variant.OUTPUTS.values() for name in pair)
    control = f"""
save {outputs}
tran 1p {STOP_NS:g}n 0 {variant.VARIANT.max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {outputs}
"""
    title = f"{name}: free-running from rest, Q's start {phase_deg:+.1f} deg against I's"
    return spicerun.deck_text(corner, title, params, control, elements,
                              top=variant.TOP, fixture=variant.FIXTURE)


def main():
    corner = spicerun.Corner()
    chosen = starts()
    jobs = [(corner.folder, name, deck(corner, name, *start), [f"{name}.dat"])
            for name, *start in chosen]
    errors = []
    for work, (name, _, _, phase) in zip(spicerun.run_all(jobs), chosen):
        wave = waves.read_wrdata(work / f"{name}.dat")
        time = wave["time"]
        quad = quadrature.measure_quadrature(time, variant.differential(wave, "i"),
                                  variant.differential(wave, "q"), window=JUDGED_NS * 1e-9,
                                  end=time[-1])
        label = name.removeprefix("sense_")
        print(f"start_phase_{label}_deg = {phase:.6g}")
        print(f"phase_q_{label}_deg = {quad.phase_deg:.6g}")
        print(f"quadrature_error_{label}_deg = {quad.quadrature_error_deg:.6g}")
        errors.append(quad.quadrature_error_deg)
    print(f"quadrature_error_deg = {lock.worst(errors, 'max'):.6g}")


if __name__ == "__main__":
    spicerun.command("sense", main)
