import pytest

from measure import worst


@pytest.mark.parametrize("values", [
    {"tt": 1.0, "ff": 3.0, "ss": 2.0},
    {"ss": 2.0, "ff": 3.0, "tt": 1.0},
])
def test_pick_either_order(values):
    assert worst.pick(values, "max") == ("ff", 3.0)
    assert worst.pick(values, "min") == ("tt", 1.0)


def test_pick_from_lists():
    values = {"hot": [1.0, 5.0], "cold": [4.0, 2.0], "room": 3.0}
    assert worst.pick(values, "max") == ("hot", 5.0)
    assert worst.pick(values, "min") == ("hot", 1.0)
    assert worst.pick({"cold": [4.0, 2.0], "room": 3.0}, "min") == ("cold", 2.0)


@pytest.mark.parametrize("values", [
    {},
    {"tt": 1.0, "ff": float("nan")},
    {"tt": 1.0, "ff": float("inf")},
    {"tt": 1.0, "ff": [2.0, float("nan")]},
    {"tt": 1.0, "ff": []},
    {"tt": 1.0, "ff": None},
])
def test_pick_refuses_bad_input(values):
    with pytest.raises(ValueError):
        worst.pick(values, "max")


def test_pick_refuses_unknown_sense():
    with pytest.raises(ValueError, match="sense"):
        worst.pick({"tt": 1.0}, "largest")
