import numpy as np
import pytest

from measure import settle

TAU = 2e-9
EDGE = 5e-9
STEP = 0.4


def step_response(rising=True, points=4401):
    t = np.linspace(0, EDGE + 25 * TAU, points)
    rise = STEP * -np.expm1(-np.clip(t - EDGE, 0, None) / TAU)
    return t, 0.3 + (rise if rising else STEP - rise)


@pytest.mark.parametrize("band", [STEP * 1e-2, STEP * 1e-3])
def test_settling_time_matches_exponential(band):
    t, y = step_response()
    expected = TAU * np.log(STEP / band)
    assert settle.settling_time(t, y, EDGE, band) == pytest.approx(expected, rel=1e-2)


def test_falling_edge_matches_rising():
    band = STEP * 1e-3
    rising = settle.settling_time(*step_response(True), EDGE, band)
    falling = settle.settling_time(*step_response(False), EDGE, band)
    assert falling == pytest.approx(rising, rel=1e-3)
    assert falling == pytest.approx(TAU * np.log(1e3), rel=1e-2)


def test_settling_with_given_final():
    t, y = step_response()
    band = STEP * 1e-2
    assert settle.settling_time(t, y, EDGE, band, final=0.3 + STEP) == pytest.approx(
        TAU * np.log(100), rel=1e-2)


def test_edge_outside_record_fails():
    t, y = step_response()
    with pytest.raises(ValueError, match="outside the record"):
        settle.settling_time(t, y, t[-1] + TAU, 1e-3)
    with pytest.raises(ValueError, match="outside the record"):
        settle.settling_time(t, y, -TAU, 1e-3)


def test_ramp_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="never settles"):
        settle.settling_time(t, t * 1e6, 0, 1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_time_constant(rising):
    t, y = step_response(rising)
    assert settle.time_constant(t, y, EDGE) == pytest.approx(TAU, rel=1e-3)


def test_time_constant_never_reached_fails():
    t, y = step_response()
    with pytest.raises(ValueError, match="never covers"):
        settle.time_constant(t, y, EDGE, final=0.3 + 3 * STEP)


@pytest.mark.parametrize("rising", [True, False])
def test_step_settling_time_gives_time_and_size(rising):
    band = STEP * 1e-3
    step = STEP if rising else -STEP
    time, size = settle.step_settling_time(*step_response(rising), EDGE, step, band)
    assert time == pytest.approx(TAU * np.log(1e3), rel=1e-2)
    assert size == pytest.approx(step, rel=1e-6)


@pytest.mark.parametrize("step", [-STEP, STEP * 0.85, STEP * 1.15])
def test_step_settling_time_of_the_wrong_step_fails(step):
    with pytest.raises(ValueError):
        settle.step_settling_time(*step_response(True), EDGE, step, STEP * 1e-3)
