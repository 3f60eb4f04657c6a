import numpy as np
import pytest

from measure import loop

DC_GAIN = 1000
POLE1 = 1e3
POLE2 = 1e6


def two_pole(f, sign=1):
    return sign * DC_GAIN / ((1 + 1j * f / POLE1) * (1 + 1j * f / POLE2))


def analytic_crossover():
    # |T| = 1 is a quadratic in f**2
    a = 1 / (POLE1 * POLE2) ** 2
    b = 1 / POLE1 ** 2 + 1 / POLE2 ** 2
    c = 1 - DC_GAIN ** 2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_two_pole_margin():
    f = np.logspace(0, 9, 181)
    crossover = analytic_crossover()
    phase_margin = 180 - np.degrees(np.arctan(crossover / POLE1) + np.arctan(crossover / POLE2))
    measured_margin, measured_crossover = loop.margin(f, two_pole(f))
    assert measured_margin == pytest.approx(phase_margin, abs=0.5)
    assert measured_crossover == pytest.approx(crossover, rel=1e-2)
    assert 50 < measured_margin < 55


def test_flipped_sign_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(ValueError, match="inversion"):
        loop.margin(f, two_pole(f, sign=-1))


def test_no_crossover_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(ValueError, match="never falls through 1"):
        loop.margin(f, two_pole(f) / (2 * DC_GAIN))


def test_double_injection_recovers_loop_gain():
    f = np.logspace(0, 9, 91)
    gain = two_pole(f)
    # ratio of source to load impedance at the injection point
    ratio = 0.2 * (1 + 1j * f / 1e5)
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    assert not np.allclose(tv, gain, rtol=1e-2)
    assert not np.allclose(ti, gain, rtol=1e-2)
    np.testing.assert_allclose(loop.double_injection(tv, ti), gain, rtol=1e-9)
