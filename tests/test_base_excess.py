import numpy as np
import pytest

from ilfd import divider
from ilfd.lock import MeasurementError
from ilfd.waves import WaveformError

STEP = 1e-12


def locked_wave(collector=1.8e-3, base=2.0e-6, vce=0.8, stop=40e-9):
    """Winding currents with a large 5 GHz ripple around known means, signed as ngspice
    gives them (negative for DC flowing from VCC into the pair)."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    ripple = np.sin(2 * np.pi * 5e9 * time)
    wave = {"time": time,
            "l.xdut.xt1.lpri#branch": -(collector / 2 + 2e-3 * ripple),
            "l.xdut.xt2.lpri#branch": -(collector / 2 - 2e-3 * ripple),
            "l.xdut.xt1.lsec#branch": -(base / 2 + 1e-3 * ripple),
            "l.xdut.xt2.lsec#branch": -(base / 2 - 1e-3 * ripple),
            "v(xdut.e)": 0.4 + 0.05 * np.sin(2 * np.pi * 10e9 * time)}
    wave["v(xdut.c1)"] = 0.4 + vce + 0.3 * ripple
    wave["v(xdut.c2)"] = 0.4 + vce - 0.3 * ripple
    wave["v(xdut.b1)"] = 1.2 - 0.12 * ripple
    wave["v(xdut.b2)"] = 1.2 + 0.12 * ripple
    return wave


def diode_sweep(beta=800.0, count=3):
    """A sweep of count devices with exp(Vbe) collector current and a known constant beta."""
    vbe = np.arange(0.5, 0.8, 0.001)
    collector = 1e-16 * np.exp(vbe / 0.02585)
    sweep = {"v-sweep": vbe}
    for index in range(count):
        sweep[f"vc{index}#branch"] = -collector
        sweep[f"vb{index}#branch"] = collector / beta
    return sweep


# known answers

def test_excess_of_ten_percent():
    assert divider.base_excess_pct(1.1e-6, 1e-3, 1000.0) == pytest.approx(10.0, abs=1e-9)


def test_doubled_base_current_reads_a_hundred_and_twenty_percent():
    assert divider.base_excess_pct(2.2e-6, 1e-3, 1000.0) == pytest.approx(120.0, abs=1e-9)


def test_base_current_below_ic_over_beta_reads_negative():
    assert divider.base_excess_pct(0.95e-6, 1e-3, 1000.0) == pytest.approx(-5.0, abs=1e-9)


def test_pair_currents_are_the_winding_means():
    pair = divider.pair_currents(locked_wave(), 20e-9)
    assert pair["ic"] == pytest.approx(1.8e-3, rel=1e-3)
    assert pair["ib"] == pytest.approx(2.0e-6, rel=1e-2)
    assert pair["vce"] == pytest.approx(0.8, abs=1e-3)


def test_beta_is_read_at_the_collector_current():
    sweep = diode_sweep(beta=800.0)
    assert divider.beta_at(sweep, 1, 0.25e-3) == pytest.approx(800.0, rel=1e-6)


def test_beta_deck_has_one_pair_device_a_point_and_one_at_zero_vbc():
    text = divider.beta_deck("/corner/header.spice", [(0.25e-3, 0.8), (0.3e-3, 0.9)])
    assert text.count(f"npn13G2 Nx={divider.PAIR_NX}") == 3
    assert '.include "/corner/header.spice"' in text
    assert "Vc1 c1 0 0.9" in text


# swapped signs and missing or garbled inputs

def test_swapped_winding_sign_fails():
    wave = locked_wave()
    for name in divider.SECONDARIES:
        wave[name] = -wave[name]
    with pytest.raises(MeasurementError):
        divider.pair_currents(wave, 20e-9)


def test_missing_winding_fails():
    wave = locked_wave()
    del wave["l.xdut.xt2.lsec#branch"]
    with pytest.raises(KeyError):
        divider.pair_currents(wave, 20e-9)


@pytest.mark.parametrize("base, collector, beta", [
    (-1.1e-6, 1e-3, 1000.0), (1.1e-6, -1e-3, 1000.0), (1.1e-6, 1e-3, float("nan")),
    (None, 1e-3, 1000.0), (1.1e-6, 1e-3, 0.0)])
def test_bad_figures_fail(base, collector, beta):
    with pytest.raises(MeasurementError):
        divider.base_excess_pct(base, collector, beta)


def test_beta_sweep_with_swapped_sign_fails():
    sweep = diode_sweep()
    sweep["vb0#branch"] = -sweep["vb0#branch"]
    with pytest.raises(MeasurementError):
        divider.beta_at(sweep, 0, 0.25e-3)


def test_current_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        divider.beta_at(diode_sweep(), 0, 1.0)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "beta.dat"
    rows = [" v-sweep vc0#branch vb0#branch"]
    rows += [f" {0.5 + 0.01 * n:.3f} -1e-4 1e-7" for n in range(6)]
    rows[3] = " 0.520 nan 1e-7"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError):
        divider.read_sweep(path)


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "beta.dat"
    path.write_text(" v-sweep vc0#branch vb0#branch\n 0.5 -1e-4 1e-7\n 0.6 -1e-4\n")
    with pytest.raises(WaveformError):
        divider.read_sweep(path)


# forward-active reference

def active_sweep(law, beta=1000.0):
    start, stop, step = divider.ACTIVE_VBE_V
    vbe = np.arange(round((stop - start) / step) + 1) * step + start
    return {"v-sweep": vbe, "vca#branch": law(vbe), "vba#branch": law(vbe) / beta}


def diode(v):
    return 1e-16 * np.exp(v / 0.026)


def swinging_vbe():
    time = np.linspace(0.0, 20e-9, 20001)
    return time, 0.8 + 0.05 * np.sin(2 * np.pi * 5e9 * time)


def test_constant_vbe_weighs_one_grid_point_per_device():
    time = np.linspace(0.0, 20e-9, 2001)
    weights = divider.vbe_weights(time, [np.full_like(time, 0.8), np.full_like(time, 0.8)])
    assert weights.sum() == pytest.approx(divider.PAIR_DEVICES, rel=1e-12)
    assert weights[800] == pytest.approx(divider.PAIR_DEVICES, rel=1e-9)


def test_constant_beta_gives_the_collector_current_over_beta():
    time, vbe = swinging_vbe()
    weights = divider.vbe_weights(time, [vbe, vbe])
    collector = 1.8e-3
    base = divider.active_base_current(active_sweep(diode, beta=900.0), weights, collector)
    assert base == pytest.approx(collector / 900.0, rel=1e-6)


def test_beta_falling_with_current_weighs_the_peaks():
    time, vbe = swinging_vbe()
    weights = divider.vbe_weights(time, [vbe, vbe])
    law = lambda v: diode(v) * (1 + diode(v) / 2e-3) / 1000.0
    grid = active_sweep(diode)["v-sweep"]
    sweep = {"vca#branch": diode(grid), "vba#branch": law(grid)}
    collector = divider.PAIR_DEVICES * np.trapezoid(diode(vbe), time) / 20e-9
    base = divider.active_base_current(sweep, weights, collector)
    direct = divider.PAIR_DEVICES * np.trapezoid(law(vbe), time) / 20e-9
    assert base == pytest.approx(direct, rel=2e-3)
    assert base > collector / 1000.0 * 1.01


def test_heated_devices_read_as_a_shift_of_vbe():
    time, vbe = swinging_vbe()
    weights = divider.vbe_weights(time, [vbe, vbe])
    hot = divider.PAIR_DEVICES * np.trapezoid(diode(vbe + 0.004), time) / 20e-9
    base = divider.active_base_current(active_sweep(diode, beta=800.0), weights, hot)
    assert base == pytest.approx(hot / 800.0, rel=1e-6)


def test_saturation_reads_the_excess_over_forward_active():
    assert divider.saturation_pct(1.03e-6, 1e-6) == pytest.approx(3.0, abs=1e-9)


def test_vbe_beyond_the_sweep_fails():
    time = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(MeasurementError):
        divider.vbe_weights(time, [np.full_like(time, 1.25), np.full_like(time, 0.8)])


def test_reversed_forward_active_sweep_fails():
    time = np.linspace(0.0, 20e-9, 201)
    weights = divider.vbe_weights(time, [np.full_like(time, 0.8)] * 2)
    with pytest.raises(MeasurementError):
        divider.active_base_current(active_sweep(lambda v: -diode(v)), weights, 1e-3)


def test_collector_current_out_of_reach_fails():
    time = np.linspace(0.0, 20e-9, 201)
    weights = divider.vbe_weights(time, [np.full_like(time, 0.8)] * 2)
    with pytest.raises(MeasurementError):
        divider.active_base_current(active_sweep(diode), weights, 1.0)


def test_pair_currents_carry_the_vbe_weights():
    pair = divider.pair_currents(locked_wave(), 20e-9)
    assert pair["vbe_weights"].sum() == pytest.approx(divider.PAIR_DEVICES, rel=1e-9)


def test_beta_deck_sweeps_a_device_at_zero_vbc():
    text = divider.beta_deck("/corner/header.spice", [(0.25e-3, 0.8)])
    assert f"XQA ca ba 0 0 npn13G2 Nx={divider.PAIR_NX} selft=0" in text
    assert "wrdata active.dat vca#branch vba#branch" in text
