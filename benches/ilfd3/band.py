"""Band bench of the variant: calibrated band and VTUNE for three inputs, locked at 0 dBm."""

from benches import band
from ilfd import lock, spicerun, variant


def main():
    corner = spicerun.Corner()
    figures = band.calibrated_locks(corner, variant.VARIANT)
    for label, found in figures.items():
        for name in ("drift_i_deg", "drift_q_deg", "quadrature_error_deg", "imbalance_db",
                     "swing_i_mvpd", "swing_q_mvpd", "power_mw"):
            quantity, unit = name.rsplit("_", 1)
            print(f"{quantity}_{label}_{unit} = {found[name]:.6g}")
        print(f"drift_{label}_deg = {found['drift_deg']:.6g}")

    def worst(name, how):
        return lock.worst([found[name] for found in figures.values()], how)

    print(f"quadrature_error_deg = {worst('quadrature_error_deg', 'max'):.6g}")
    imbalance = lock.worst([abs(found["imbalance_db"]) for found in figures.values()], "max")
    print(f"imbalance_db = {imbalance:.6g}")
    print(f"vce_peak_v = {worst('vce_peak_v', 'max'):.6g}")
    print(f"swing_mvpd = {worst('swing_mvpd', 'min'):.6g}")


if __name__ == "__main__":
    spicerun.command("band", main)
