import numpy as np
import pytest

from measure import spectrum

F0 = 1e6
PERIODS = 8


def uniform_time(points_per_period=100, record_periods=12):
    return np.linspace(0, record_periods / F0, record_periods * points_per_period + 1)


def ngspice_like_time(record_periods=12):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.3, 1.7, record_periods * 120) / (120 * F0)
    return np.concatenate(([0], np.cumsum(steps)))


def tone(t, level_db=-60, order=3, amplitude=0.8, offset=0.1):
    phase = 2 * np.pi * F0 * t
    return (offset + amplitude * np.sin(phase + 0.3)
            + amplitude * 10 ** (level_db / 20) * np.sin(order * phase + 1.1))


@pytest.mark.parametrize("time", [uniform_time, ngspice_like_time])
def test_third_harmonic(time):
    t = time()
    y = tone(t)
    assert spectrum.hd3_db(t, y, F0, PERIODS) == pytest.approx(-60, abs=0.1)
    assert spectrum.thd_db(t, y, F0, PERIODS) == pytest.approx(-60, abs=0.1)
    assert spectrum.hd2_db(t, y, F0, PERIODS) < -100


def test_second_harmonic():
    t = ngspice_like_time()
    y = tone(t, level_db=-50, order=2)
    assert spectrum.hd2_db(t, y, F0, PERIODS) == pytest.approx(-50, abs=0.1)
    assert spectrum.hd3_db(t, y, F0, PERIODS) < -100


def test_harmonic_amplitudes():
    t = uniform_time()
    amplitudes = spectrum.harmonics(t, tone(t), F0, PERIODS, count=5)
    assert amplitudes.shape == (5,)
    assert amplitudes[0] == pytest.approx(0.8, rel=1e-4)
    assert amplitudes[2] == pytest.approx(0.8e-3, rel=1e-2)


def test_inverting_unity_gain():
    t = ngspice_like_time()
    x = tone(t)
    y = -tone(t, level_db=-70, order=2, offset=-0.2)
    gain = spectrum.gain_at(t, x, y, F0, PERIODS)
    assert gain.real == pytest.approx(-1, rel=1e-3)
    assert abs(gain.imag) < 1e-3


def test_gain_keeps_phase():
    t = uniform_time()
    x = np.sin(2 * np.pi * F0 * t)
    y = 0.5 * np.cos(2 * np.pi * F0 * t)
    assert spectrum.gain_at(t, x, y, F0, PERIODS) == pytest.approx(0.5j, abs=1e-4)


def test_short_record_fails():
    t = uniform_time(record_periods=4)
    with pytest.raises(ValueError, match="shorter"):
        spectrum.thd_db(t, tone(t), F0, PERIODS)


def test_fractional_periods_fail():
    t = uniform_time()
    with pytest.raises(ValueError, match="whole number"):
        spectrum.thd_db(t, tone(t), F0, 2.5)
