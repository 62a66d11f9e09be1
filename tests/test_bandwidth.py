# Array bandwidth and lag tests

import math

import numpy as np
import pytest

import bandwidth
from waves import MeasureError, Waves

STEP = 0.02
START = 2e-9


def ramp(time, start=START, rise=50e-12):
    return STEP * np.clip((time - start) / rise, 0, 1)


def first_order(time, source, tau):
    """Exact response of a single pole to a sampled source, by its own recursion."""
    out = np.zeros_like(source)
    for k in range(1, len(time)):
        a = math.exp(-(time[k] - time[k - 1]) / tau)
        out[k] = a * out[k - 1] + (1 - a) * 0.5 * (source[k] + source[k - 1])
    return out


def waves_with(taus, delay=0.0):
    time = np.arange(0, 9e-9, 1e-12)
    source = 0.9 + ramp(time)
    top = 0.9 + first_order(time, ramp(time), 50e-12)
    waves = {"time": time, "src": source, "vin": source - 0.001 * ramp(time) / STEP, "top": top,
             "i(vin_probe)": np.gradient(top, time) * 1e-12}
    for cell in range(1, 17):
        response = first_order(time, ramp(time - delay if cell == 1 else time), taus[cell - 1])
        waves[f"bottom{cell}"] = top - 0.9 - response + 0.6
    return Waves(waves)


def test_single_pole_lag_and_bandwidth():
    print("bandwidth: one pole of 100 ps behind the source")
    lags, bandwidths, _ = bandwidth.measure(waves_with([100e-12] * 16), STEP, START, 6e-9)
    assert lags == pytest.approx(100e-12, rel=0.02)
    assert bandwidths == pytest.approx(1 / (2 * math.pi * 100e-12), rel=0.02)


def test_extra_delay_moves_only_its_cell():
    print("bandwidth: cell 1 sampled 30 ps late")
    lags, _, _ = bandwidth.measure(waves_with([100e-12] * 16, delay=30e-12), STEP, START, 6e-9)
    assert lags[0] == pytest.approx(130e-12, rel=0.02)
    assert lags[1:] == pytest.approx(100e-12, rel=0.02)


def test_slow_cell_has_the_lowest_bandwidth():
    taus = [100e-12] * 16
    taus[6] = 200e-12
    _, bandwidths, _ = bandwidth.measure(waves_with(taus), STEP, START, 6e-9)
    assert np.argmin(bandwidths) == 6
    assert bandwidths[6] == pytest.approx(bandwidths[0] / 2, rel=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_in_both_orders(order):
    values = np.array([900e6, 800e6, 1000e6] + [1200e6] * 13)[::order]
    value, cell, level = bandwidth.worst_bandwidth({0.6: values + 1e6, 1.2: values})
    assert value == 800e6 and level == 1.2
    assert cell == (2 if order == 1 else 15)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    assert bandwidth.spread([80e-12, 95e-12, 90e-12][::order]) == pytest.approx(15e-12)


def test_switch_resistance_from_the_charge():
    time = np.arange(0, 2e-9, 1e-12)
    current = 1e-3 * np.exp(-time / 100e-12)
    top = np.zeros_like(time)
    vin = 20.0 * current
    grid, vin_window = bandwidth.window(time, vin, 0, 1.9e-9)
    _, top_window = bandwidth.window(time, top, 0, 1.9e-9)
    _, current_window = bandwidth.window(time, current, 0, 1.9e-9)
    assert bandwidth.switch_resistance(grid, vin_window + 1e-3 * 20, top_window, current_window + 1e-3) == pytest.approx(20, rel=0.02)


def test_missing_step_fails():
    waves = waves_with([100e-12] * 16)
    waves["bottom3"] = waves["top"] - 0.3
    with pytest.raises(MeasureError):
        bandwidth.measure(waves, STEP, START, 6e-9)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        bandwidth.measure(waves_with([100e-12] * 16), STEP, 8e-9, 6e-9)


def test_missing_vector_fails():
    waves = waves_with([100e-12] * 16)
    del waves["bottom16"]
    with pytest.raises(MeasureError):
        bandwidth.measure(waves, STEP, START, 6e-9)


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bandwidth.main()
    (tmp_path / "run.log").write_text("step_v = 0.02\nwindow_s = 7e-9\n")
    with pytest.raises(MeasureError):
        bandwidth.main()
    names = "step_v window_s level1_v step1_s level2_v step2_s level3_v step3_s".split()
    (tmp_path / "run.log").write_text("".join(f"{name} = 1e-9\n" for name in names))
    (tmp_path / "steps.txt").write_text("time v(src)\n0 0.6\nzero 0.6\n")
    with pytest.raises(MeasureError):
        bandwidth.main()
