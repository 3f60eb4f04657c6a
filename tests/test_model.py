import numpy as np
import pytest

from measure import spectrum
from model import bench, extract

F0 = 50e3
LIMIT_DB = 3


def sine_with_hd3(hd3_db, amplitude=1.5, periods=2, points=4000):
    t = np.linspace(0, periods / F0, points)
    third = amplitude * 10 ** (hd3_db / 20)
    return t, amplitude * np.sin(2 * np.pi * F0 * t) + third * np.sin(6 * np.pi * F0 * t + 0.3)


def thd(hd3_db):
    t, y = sine_with_hd3(hd3_db)
    return spectrum.thd_db(t, y, F0, periods=2)


# thd_delta_db against a transistor THD near the amplifier's own
def test_equal_thd_reads_zero():
    assert bench.thd_delta_db(thd(-108), thd(-108)) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("offset_db", [-10, 10])
def test_model_ten_db_off_fails_the_limit(offset_db):
    delta = bench.thd_delta_db(thd(-108 + offset_db), thd(-108))
    assert delta == pytest.approx(10, abs=0.1)
    assert delta > LIMIT_DB


def test_delta_is_symmetric():
    assert bench.thd_delta_db(thd(-100), thd(-104)) == pytest.approx(
        bench.thd_delta_db(thd(-104), thd(-100)))


def test_missing_thd_fails():
    with pytest.raises(ValueError):
        bench.thd_delta_db(float("nan"), -108)


# parameter fits on circuits with a known answer
def half_circuit(f, p, load_ohm=10e3, load_f=2e-12):
    s = 2j * np.pi * f
    y = extract.miller_admittance(s, p["cc"], p["rz"], p["cgd"])
    vid = np.ones_like(s)
    load = 1 / load_ohm + s * load_f
    # solve the two node equations for u and vo with a resistive-capacitive load
    a11 = p["g1"] + s * p["c1"] + y
    a12 = -y
    a21 = p["gm2"] - y
    a22 = p["go2"] + s * p["co"] + y + load
    drive = -p["gm1"] * vid / 2 / (1 + s / (2 * np.pi * p["fold_hz"]))
    det = a11 * a22 - a12 * a21
    u = drive * a22 / det
    vo = -a21 * drive / det
    return vid, u, vo, load * vo


PARAMETERS = dict(gm1=0.6e-3, g1=320e-9, c1=50e-15, fold_hz=450e6,
                  gm2=1.6e-3, go2=12e-6, co=5e-15, cc=1.8e-12, rz=860, cgd=37e-15)


def test_stages_are_recovered():
    f = np.logspace(3, 8, 51)
    vid, u, vo, current = half_circuit(f, PARAMETERS)
    _, u_cm, vo_cm, current_cm = half_circuit(f, PARAMETERS, 19e3, 2.1e-12)
    stage2, error2 = extract.fit_second_stage(f, [(u, vo, current), (u_cm, vo_cm, current_cm)])
    stage1, error1 = extract.fit_first_stage(f, vid, u, vo, stage2)
    for name, value in {**stage2, **stage1}.items():
        assert value == pytest.approx(PARAMETERS[name], rel=0.02), name
    assert error1 < 1e-3 and error2 < 1e-3


def test_nonlinearity_is_recovered_with_either_sign():
    u = np.linspace(-0.06, 0.06, 41)
    vo = 1.4 - 10 * u
    for a3 in (-5.0, 5.0):
        gm2, go2 = 1.6e-3, 12e-6
        current = -gm2 * (u + 1.0 * u ** 2 + a3 * u ** 3) - go2 * (vo - 1.4)
        curve, _ = extract.fit_nonlinearity(u, vo, current, go2, 1.4)
        assert curve["gm2"] == pytest.approx(gm2, rel=1e-6)
        assert curve["a3"] == pytest.approx(a3, rel=1e-4)
        assert curve["a2"] == pytest.approx(1.0, rel=1e-4)


def test_nonlinearity_needs_points():
    with pytest.raises(ValueError):
        extract.fit_nonlinearity([0.0, 0.01], [1.4, 1.3], [0.0, 1e-5], 0, 1.4)


def test_noise_terms_are_recovered():
    f = np.logspace(1, 6, 51)
    gain = 4.0
    network = np.full_like(f, 30e-9)
    white, flicker = 100e-18, 1e-12
    total = np.sqrt(network ** 2 + gain * (white + flicker / f))
    terms, _ = extract.fit_noise(f, total, network, np.full_like(f, gain))
    assert terms["noise_white"] == pytest.approx(white, rel=1e-6)
    assert terms["noise_flicker"] == pytest.approx(flicker, rel=1e-6)


def test_noise_below_the_network_fails():
    f = np.logspace(1, 6, 11)
    with pytest.raises(ValueError):
        extract.fit_noise(f, np.full_like(f, 1e-9), np.full_like(f, 2e-9), np.ones_like(f))


@pytest.mark.parametrize("direction", [1, -1])
def test_slew_rate_of_a_ramp(direction):
    t = np.linspace(0, 200e-9, 2001)
    rate = 50e6
    y = direction * np.clip((t - 50e-9) * rate, 0, 1.5)
    assert extract.slew_rate(t, y, 40e-9) == pytest.approx(rate, rel=1e-3)


def test_slew_rate_without_a_step_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        extract.slew_rate(t, np.zeros_like(t), 0)

