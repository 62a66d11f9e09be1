# Offset and transfer measurement tests

import numpy as np
import pytest

import cells
from waves import MeasureError

LEVELS = np.array([0.6, 0.75, 0.9, 1.05, 1.2])


def test_offsets_remove_the_pedestal():
    values = 0.9 - 0.005 + np.tile([1e-3, -1e-3], 8)
    offset, pedestal, spread = cells.offsets(values, 0.9)
    assert pedestal == pytest.approx(-0.005)
    assert spread == pytest.approx(1e-3)
    assert offset[0] == pytest.approx(-0.004)


def test_offsets_need_sixteen():
    with pytest.raises(MeasureError):
        cells.offsets(np.zeros(15), 0.9)


def test_gain_and_straight_line():
    gains = np.linspace(0.99, 1.01, 16)
    values = np.outer(LEVELS, gains) - 0.01
    found, deviation = cells.transfer(LEVELS, values)
    assert found == pytest.approx(gains)
    assert deviation.max() < 1e-9


def test_bow_is_found_in_its_cell():
    values = np.outer(LEVELS, np.ones(16))
    bow = 1.8e-3 * (1 - ((LEVELS - 0.9) / 0.3) ** 2)
    values[:, 6] += bow
    _, deviation = cells.transfer(LEVELS, values)
    assert np.argmax(deviation) == 6
    assert 0.001 < deviation[6] < 0.003
    assert deviation[5] < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_unequal_gains_in_both_orders(order):
    gains = np.array([1.0] * 8 + [1.002] * 8)[::order]
    assert cells.spread_pct(gains) == pytest.approx(0.1, rel=1e-3)


def test_transfer_needs_levels():
    with pytest.raises(MeasureError):
        cells.transfer(LEVELS[:2], np.zeros((2, 16)))
    with pytest.raises(MeasureError):
        cells.transfer(LEVELS, np.zeros((5, 15)))


def test_small_cap_gain_and_sign():
    print("small cap: a cell that swings 0.6 V in the main channel and 0.594 V in the small one")
    small, main = cells.small_cap_gains([0.6, 0.9, 1.2], [0.65, 1.25], [0.65, 1.244])
    assert main == pytest.approx(1.0)
    assert small == pytest.approx(0.99)
    small, main = cells.small_cap_gains([0.6, 0.9, 1.2], [0.65, 1.244], [0.65, 1.25])
    assert small / main - 1 == pytest.approx(0.6 / 0.594 - 1)


def test_small_cap_needs_two_values():
    with pytest.raises(MeasureError):
        cells.small_cap_gains([0.6, 1.2], [0.65], [0.65, 1.25])
