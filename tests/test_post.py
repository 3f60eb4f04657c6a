import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))
_spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

COMMON = 1.4
EDGES = {"bias_on": 1e-6, "casc_on": 2e-6, "ota_on": 3e-6}


def record(moves, final=COMMON):
    """Outputs at vocm with one move in each edge's window, then settled at final."""
    t = np.linspace(0, 9e-6, 9001)
    y = np.full_like(t, COMMON)
    y[t >= 4e-6] = final
    for when, size in moves:
        y[np.argmin(abs(t - when))] += size
    return t, y


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_each_edge_gets_its_own_move(first, second):
    t, y = record([(1.5e-6, first), (2.5e-6, second), (3.5e-6, 0.02)])
    found = post.edge_excursions(t, [y], EDGES, COMMON, 0.5e-6)
    assert found["bias_on"] == pytest.approx(abs(first))
    assert found["casc_on"] == pytest.approx(abs(second))
    assert found["ota_on"] == pytest.approx(0.02)


def test_worst_output_is_taken():
    t, quiet = record([(2.5e-6, 0.05)])
    _, loud = record([(2.5e-6, -0.2)])
    for outputs in ([quiet, loud], [loud, quiet]):
        assert post.edge_excursions(t, outputs, EDGES, COMMON, 0.5e-6)["casc_on"] == pytest.approx(0.2)


def test_move_toward_the_final_value_is_no_excursion():
    t, y = record([(3.5e-6, -0.5)], final=0.65)
    assert post.edge_excursions(t, [y], EDGES, COMMON, 0.5e-6)["ota_on"] == pytest.approx(0)


def test_window_before_the_first_sample_fails():
    t, y = record([])
    with pytest.raises(SystemExit):
        post.excursion(t, y, 10e-6, COMMON, 11e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_node_ranges_over_every_copy(order):
    t = np.linspace(0, 1e-6, 101)
    data = {"a": np.where(t < 0.2e-6, -5.0, 0.3), "b": np.where(t < 0.2e-6, 5.0, 0.9)}
    data["a"][60] = 0.1
    data["b"][70] = 1.2
    found = post.node_ranges(data, t, {"fold": list(order)}, 0.2e-6)
    assert found == {"fold_min_v": pytest.approx(0.1), "fold_max_v": pytest.approx(1.2)}


# gain change: an output stepping from 0.95 V to 0.575 V at 1 us
def gain_record(spike=0.0, tau=20e-9, start=0.95, final=0.575):
    t = np.linspace(0, 2e-6, 20001)
    after = t >= 1e-6
    y = np.full_like(t, start)
    y[after] = final + (start - final) * np.exp(-(t[after] - 1e-6) / tau)
    y[np.argmin(abs(t - 1.5e-6))] += spike
    return t, y


def test_gain_step_settles_as_an_exponential():
    t, y = gain_record()
    settling, size = post.gain_step(t, y, 1e-6)
    assert settling == pytest.approx(20e-9 * np.log(0.375 / 0.5e-3), rel=1e-2)
    assert size == pytest.approx(0)


@pytest.mark.parametrize("start, final, spike, expected", [
    (0.95, 0.575, -0.03, 0.03), (0.575, 0.95, 0.03, 0.03),
    (0.95, 0.575, 0.5, 0.125), (0.575, 0.95, -0.5, 0.125), (0.95, 0.575, 0.2, 0)])
def test_gain_step_excursion_beyond_either_end(start, final, spike, expected):
    t, y = gain_record(spike, start=start, final=final)
    assert post.gain_step(t, y, 1e-6)[1] == pytest.approx(expected, abs=1e-9)


def test_gain_step_that_never_settles_fails():
    t, y = gain_record(tau=2e-6)
    with pytest.raises(ValueError):
        post.gain_step(t, y, 1e-6)
