#!/usr/bin/env python3
# Per-cell offset and transfer measurement

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from capture import CELLS, sample_out  # noqa: E402
from waves import MeasureError, crossings, read_log_values, read_wrdata  # noqa: E402

READS = 17
FULL_SCALE = 0.6  # input range 0.6 to 1.2 V


def readouts(time, out, rd_clk, vdd, count):
    """The 16 values of each of count readouts of 17 rd_clk pulses."""
    return np.array([sample_out(time, out, rd_clk, vdd, first=READS * n) for n in range(count)])


def offsets(values, level):
    """Each cell's offset, the common pedestal, and the rms spread about it."""
    values = np.asarray(values, float)
    if values.shape != (CELLS,):
        raise MeasureError(f"need {CELLS} values")
    offset = values - level
    pedestal = offset.mean()
    return offset, pedestal, float(np.sqrt(np.mean((offset - pedestal) ** 2)))


def transfer(levels, values):
    """Gain of each cell and its worst deviation from its own straight line, as a share of full scale."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if values.ndim != 2 or values.shape != (len(levels), CELLS) or len(levels) < 3:
        raise MeasureError("need at least three levels of 16 values")
    gains, deviations = [], []
    for cell in values.T:
        slope, intercept = np.polyfit(levels, cell, 1)
        gains.append(slope)
        deviations.append(np.max(np.abs(cell - (slope * levels + intercept))) / FULL_SCALE)
    return np.array(gains), np.array(deviations)


def lines(levels, values):
    """Gain and intercept of each cell's straight line over the DC levels."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if values.ndim != 2 or values.shape != (len(levels), CELLS) or len(levels) < 2:
        raise MeasureError("need at least two levels of 16 values")
    fits = np.array([np.polyfit(levels, cell, 1) for cell in values.T])
    return fits[:, 0], fits[:, 1]


def ramp_instants(values, gains, intercepts, ramp):
    """Instant at which the ramp at the source had each cell's input, with the cell's own line removed."""
    start, end, low, high = ramp
    values = np.asarray(values, float)
    if values.shape != (CELLS,) or not np.all(np.isfinite(values)) or end <= start or high <= low:
        raise MeasureError(f"need {CELLS} finite ramp values and a rising ramp")
    inputs = (values - intercepts) / gains
    margin = 0.02 * (high - low)
    outside = np.nonzero((inputs < low + margin) | (inputs > high - margin))[0]
    if len(outside):
        raise MeasureError(f"cell {outside[0] + 1} read {inputs[outside[0]]:.4f} V, outside the ramp")
    return start + (inputs - low) * (end - start) / (high - low)


def line_falls(time, lines, vdd, after):
    """First fall of each write line through half the supply after a given time."""
    falls = []
    for index, line in enumerate(lines, 1):
        found = crossings(time, line, vdd / 2, rising=False)
        found = found[found > after]
        if not len(found):
            raise MeasureError(f"wr{index} never falls after {after * 1e9:.1f} ns")
        falls.append(found[0])
    return np.array(falls)


def held_rate(instants, falls):
    """Rates 15/(t16 - t1) of the held samples and of the write lines, and each instant's error about a line."""
    instants, falls = np.asarray(instants, float), np.asarray(falls, float)
    if instants.shape != (CELLS,) or falls.shape != (CELLS,):
        raise MeasureError(f"need {CELLS} instants and {CELLS} write-line falls")
    if np.any(np.diff(instants) <= 0) or np.any(np.diff(falls) <= 0):
        raise MeasureError("instants or write-line falls out of order")
    held = (CELLS - 1) / (instants[-1] - instants[0])
    write = (CELLS - 1) / (falls[-1] - falls[0])
    index = np.arange(1, CELLS + 1)
    slope, intercept = np.polyfit(index, instants, 1)
    return held, write, instants - (slope * index + intercept)


def spread_pct(gains):
    gains = np.asarray(gains, float)
    return float(np.sqrt(np.mean((gains - gains.mean()) ** 2)) / gains.mean() * 100)


