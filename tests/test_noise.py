import numpy as np
import pytest

from measure import noise


def log_grid(per_decade=10):
    return np.logspace(0, 9, 9 * per_decade + 1)


def test_white_noise():
    f = log_grid()
    density = np.full(f.size, 10e-9)
    expected = 10e-9 * np.sqrt(7e6 - 1.5e3)
    assert noise.integrate(f, density, 1.5e3, 7e6) == pytest.approx(expected, rel=5e-3)


def test_white_noise_on_grid_edges():
    f = log_grid()
    density = np.full(f.size, 4e-9)
    expected = 4e-9 * np.sqrt(1e8 - 1e3)
    assert noise.integrate(f, density, 1e3, 1e8) == pytest.approx(expected, rel=5e-3)


def test_flicker_noise():
    f = log_grid(per_decade=5)
    corner = 1e4
    density = 10e-9 * np.sqrt(corner / f)
    expected = 10e-9 * np.sqrt(corner * np.log(1e6 / 10))
    assert noise.integrate(f, density, 10, 1e6) == pytest.approx(expected, rel=5e-3)


def test_band_outside_data_fails():
    f = log_grid()
    density = np.full(f.size, 1e-9)
    with pytest.raises(ValueError, match="not inside"):
        noise.integrate(f, density, 0.1, 1e3)
    with pytest.raises(ValueError, match="not inside"):
        noise.integrate(f, density, 1e6, 1e3)


def test_zero_density_fails():
    f = log_grid()
    with pytest.raises(ValueError, match="positive"):
        noise.integrate(f, np.zeros(f.size), 1e3, 1e6)


def test_dynamic_range():
    assert noise.dynamic_range_db(1.0, 1e-3) == pytest.approx(60)
    assert noise.dynamic_range_db(0.5, 1e-5) == pytest.approx(93.9794, abs=1e-4)
    with pytest.raises(ValueError):
        noise.dynamic_range_db(1.0, 0.0)
