import pytest

from isaro.worst import MAX_IS_WORSE, MIN_IS_WORSE, worst


@pytest.mark.parametrize("figures", [{"tt": 9.0, "slow": 6.5}, {"slow": 6.5, "tt": 9.0}])
def test_min_is_worse_both_orders(figures):
    assert worst(figures, MIN_IS_WORSE) == (6.5, "slow")


@pytest.mark.parametrize("figures", [{"fast": 18.0, "tt": 21.0}, {"tt": 21.0, "fast": 18.0}])
def test_max_is_worse_both_orders(figures):
    assert worst(figures, MAX_IS_WORSE) == (21.0, "tt")


def test_bad_input():
    with pytest.raises(ValueError):
        worst({}, MIN_IS_WORSE)
    with pytest.raises(ValueError):
        worst({"tt": float("nan"), "slow": 1.0}, MIN_IS_WORSE)
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "lowest")
