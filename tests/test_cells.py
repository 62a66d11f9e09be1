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


RAMP = (100e-9, 128e-9, 0.6, 1.2)
SLOPE = 0.6 / 28e-9


def ramp_case(skew=None):
    """Read values of 16 cells sampling the ramp 1 ns apart, each with its own gain and offset."""
    gains = np.linspace(0.995, 1.003, 16)
    offsets = np.linspace(0.06, 0.04, 16)
    instants = 102e-9 + 1e-9 * np.arange(16)
    if skew:
        instants[skew[0]] += skew[1]
    inputs = 0.6 + (instants - RAMP[0]) * SLOPE
    return instants, gains * inputs + offsets, gains, offsets


def test_ramp_instants_with_each_cell_line_removed():
    print("held rate: ramp read through 16 unequal cells")
    instants, values, gains, offsets = ramp_case()
    found = cells.ramp_instants(values, gains, offsets, RAMP)
    assert found == pytest.approx(instants, abs=1e-15)


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_skew_on_one_cell_moves_only_that_instant(skew):
    print(f"held rate: cell 7 sampled {skew * 1e12:+.0f} ps off")
    base = cells.ramp_instants(*ramp_case()[1:], RAMP)
    moved = cells.ramp_instants(*ramp_case((6, skew))[1:], RAMP)
    change = moved - base
    assert change[6] == pytest.approx(skew, rel=1e-6)
    assert np.all(np.abs(np.delete(change, 6)) < 1e-15)
    _, _, errors = cells.held_rate(moved, base)
    assert np.sign(errors[6]) == np.sign(skew)
    assert errors[6] == pytest.approx(skew * (1 - 1 / 16 - 3 * (7 - 8.5) ** 2 / (16 * (16 ** 2 - 1) / 4)), rel=0.02)


@pytest.mark.parametrize("stretch", [1.01, 0.99])
def test_held_rate_ratio_in_both_directions(stretch):
    falls = 10e-9 + 1e-9 * np.arange(16)
    instants = 10.05e-9 + stretch * 1e-9 * np.arange(16)
    held, write, errors = cells.held_rate(instants, falls)
    assert write == pytest.approx(1e9)
    assert held / write == pytest.approx(1 / stretch)
    assert np.all(np.abs(errors) < 1e-15)


def test_held_rate_refuses_reversed_order():
    falls = 10e-9 + 1e-9 * np.arange(16)
    with pytest.raises(MeasureError):
        cells.held_rate(falls[::-1], falls)
    with pytest.raises(MeasureError):
        cells.held_rate(falls, falls[::-1])


def test_ramp_value_outside_the_ramp_fails():
    instants, values, gains, offsets = ramp_case()
    values[15] = 1.5
    with pytest.raises(MeasureError):
        cells.ramp_instants(values, gains, offsets, RAMP)
    values[15] = np.nan
    with pytest.raises(MeasureError):
        cells.ramp_instants(values, gains, offsets, RAMP)
    with pytest.raises(MeasureError):
        cells.ramp_instants(values[:15], gains, offsets, RAMP)


def test_lines_give_gain_and_offset():
    _, _, gains, offsets = ramp_case()
    found_gains, found_offsets = cells.lines(LEVELS, np.outer(LEVELS, gains) + offsets)
    assert found_gains == pytest.approx(gains)
    assert found_offsets == pytest.approx(offsets)
    with pytest.raises(MeasureError):
        cells.lines(LEVELS, np.zeros((5, 15)))


def test_line_falls_after_the_ramp_start():
    time = np.linspace(0, 40e-9, 4001)
    lines = [np.where((time > 5e-9) & (time < 6e-9 + i * 0.5e-9), 1.8, 0.0) for i in range(16)]
    lines = [line + np.where((time > 20e-9) & (time < 24e-9 + i * 1e-9), 1.8, 0.0) for i, line in enumerate(lines)]
    falls = cells.line_falls(time, lines, 1.8, 15e-9)
    assert falls == pytest.approx(24e-9 + 1e-9 * np.arange(16), abs=2e-11)
    with pytest.raises(MeasureError):
        cells.line_falls(time, lines, 1.8, 35e-9)
