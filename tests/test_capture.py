# Capture measurement tests

import math

import numpy as np
import pytest

import capture
from waves import MeasureError, read_wrdata

VDD = 1.8


def clock(time, first_rise=100e-9, period=100e-9, high=20e-9, pulses=17, edge=0.1e-9):
    """rd_clk with 17 pulses and 100 ps edges."""
    level = np.zeros_like(time)
    for n in range(pulses):
        rise = first_rise + n * period
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - high) / edge, 0, 1)
    return VDD * level


def staircase(time, values, first_fall=120e-9, period=100e-9):
    out = np.full_like(time, 0.6)
    for n, value in enumerate(values):
        out[(time >= first_fall + n * period + 10e-9)] = value
    return out


TIME = np.arange(0, 2000e-9, 0.05e-9)
VALUES = 0.9 + 0.25 * np.sin(2 * math.pi * 0.05 * np.arange(16) + 0.6)


def test_samples_follow_the_staircase():
    samples = capture.sample_out(TIME, staircase(TIME, VALUES), clock(TIME), VDD)
    assert samples == pytest.approx(VALUES, abs=1e-9)


def test_sampling_inside_the_next_reset_fails():
    with pytest.raises(MeasureError, match="next reset"):
        capture.sample_out(TIME, staircase(TIME, VALUES), clock(TIME), VDD, delay=85e-9)


def test_inverted_clock_fails():
    with pytest.raises(MeasureError):
        capture.sample_out(TIME, staircase(TIME, VALUES), VDD - clock(TIME), VDD)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError, match="fewer"):
        capture.sample_out(TIME, staircase(TIME, VALUES), clock(TIME, pulses=10), VDD)


def pulse(time, rise, width=70e-9, edge=0.1e-9):
    return VDD * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1))


@pytest.mark.parametrize("gaps", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)])
def test_smallest_gap_in_either_order(gaps):
    rst = clock(TIME, pulses=3)
    lines = [pulse(TIME, 120e-9 + gaps[0]), pulse(TIME, 220e-9 + gaps[1])]
    assert capture.smallest_gap(TIME, rst, lines, VDD) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_line_rising_during_reset_is_negative():
    rst = clock(TIME, pulses=3)
    assert capture.smallest_gap(TIME, rst, [pulse(TIME, 105e-9)], VDD) < 0


def test_pulse_count():
    lines = [pulse(TIME, 120e-9 + 100e-9 * n) for n in range(16)]
    assert capture.count_pulses(TIME, lines, VDD) == 16
    assert capture.count_pulses(TIME, lines[:15], VDD) == 15


def test_fit_recovers_the_written_sine():
    fit = capture.fit_sine(VALUES, 0.05)
    assert fit["amplitude"] == pytest.approx(0.25, rel=1e-6)
    assert fit["phase"] == pytest.approx(0.6, abs=1e-6)
    assert fit["offset"] == pytest.approx(0.9, abs=1e-6)
    assert fit["residual_rms"] < 1e-9
    assert capture.judge_fit(fit, 0.25, 0.6)[2] == []


def test_fit_holds_the_frequency():
    other = 0.9 + 0.25 * np.sin(2 * math.pi * 0.08 * np.arange(16) + 0.6)
    assert capture.fit_sine(other, 0.05)["residual_rms"] > 5e-3


def test_noise_gives_its_rms():
    noise = np.where(np.arange(16) % 2, 1e-3, -1e-3)
    fit = capture.fit_sine(VALUES + noise, 0.05)
    assert 0.8e-3 < fit["residual_rms"] < 1.0e-3


# The capture writes the sine at pi/2 at cell 1, where a reversed and inverted readout still lands far off.
WRITTEN = 0.9 + 0.25 * np.sin(2 * math.pi * 0.05 * np.arange(16) + math.pi / 2)


@pytest.mark.parametrize("name, values", [
    ("reversed", WRITTEN[::-1]),
    ("inverted", 1.8 - WRITTEN),
    ("reversed and inverted", 1.8 - WRITTEN[::-1]),
    ("half gain", 0.9 + (WRITTEN - 0.9) / 2),
    ("double gain", 0.9 + (WRITTEN - 0.9) * 2),
])
@pytest.mark.parametrize("lag", [0.0, 0.3e-9, 1e-9])
def test_wrong_readouts_miss_amplitude_or_phase(name, values, lag):
    """lag is a delay of the true sampling instants against write line 1, which shifts the written phase."""
    fit = capture.fit_sine(values, 0.05)
    assert fit["residual_rms"] < 1e-6
    assert capture.judge_fit(fit, 0.25, math.pi / 2 - 2 * math.pi * 50e6 * lag)[2], name


@pytest.mark.parametrize("lag", [0.0, 0.3e-9])
def test_correct_readout_passes_with_a_small_lag(lag):
    fit = capture.fit_sine(WRITTEN, 0.05)
    assert capture.judge_fit(fit, 0.25, math.pi / 2 - 2 * math.pi * 50e6 * lag)[2] == []


def test_garbled_values_fail():
    with pytest.raises(MeasureError):
        capture.fit_sine(VALUES[:15], 0.05)
    with pytest.raises(MeasureError):
        capture.fit_sine(np.full(16, np.nan), 0.05)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time out\n0 0.6\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("time out rd_clk\n0 0.6\n1e-9 0.7\n")
    with pytest.raises(MeasureError):
        read_wrdata(short)


def test_missing_lock_waves_fail(tmp_path, monkeypatch):
    # the lock figures come from the same run, so a run without its lock waves must fail
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "readout.txt").write_text("time v(out)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(capture.MeasureError, match="lock"):
        capture.main()
