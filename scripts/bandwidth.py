#!/usr/bin/env python3
# Array bandwidth and lag from step responses

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waves import MeasureError, read_log_values, read_wrdata  # noqa: E402

CELLS = 16
GRID = 1e-12
LEAD = 0.2e-9                               # window start before the step
FREQUENCIES = np.geomspace(10e6, 10e9, 301)


def window(time, signal, start, length):
    """The signal on a 1 ps grid from start to start + length."""
    if start < time[0] or start + length > time[-1]:
        raise MeasureError(f"the window at {start * 1e9:.2f} ns lies outside the waveform")
    grid = np.arange(start, start + length, GRID)
    return grid, np.interp(grid, time, signal)


def impulse(signal, step):
    """Sample-to-sample change of a response, scaled to a unit step."""
    change = signal[-1] - signal[0]
    if not math.isfinite(change) or abs(change) < 0.5 * abs(step) or abs(change) > 1.5 * abs(step):
        raise MeasureError(f"a response moved {change * 1e3:.3f} mV for a {step * 1e3:.1f} mV step")
    return np.diff(signal) / change


def lag(grid, response, reference):
    """Low-frequency group delay of response behind reference: the difference of their first moments."""
    middle = 0.5 * (grid[1:] + grid[:-1])
    return float(np.sum(middle * response) / np.sum(response) - np.sum(middle * reference) / np.sum(reference))


def f3db(grid, response, reference, frequencies=FREQUENCIES):
    """First frequency at which the response falls 3 dB below the reference, from the two spectra."""
    middle = 0.5 * (grid[1:] + grid[:-1]) - grid[0]
    level = 10 ** (-3 / 20)

    def gain(points):
        kernel = np.exp(-2j * np.pi * np.outer(points, middle))
        return np.abs(kernel @ response) / np.abs(kernel @ reference)

    # bracket the crossing on the coarse grid, then refine it
    coarse = gain(frequencies)
    below = np.nonzero(coarse < level)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the response never falls 3 dB inside the frequency range")
    fine = np.linspace(frequencies[below[0] - 1], frequencies[below[0]], 41)
    values = gain(fine)
    k = np.nonzero(values < level)[0][0]
    return float(fine[k - 1] + (level - values[k - 1]) * (fine[k] - fine[k - 1]) / (values[k] - values[k - 1]))


def switch_resistance(grid, vin, top, current):
    """Voltage across the input switch over the charge that passed it, integrated over the step."""
    charge = np.sum(current - current[0]) * GRID
    if abs(charge) < 1e-18:
        raise MeasureError("no charge passed the input switch")
    return float(np.sum((vin - top) - (vin[0] - top[0])) * GRID / charge)


def measure(waves, step, start, length):
    """Lag and bandwidth of every cell, and the switch resistance, for one step."""
    time = waves["time"]
    grid, source = window(time, waves["src"], start - LEAD, length)
    reference = impulse(source, step)
    _, top = window(time, waves["top"], start - LEAD, length)
    lags, bandwidths = [], []
    for cell in range(1, CELLS + 1):
        _, bottom = window(time, waves[f"bottom{cell}"], start - LEAD, length)
        response = impulse(top - bottom, step)
        lags.append(lag(grid, response, reference))
        bandwidths.append(f3db(grid, response, reference))
    _, vin = window(time, waves["vin"], start - LEAD, length)
    _, current = window(time, waves["i(vin_probe)"], start - LEAD, length)
    return np.array(lags), np.array(bandwidths), switch_resistance(grid, vin, top, current)


def worst_bandwidth(bandwidths):
    """Lowest bandwidth over levels and cells, with its cell (from 1) and level."""
    found = (math.inf, 0, 0.0)
    for level, values in bandwidths.items():
        for cell, value in enumerate(values, 1):
            if value < found[0]:
                found = (float(value), cell, level)
    if found[1] == 0:
        raise MeasureError("no bandwidth to judge")
    return found


def spread(values):
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least two finite values")
    return float(values.max() - values.min())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logged = read_log_values(folder / "run.log")
    names = ["step_v", "window_s"] + [f"{kind}{n}_{unit}" for n in (1, 2, 3) for kind, unit in (("level", "v"), ("step", "s"))]
    for name in names:
        if name not in logged or not math.isfinite(logged[name]):
            raise MeasureError(f"run.log has no value {name}")
    waves = read_wrdata(folder / "steps.txt")

    # measure each step
    bandwidths, lags = {}, {}
    for n in (1, 2, 3):
        level = logged[f"level{n}_v"]
        tag = f"{level:.1f}".replace(".", "p")
        print(f"bandwidth: step at {level:.1f} V", file=sys.stderr)
        cell_lags, cell_bandwidths, resistance = measure(waves, logged["step_v"], logged[f"step{n}_s"], logged["window_s"])
        for cell, value in enumerate(cell_bandwidths, 1):
            print(f"bw_mhz_cell{cell}_at_{tag} = {value / 1e6:.2f}")
        print(f"lag_ps_cell1_at_{tag} = {cell_lags[0] * 1e12:.3f}")
        print(f"lag_ps_cell16_at_{tag} = {cell_lags[-1] * 1e12:.3f}")
        print(f"r_in_ohm_at_{tag} = {resistance:.2f}")
        bandwidths[level], lags[level] = cell_bandwidths, cell_lags

    # report the worst cell and level, and how far the lag moves with the level
    value, cell, level = worst_bandwidth(bandwidths)
    print(f"bw_mhz = {value / 1e6:.2f}")
    print(f"bw_worst_cell = {cell}")
    print(f"bw_worst_level_v = {level:.1f}")
    print(f"lag_change_ps_cell1 = {spread([cell_lags[0] for cell_lags in lags.values()]) * 1e12:.3f}")
    print(f"lag_change_ps_cell16 = {spread([cell_lags[-1] for cell_lags in lags.values()]) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"bandwidth: {error}", file=sys.stderr)
        sys.exit(1)
