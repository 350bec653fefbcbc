"""Lock range and locked phase noise from the measured parameters."""

import numpy as np

from model import adler, noise, parameters

POWERS_DBM = (-10.0, -5.0, 0.0, 3.0)
VTUNES_V = (0.0, 0.3, 0.6, 0.9, 1.2)
NOMINAL_POWER_DBM = 0.0
NOMINAL_VTUNE_V = 0.6
OFFSETS_HZ = np.logspace(4, 8, 41)
NOISE_OFFSETS_HZ = (1e5, 1e6, 1e7)


def power_tag(pin_dbm):
    return f"{pin_dbm:+g}dbm".replace("+", "p").replace("-", "m").replace(".", "d") \
        .replace("p0dbm", "0dbm")


def vtune_tag(vtune):
    return f"v{vtune:.1f}".replace(".", "p")


def parameter_names(powers=POWERS_DBM, vtunes=VTUNES_V):
    names = ["gm_s", "temperature_k"]
    for vtune in vtunes:
        tag = vtune_tag(vtune)
        names += [f"f0_{tag}_hz", f"q_{tag}", f"rp_{tag}_ohm", f"noise_factor_{tag}",
                  f"tank_{tag}_v"]
    for pin in powers:
        names += [f"k_{power_tag(pin)}", f"gate_{power_tag(pin)}_v", f"tail_{power_tag(pin)}_a"]
    return names


def read(path, powers=POWERS_DBM, vtunes=VTUNES_V):
    return parameters.read_results(path, parameter_names(powers, vtunes))


def lock_ranges(figures, powers=POWERS_DBM, vtunes=VTUNES_V, integrate=True):
    """Input lock range in Hz for each (power, VTUNE), from the phase equation.

    The normalised edge depends on K alone, so it is integrated once a power and scaled
    by each VTUNE's w0 / 2Q.
    """
    table = {}
    for pin in powers:
        k = figures[f"k_{power_tag(pin)}"]
        edge = adler.edge_integrated(k) if integrate else adler.edge_closed(k)
        for vtune in vtunes:
            tag = vtune_tag(vtune)
            table[(pin, vtune)] = adler.input_range(figures[f"f0_{tag}_hz"],
                                                    figures[f"q_{tag}"], edge)
    return table


def phase_noise(figures, lock_range_hz, vtune=NOMINAL_VTUNE_V, offsets=OFFSETS_HZ):
    """Reference, free-running and locked output phase noise (dBc/Hz), all estimates.

    The locked output tracks the reference up to the output's half lock range, a
    quarter of the input lock range.
    """
    tag = vtune_tag(vtune)
    f0 = figures[f"f0_{tag}_hz"]
    power = figures[f"tank_{tag}_v"] ** 2 / (2 * figures[f"rp_{tag}_ohm"])
    free = noise.leeson(offsets, f0, figures[f"q_{tag}"], figures[f"noise_factor_{tag}"],
                        power, figures["temperature_k"])
    reference = noise.reference(offsets)
    locked = noise.locked(offsets, reference, free, lock_range_hz / 4)
    return {"offset_hz": np.asarray(offsets), "reference_dbc": reference,
            "free_dbc": free, "locked_dbc": locked}