def small_cap_gains(levels, main_values, small_values):
    """Gain of the small cell and of the same cell in the main channel over the first and last level."""
    span = levels[-1] - levels[0]
    if len(main_values) != 2 or len(small_values) != 2 or span <= 0:
        raise MeasureError("need two values of each channel over a rising span")
    return (small_values[1] - small_values[0]) / span, (main_values[1] - main_values[0]) / span


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    logged = read_log_values(folder / "run.log")
    waves = read_wrdata(folder / "readout.txt")
    time = waves["time"]

    if mode == "pedestal":
        print("pedestal: sampling 16 reads", file=sys.stderr)
        if "level_v" not in logged:
            raise MeasureError("run.log has no level_v")
        values = readouts(time, waves["out"], waves["rd_clk"], vdd, 1)[0]
        offset, pedestal, spread = offsets(values, logged["level_v"])
        for index, value in enumerate(offset, 1):
            print(f"offset_cell{index}_mv = {value * 1e3:.4f}")
        print(f"pedestal_mv = {pedestal * 1e3:.4f}")
        print(f"offset_spread_mv = {spread * 1e3:.4f}")
        return

    print("transfer: sampling 5 readouts", file=sys.stderr)
    names = sorted((name for name in logged if name.startswith("level") and name.endswith("_v")), key=lambda n: int(n[5:-2]))
    levels = [logged[name] for name in names]
    if len(levels) != 5:
        raise MeasureError(f"run.log gives {len(levels)} levels, not 5")
    values = readouts(time, waves["out"], waves["rd_clk"], vdd, 5)

    if mode == "small_cap":
        # The small channel is read at the first and the last level only, so both channels'
        # cell 16 is compared over those two.
        print("small_cap: sampling 2 readouts of the small channel", file=sys.stderr)
        small = read_wrdata(folder / "small.txt")
        small_values = readouts(small["time"], small["small_out"], small["rd_clk_small"], vdd, 2)[:, 15]
        small_gain, main_gain = small_cap_gains(levels, values[[0, -1], 15], small_values)
        print(f"gain_cell16 = {main_gain:.6f}")
        print(f"gain_small_cap_cell16 = {small_gain:.6f}")
        print(f"gain_small_cap_change_pct = {(small_gain / main_gain - 1) * 100:.4f}")
        return

    gains, deviations = transfer(levels, values)
    for index, (gain, deviation) in enumerate(zip(gains, deviations), 1):
        print(f"gain_cell{index} = {gain:.6f}")
        print(f"nonlinearity_cell{index}_pct = {deviation * 100:.4f}")
    print(f"gain_cells2to16_mean = {gains[1:].mean():.6f}")
    print(f"gain_spread_cells2to16_pct = {spread_pct(gains[1:]):.4f}")
    print(f"nonlinearity_cells2to16_pct = {deviations[1:].max() * 100:.4f}")
    print(f"gain_spread_pct = {spread_pct(gains):.4f}")
    print(f"nonlinearity_pct = {deviations.max() * 100:.4f}")

    # time the ramp's held samples against the write lines of the same burst
    print("transfer: timing the ramp capture", file=sys.stderr)
    for name in ("ramp_start_s", "ramp_end_s", "ramp_low_v", "ramp_high_v"):
        if name not in logged or not math.isfinite(logged[name]):
            raise MeasureError(f"run.log has no value {name}")
    ramp = (logged["ramp_start_s"], logged["ramp_end_s"], logged["ramp_low_v"], logged["ramp_high_v"])
    ramp_values = sample_out(time, waves["out"], waves["rd_clk"], vdd, first=READS * 5)
    slopes, intercepts = lines(levels, values)
    instants = ramp_instants(ramp_values, slopes, intercepts, ramp)
    wires = read_wrdata(folder / "lines.txt")
    falls = line_falls(wires["time"], [wires[f"wr{i}"] for i in range(1, CELLS + 1)], vdd, ramp[0] - 5e-9)
    held, write, errors = held_rate(instants, falls)
    for index, (instant, fall, error) in enumerate(zip(instants, falls, errors), 1):
        print(f"instant_ns_cell{index} = {(instant - falls[0]) * 1e9:.4f}")
        print(f"wr_fall_ns_cell{index} = {(fall - falls[0]) * 1e9:.4f}")
        print(f"instant_error_ps_cell{index} = {error * 1e12:.2f}")
    print(f"held_rate_gsps = {held / 1e9:.5f}")
    print(f"write_rate_gsps = {write / 1e9:.5f}")
    print(f"held_rate_ratio = {held / write:.5f}")
    print(f"instant_error_rms_ps = {np.sqrt(np.mean(errors ** 2)) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("pedestal", "transfer", "small_cap"):
            raise MeasureError("usage: cells.py pedestal|transfer|small_cap")
        main(sys.argv[1])
    except MeasureError as error:
        print(f"cells: {error}", file=sys.stderr)
        sys.exit(1)
