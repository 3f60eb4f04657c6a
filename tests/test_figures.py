import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
_spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)

COMMON = 1.4
EDGE = 1e-6


def wake_record(bump, dip, start=COMMON, final=COMMON):
    t = np.linspace(0, 9e-6, 901)
    y = np.where(t < 4.5e-6, start, final)
    y[300] += bump
    y[500] -= dip
    return t, y


def test_rise_above_the_span():
    t, y = wake_record(bump=0.3, dip=0.1)
    size, when, level = figures.excursion_peak(t, y, EDGE, COMMON)
    assert size == pytest.approx(0.3)
    assert when == pytest.approx(t[300])
    assert level == pytest.approx(COMMON + 0.3)


def test_fall_below_the_span():
    t, y = wake_record(bump=0.1, dip=0.4)
    size, when, level = figures.excursion_peak(t, y, EDGE, COMMON)
    assert size == pytest.approx(0.4)
    assert when == pytest.approx(t[500])
    assert level == pytest.approx(COMMON - 0.4)


def test_span_reaches_the_final_value():
    """An output that ends at 2.0 V and passes it by 0.2 V moves 0.2 V, not 0.8 V."""
    t, y = wake_record(bump=0.0, dip=0.0, final=2.0)
    y[600] = 2.2
    size, when, _ = figures.excursion_peak(t, y, EDGE, COMMON)
    assert size == pytest.approx(0.2)
    assert when == pytest.approx(t[600])


@pytest.mark.parametrize("bump, dip", [(0.3, 0.1), (0.1, 0.4), (0.0, 0.0)])
def test_size_agrees_with_post(bump, dip):
    t, y = wake_record(bump, dip)
    size, _, _ = figures.excursion_peak(t, y, EDGE, COMMON)
    assert size == figures.post.excursion(t, y, EDGE, COMMON)


def test_no_excursion_has_no_place():
    t, y = wake_record(bump=0.0, dip=0.0)
    assert figures.excursion_peak(t, y, EDGE, COMMON) == (0.0, None, None)


def test_edge_after_the_record_fails():
    t, y = wake_record(bump=0.3, dip=0.1)
    with pytest.raises(figures.FigureError, match="no samples"):
        figures.excursion_peak(t, y, 10e-6, COMMON)


def test_missing_values_fail():
    t, y = wake_record(bump=0.3, dip=0.1)
    y[400] = np.nan
    with pytest.raises(figures.FigureError, match="finite"):
        figures.excursion_peak(t, y, EDGE, COMMON)
    with pytest.raises(figures.FigureError):
        figures.excursion_peak(t, y[:-1], EDGE, COMMON)
